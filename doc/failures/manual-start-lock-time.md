# Manual starts on the injection's weak sides locked in over 400 ns

## Cause

The lock rows ask for lock within 400 ns of the first injection from preset codes with a phase error, and the
phase at INJ_EN of a manual start is wherever the free ring happens to be. Starts whose ring lay outside the
injection's reach missed the rows at tt, ss and ff.

- Gear 0 stepped one LSB a cycle for up to 24 cycles whether or not the injection held the phase. From a
  ring about 100 ps from the null it carried the code 20 to 30 LSB past the balance before the phase crossed
  it. The injection then held the phase 5 to 8 ps off while the slow gears and a retreat took the code back,
  which took about 100 more cycles. `make dr1` at tt showed it on the settling run from -60 ps (496 ns).
- The model's manual-start row counted only the lock flag at the end of the run, not the lock time.
- It ran on the reference-rate tracking model, whose detector sees the ring's phase wrapped by the injection.
  The circuit's detector sees the divided clock, which keeps the count of ring edges since DIV_SYNC, so a
  slip there is a whole period of detector error. On the wrapped detector a slipping ring gave both signs in
  every lock window and asserted lock.
- The model's correction curve was measured from about 60 ps early to 39 ps late of the null and held flat
  beyond, where the transistors give almost nothing. It pulled back rings that the circuit leaves alone.

A slipping ring can also give both signs on the divided-clock detector, where one long run of one sign ends
and the next begins inside a lock window. At ss a preset 60 LSB off held such a false lock in 5 of 8 start
phases, at a code about 30 LSB from the balance.

## Fix

- Tracking opens with a sweep at gear 0, one LSB a cycle, until its first reversal. The code then returns
  to where the sweep began, and gear 0 goes on as before (16 cycles, at most 24). The sweep carries the phase
  across the part of the period where the injection does not act, and its own offset does not stay.
- A sweep of 40 steps without a reversal has usually caught the ring an edge away from the divider's count
  (the divider was synchronised while the ring drifted across the window's edge). It retreats to its start
  code and sweeps again. A second such sweep in a row keeps its code, and one that ends near a rail raises lol.
- The lock window needs two sign reversals, and a full window short of its second one waits for it.
- DIV_SYNC comes 8 cycles after INJ_EN instead of 16, and gears 1 to 4 last 6 cycles instead of 8, so the
  lock flag of the logic bench's dr5_starts case stays within 150 cycles of INJ_EN.
- The correction curve covers the whole ring period (model bench, commit c652a92). The model wraps it by its
  period and refuses a phase outside a curve that does not cover one.
- The manual starts run on the plant that the logic bench's RTL cases use, and the row fails on any start
  with a lock time over 400 ns as well as on one without a held lock.

Attempts on the model, committed parameter files:

| Attempt | Result |
|---|---|
| Sweep without a step limit (63) | 4 of 64 ff starts locked after 1.9 to 2.6 us, the ring an edge away from the count |
| Sweep of 48 steps, ending in a retreat to its start | ss on the flat-ended curve: 19 of 1,536 starts over 400 ns, a slip pattern that repeated every sweep |
| Sweep of 40 steps | 0 failing starts, on the flat-ended curve and on one that falls to zero beyond its span |
| Retreat after a sweep delayed 8 or 16 cycles before DIV_SYNC | 1 and 14 of 1,024 ss starts over 400 ns on the flat-ended curve |
| Gear 0 after the sweep counted on from the sweep | 6 to 34 of 1,024 ss starts over 400 ns |

## Runs

| Run | tt | ss | ff |
|---|---|---|---|
| Manual starts over 400 ns or without a held lock, presets ±4 LSB, 32 phases, logic before the sweep (model, whole-period curves) | 16 of 64, worst 516 ns | 10 of 64, 864 ns | 14 of 64, 504 ns |
| The same after the fix (logic bench) | 0 of 64, worst 180 ns | 0 of 64, 216 ns | 0 of 64, 192 ns |
| Presets 2, 4, 6 and 8 LSB either side, 64 phases, two noise seeds, after the fix (model, by hand) | 0 of 1,024, worst 240 ns | 0 of 1,024, 252 ns | 0 of 1,024, 208 ns |
| Settling run from -62 ps at tt, sweep only, earlier curve (loop bench, commit 32ed698) | 184 ns, flag held | | |

The logic bench passes all 17 cases, count_slip among them (lol 128 cycles after the kick). Cold start is 5.40, 4.96 and 6.14 us at tt, ss and ff (`python3 -m model`).

## Still open

A preset 100 to 150 LSB from the balance at tt and ss slips faster than 50 ps a cycle, so neither sign lasts
the 40 decisions of a retreat, and the lock window still asserts a false lock in some start phases (model, 8
phases a preset: up to 7 of 8 at tt and 8 of 8 at ss). The frame calibration puts a cold start within a few
LSB, and the count rule flags such a lock after an automatic calibration. A manual start has no frequency
check. This is the pending item slip-false-lock.
