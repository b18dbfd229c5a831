# Logic bench divider rising on the reload edge

## Cause

The logic bench's plant let DIVCLK rise on the ring edge that reloads the divider, while the transistor divider's arming latch keeps it low for the first N edges (`divclk-edge-zero.md`). Each frame then held one divided edge more than the logic expects, so the count of divided edges that now gives the frame's sign reached M for every slow ring. In that run 148 of the 208 DR3 starts inside the fine reach ended their frames up to 147 ps of drift a cycle slow, and the cold starts lost ratios at every corner. The fault was in the bench, not in the logic.

## Fix

The plant's divider counts the reload edge as edge 0 and rises N edges later. With that, every DIVCLK edge after the first lands where it did before, the DR3 sweep ends within 2.70 ps of drift a cycle, and the two cases of a ring out of reach set cal_fail.
