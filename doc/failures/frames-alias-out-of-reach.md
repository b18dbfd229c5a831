# No cal_fail for a ring out of reach

## Cause

A ring whose fastest code gives 2.9 GHz at N = 12, and the ss ring scaled to top out at 4.4 GHz at N = 18, both get INJ_EN and a lock flag instead of cal_fail (logic bench, cases cal_fail_unreachable and dr6_ring_below_target), with the frame sign from the detector and from the divided-edge count alike. The DR3 sweep shows the same for 16 of its 32 starts whose target lies outside the fine reach. With the fine code on a rail the ring drifts 90 to 140 ps a cycle. A frame of 16 or 32 cycles then accumulates more than half a reference period, so the detector's sign aliases and reverses from frame to frame. The last frame ends with an arbitrary sign and the outward test passes. The count-based sign reads the slow ring as fast in the short frames and as slow in the long ones (`frame-count-sign.md`), which also reverses the frames. Under injection the ring slips a cycle every few cycles, the detector gives both signs, and the code stays within 4 LSB, so lock is flagged until the 1024-cycle count rule raises lol.

## Fix

Open. The frame schedule only holds its drift below half a reference period for errors inside the fine reach. A coarse window count taken again at the end of the frames, with the fine code as found, would show the residual error directly and could set cal_fail when it is more than one count off.
