# Cold start stranded after gear 0

## Cause

On the first calibration revision, whose frames took the detector's sign, the logic bench (`signoff sim signoff/alginjectclock.toml logic`, typed-in parameter files) locked every ratio at ss but missed N = 12 and 13 at tt and N = 12, 15, 16 and 17 at ff. In each miss the frames ended within 1.4 ps of drift a cycle, well inside the lock range, and lol was raised a few hundred cycles after INJ_EN. The ring's phase at INJ_EN is wherever the free run left it. When it starts on the early side of the correction curve, where the pulse gives back a few ps or even the wrong sign, the phase takes tens of cycles to walk round to the strong side. Gear 0 moves the code one LSB a cycle in one direction all that time and leaves on the first reversal. In a model run at tt and N = 12 (the Python port of the logic, before it took the calibration's frame limits) the phase started 100 ps early, and gear 0 left 33 LSB past the settled code. Gears 1 to 5 remove only a few of those LSB, so at gear 5 the detector holds one sign for 128 cycles and lol is latched.

## Fix

Open. The model shows the same stranding (`python3 -m model`: 5, 2 and 9 of 28 starts stay unlocked at tt, ss and ff). The curve's early side is typed in from the design review's few points, so the measured curve from the model bench must confirm it first. Candidate fixes are a larger early-side lock range (the review's own fix for the lopsided curve), or gear 0 that stays until the code has reversed twice within a few LSB.
