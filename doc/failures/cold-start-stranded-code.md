# Cold start stranded after gear 0

## Cause

The logic bench (`signoff sim signoff/alginjectclock.toml logic`, typed-in parameter files, frames signed by the divided-edge count) misses N = 12, 13, 17 and 18 at tt, N = 13 and 14 at ss and N = 12, 13 and 15 at ff. In each miss the frames end within 1.6 ps of drift a cycle, well inside the lock range, and lol is raised a few hundred cycles after INJ_EN. The first calibration revision, whose frames took the detector's sign, missed other ratios in the same way. The ring's phase at INJ_EN is wherever the free run left it. When it starts on the early side of the correction curve, where the pulse gives back a few ps or even the wrong sign, the phase takes tens of cycles to walk round to the strong side. Gear 0 moves the code one LSB a cycle in one direction all that time and leaves on the first reversal. In a model run at tt and N = 12 (an earlier port of the logic, before it took the calibration's frame rules) the phase started 100 ps early, and gear 0 left 33 LSB past the settled code. Gears 1 to 5 remove only a few of those LSB, so at gear 5 the detector holds one sign for 128 cycles and lol is latched. With the tt file's curve replaced by a symmetric one of the same beta (0.563 φ cos(π φ / 250 ps)), the model locks all 28 cold starts, the slowest in 5.36 µs, so the lopsided curve is what strands the code.

## Fix

Open. The model, whose port of the logic matches the RTL cycle for cycle, shows the same stranding (`python3 -m model`: 8, 6 and 6 of 28 starts stay unlocked at tt, ss and ff). The curve's early side is typed in from the design review's few points, so the measured curve from the model bench must confirm it first. Candidate fixes are a larger early-side lock range (the review's own fix for the lopsided curve), or gear 0 that stays until the code has reversed twice within a few LSB.
