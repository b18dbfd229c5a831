# Frames ending 16 LSB off the target

## Cause

After DIV_SYNC the divider counts from the first ring edge, which comes up to one ring period after the reference edge. A frame therefore calls a ring slow until its drift over M cycles exceeds that delay, which at N = 12 (333 ps ring period, 0.3 ps of drift a cycle per fine LSB) is up to 17 LSB in a 64-cycle frame and 9 LSB in a 128-cycle frame. In the first version a reversal moved back by the full step, and the last stage ended on its first reversal even when it was counted against the 64-cycle frame before it. In `tb_calibration` at N = 12 with the target at coarse 40.6, a 64-cycle frame read the ring at fine 400 as slow, and the frames ended at 396 against a target of 412.

## Fix

The move after a reversal takes the next stage's step, so the code goes to the middle of the last two codes. At the last stage only a reversal between two of its own 128-cycle frames counts, and it moves 4 LSB. Over the 39 locking runs of `tb_calibration` the frames now end within 8 LSB of the target.
