# Frame sign from the divided-edge count

## Cause

The calibration takes each frame's sign from the number of divided edges between reference edges S + 1 and S + 1 + M (M or more means a fast ring) instead of from the detector. In the logic bench (`signoff sim signoff/alginjectclock.toml logic`, typed-in parameter files), 148 of the 208 DR3 starts whose target lies inside the fine reach then ended their frames outside the lock range, up to 147 ps of drift a cycle, all on the slow side, and the cold starts at every corner lost ratios that had locked with the detector's sign. The divided edge follows the injected crossing, so it lands a little after the logic's clock edge (null plus divider delay, within half a ring period either way after the restart). With the first edge inside the window, a slow ring still counts exactly M until its drift over the frame approaches a whole reference period, so every slow ring reads as fast and the fine code is driven further up. The count only decides correctly when the first divided edge lands before the logic's clock edge.

## Fix

Open. Either take the sign from the detector again, which resolves picoseconds and only aliases for a target out of reach, or place the count window by the restart so that a drift of zero sits in its middle. A count is only a check for a ring far out of reach, where the detector aliases (`frames-alias-out-of-reach.md`).
