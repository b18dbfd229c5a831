# Frame sign aliasing at a rail

## Cause

The first calibration took each frame's sign from the detector decision on the frame's last divided edge. With a ring that stays 1 ps a period slow at coarse 0 and fine 0 (N = 18), the drift over a 128-cycle frame is about 2.3 ns, more than half a reference period. The detector then saw the high phase of the previous divided edge and called the ring early, the last frame moved the fine code from 0 to 8, and calibration passed instead of setting cal_fail. This was seen in the unreachable-target case of `tb_calibration` (behavioural ring).

## Fix

The frame's sign now comes from the count of divided edges between the reference edge after DIV_SYNC and the reference edge that closes the frame. M or more edges mean a fast ring. The count does not alias, and near zero drift it agrees with the detector to within the skew between clk_ref and the detector clock. The unreachable-target case and a ring topping out at 4.4 GHz at N = 18 now set cal_fail with the code at 0.
