# Ring model takes the injection too weakly

## Cause

The settling run's ring model has a fixed node capacitance of 150 fF times cscale at every corner, and nothing in it is fitted to the transistor ring's response to the pulse. We measured its correction curve with the procedure of `benches/correction.py` (pulses 16 ring periods apart, 1 ps step, refbuf, pulse generator, switch and replicas on transistors) and the ring model in place of the ring, at tt with the loop bench's fitted model and fine code 451. These were copies of the deck outside the bench, with the drive scaled with the capacitance.

| Node capacitance (fF) | Null (ps after REF) | Beta | Lock range, weaker side (ps) | Period (ps) |
| --- | --- | --- | --- | --- |
| 150 (the bench's) | 36.62 | 0.213 | 1.71 | 250.06 |
| 112 | 39.88 | 0.444 | 3.20 | 250.95 |
| 105 | 40.94 | 0.446 | 3.78 | 251.18 |
| 62 | 47.20 | 0.970 | 16.01 | 253.77 |
| transistor ring (loop bench at tt) | 41.76 | 0.518 | 6.94 | |

At 150 fF the model's beta is 0.21 against the transistors' 0.52, and its null is 5.1 ps early. Beta and the null both rise as the node shrinks, but not smoothly, and at the capacitance that brings the null within 1 ps the lock range is still about half the transistors'. At tt the settled code still landed on the code that the offset asks for (458 against 458.11). At ff the settling run settled at 512 against 525.9, and its own correction in lock points to a model beta of about 0.3 against 0.51, so the bench stops at the settled-code check there.

## Attempts

The node capacitance alone cannot match beta, null and lock range together, so the model needs a second parameter for the shape of its response, fitted at each corner against the transistor curve that the loop bench already measures.

A trial fitted the node capacitance and the stage's switching threshold together (a plane through up to four model curves, then a check curve) against the transistor curve at each corner, and stopped the bench when beta was off by more than 0.05 or the null by more than 1 ps. It was run outside signoff on the probes and curves of the runs above.

| Corner | Fitted node, threshold | Beta, model against transistors | Null (ps), model against transistors | CPU (s) |
| --- | --- | --- | --- | --- |
| tt | 83.95 fF, 0.479 of VDD | 0.476 against 0.518 | 41.84 against 41.76 | 725 |
| ff | 66.44 fF, 0.450 of VDD | 1.068 against 0.512 | 37.51 against 32.56 | 665 |

At tt the same setting gave 0.533 on its last search curve and 0.476 on the check curve, so one model curve's beta scatters by about 0.05, as much as the tolerance. At ff three nearly collinear curves threw the plane to half the capacitance. Both parameters move beta and the null in nearly the same ratio, so the trial is not in the bench. A second parameter that moves the null alone, and a search that stays between measured points, would have been next.

## Fix

The settling run no longer has a ring of stages. Its ring is a phase in the deck, as in the loop model: it runs at the period line between injections and, at each reference edge, advances by the transistor curve's correction at the phase of its first crossing after the null less half a period. The curve is measured before the settling run, so the model's beta, null and lock range are the transistor curve's own at every corner. The correction is applied in a 4 ps window that closes where that phase domain opens, from the phase held at the window's start, and the crossings of that window are left out of the phase measurements.

On the ss netlist and the model bench's ss curve from the CI run named in the README, the settling deck locked in 28 ns and settled at fine 492 at both 1 ps and 2 ps. The loop bench prints the largest distance of a settled cycle from the curve and stops above 0.5 ps.
