# Manual starts on the injection's weak side latched lol

## Cause

A manual start at N = 16 from presets 4 LSB off the locked code, on the loop model with the committed tt, ss
and ff parameter files, failed to assert and hold lock from 10, 4 and 17 of 64 starts (32 ring phases over
one period, presets on both sides). Every failing start had its ring 43 to 125 ps early of the null at
INJ_EN, on the side where the pulse gives back a few ps or the wrong sign.

In one start at tt (presets 23 and 387, the locked code being 383) the ring sat about 100 ps early while the
accumulator was held after INJ_EN, where the injection's small wrong-sign correction balanced the preset's
drift. Gear 0 then raised the code one LSB a cycle, and its first reversal came only when the phase crossed
the null, at code 409, 26 LSB slow of the locked code. The injection held the phase 5 to 8 ps late, gears 1
to 4 took back 8 LSB, and at gear 5 the detector called late on 128 cycles in a row. The one-sign rule, armed as
soon as the gear ramp settled and before lock had ever been asserted, latched lol at cycle 206, although the
phase was held and the code was still walking back.

Cold starts failed the same way, and in some of them gear 0 ran the code far enough that the ring slipped
against the divider, after which the detector's sign no longer followed the code at all.

## Fix

The logic and its model port changed together:

- Before lock, 40 equal decisions at the gear limit pulse DIV_SYNC, hold the code through SYNC and HOLD,
  and restart gear 0. No lol is raised. The resynchronisation puts the divider back on the injected edge
  after a slip.
- The one-sign rule raises lol only while lock is asserted. The rail rule and the count rule are unchanged.
- Gear 0 ends on the first reversal after 16 cycles or after 24 cycles, not 64.

We tried three retreat lengths on the model. 32 decisions cleared every start but lies inside the run that a
converged loop makes at gear 5 (32 steps to cross an LSB plus the decision latency), and on an ideal plant it
retreated from a held balance. 64 let 4 of 336 cold starts lock during a ring slip and then lose lock. 40
cleared all of them.

On the model with the parameter files then committed (`make model-params`), after the fix. On the files now
committed, from the CI run of a8d3b6f, the manual starts give the same counts and the cold start at ff is
6.06 µs:

| Run | tt | ss | ff |
|---|---|---|---|
| Manual starts that fail, presets ±4 LSB, 32 phases (logic bench) | 0 of 64 | 0 of 64 | 0 of 64 |
| Slowest held lock of those starts, from the first register write (cycles) | 237 | 239 | 242 |
| Cold start, worst of N = 12 to 18 and four phases (`python3 -m model`) | 5.34 µs | 5.06 µs | 6.01 µs |
| Cold starts over 16 phases a ratio that lock within 8 µs and hold it to 14 µs (model, by hand) | 112 of 112 | 112 of 112 | 112 of 112 |

The loop bench's settling run at tt from -100 ps (behavioural ring and divider, transistor detector path,
ilcm_ctrl in d_cosim) shows the same fault and its mend. Before the fix (commit 4133a91, 400 cycles) it
raised lol at cycle 199 after INJ_EN and never asserted lock. After it (`make dr1`, commit 45c377a) it
retreated once and locked in 212 ns, with the flag held to the end of the run. The settling runs of the loop
bench from +60 ps settle as before at tt, ss and ff (16, 20 and 20 ns).

The logic bench's count_slip case failed until the fix of `manual-start-lock-time.md`. After the 0.6-period
kick the tracking loop lowered the code on the slipped divider's late calls until the ring slipped back onto
its edge, about 90 cycles later, before the 128-cycle one-sign rule acted (model port at tt). With that fix and
the whole-period correction curves, lol rises 128 cycles after the kick.
