# Cold start stranded after gear 0

## Cause

The logic bench (`signoff sim signoff/alginjectclock.toml logic`, typed-in parameter files, frames signed by the divided-edge count) misses N = 12, 13, 17 and 18 at tt, N = 13 and 14 at ss and N = 12, 13 and 15 at ff. In each miss the frames end within 1.6 ps of drift a cycle, well inside the lock range, and lol is raised a few hundred cycles after INJ_EN. The first calibration revision, whose frames took the detector's sign, missed other ratios in the same way. The ring's phase at INJ_EN is wherever the free run left it. When it starts on the early side of the correction curve, where the pulse gives back a few ps or even the wrong sign, the phase takes tens of cycles to walk round to the strong side. Gear 0 moves the code one LSB a cycle in one direction all that time and leaves on the first reversal. In a model run at tt and N = 12 (an earlier port of the logic, before it took the calibration's frame rules) the phase started 100 ps early, and gear 0 left 33 LSB past the settled code. Gears 1 to 5 remove only a few of those LSB, so at gear 5 the detector holds one sign for 128 cycles and lol is latched. With the tt file's curve replaced by a symmetric one of the same beta (0.563 φ cos(π φ / 250 ps)), the model locks all 28 cold starts, the slowest in 5.36 µs, so the lopsided curve is what strands the code.

## Fix

The same fix as for manual starts (`manual-start-weak-side.md`): before lock a run of 40 equal decisions
resynchronises the divider and restarts gear 0, the one-sign rule raises lol only in lock, and gear 0 ends
by 24 cycles. On the tt, ss and ff parameter files then committed (`make model-params`) every one of the
model's 28 cold starts a corner locked, the slowest in 5.34, 5.06 and 6.01 µs (`python3 -m model`); on the
files now committed, from the CI run of a8d3b6f, the slowest are 5.34, 5.06 and 6.06 µs, and the logic bench's cold-start cases
pass at every corner.
