# Settling run balances away from the transistors

## Cause

The transistor run from lock starts the whole core at the settling run's code and phase, holds it for six
reference cycles, then steps the fine code up by 10 LSB and three cycles later to 10 LSB below the settled
code. The detector must call late after the first step and early after the second.

From the settling run at tt (fine code 447, ring 62.2 ps after the reference), the transistor core kept 16
ring edges in every cycle, so the count held, but the detector called early in all eleven cycles. With the
code at 457 the ring drifted 3.0 ps a cycle late and settled 66.2 ps after the reference, and the detector
still called early. The design review's whole transistor loop settled at 457 and 458. The transistors
therefore balance about 10 LSB (about 4 ps of drift a cycle) above the settling run, and a step of 10 LSB does
not cross the balance point. That run took 1,800 s of wall time, alongside two other simulations, and gave
0.91 ps of drift a cycle, -48.3 dBc and 1.48 mW over cycles 2 to 5, at a code that is not the loop's own.

One known part of the offset is the divider path. In the settling run DIVCLK reaches the detector through
the input bridge, the logic, the output bridge and a 1 kohm resistor, and crosses mid-supply 62.5 ps after
the ring crossing that it counts. The transistor divider, loaded by the same detector, takes 55.3 ps. The
7.2 ps of bridge delay moves the settling run's balance earlier, as seen, but by more than the 4.3 ps
between the two balance phases (62.2 ps against about 66.5 ps). Another part, such as the slower DIVCLK
edge behind the resistor or the model's own injection null, pulls the other way.

The first attempt at the run from lock also failed in the spur measurement: the window between two
measured reference edges came out 2 fs short of four periods and was counted as three. The measurement now
allows a thousandth of a period.

A run from lock made outside the bench from the 2 ps settling run (fine code 454, same locked phase, see
the note on the settling run that did not lock) passed both checks: 16 ring edges in every cycle, late after
the step up and early after the step down, with 2.04 ps of drift a cycle, -43.4 dBc and 1.48 mW over cycles 2
to 5 (1,817 s of CPU). The bench does not take the 2 ps step for this, because that code comes closer to the
transistors through the step, not through the model.

## Fix

The first settling probe measures the delay from the counted crossing to DIVCLK at the detector, and the
model's clock-to-output is lowered by its excess over the transistor divider's before the image is built
again for the second probe and the settling run. In the loop bench at tt (`make loop`) the excess came out
at 7.20 ps, and over the whole settling run the model's DIVCLK then lay 0.61 ps behind the transistor
divider's. The settling run locked in 24 ns and its fine code settled at 456, within 2 LSB of the whole
transistor loop's 457 and 458. The run from lock from that code passed both checks: 16 ring edges in every
cycle, late after the step up (6.29 ps of drift a cycle) and early after the step down (1.37 ps early).

That run still placed its reference from the source's delay, not from the REF crossing, so the ring started
7.6 ps early against the locked phase; it gave 2.81 ps, -39.6 dBc and 1.48 mW over cycles 2 to 5. With the
placement corrected, the bench's run from lock repeated outside signoff on the same settling run started
the ring 0.98 ps early and gave 2.81 ps, -39.0 dBc and 1.48 mW, with the same calls after the steps.

An earlier attempt outside the bench had given the same settled code and figures (2,590 s of CPU for the
settling run and 1,632 s for the run from lock, alongside other runs). The injection null and beta of the
model are still not fitted to the injection bench, and the loop bench does not print them yet (design
review finding RV4).

## Still open at ss

In the CI run of this change at ss the settling run locked in 84 ns and settled at 563 (model DIVCLK 0.47 ps
behind the transistor divider's after 7.37 ps of bridge delay was taken out). In the run from lock from that
code the transistor ring kept 16 edges in every cycle but drifted late after both steps, 13.9 ps a cycle after
the step up and 1.9 ps after the step down, so the sign check failed, and over cycles 2 to 5 it drifted 7.6 ps
a cycle (-31.1 dBc). At ss the transistors therefore balance more than 10 LSB above the settling run's code,
as they did at tt before the divider path was corrected. The cause has not been found; the model's injection
null and beta, not yet fitted at ss, are the next thing to check.
