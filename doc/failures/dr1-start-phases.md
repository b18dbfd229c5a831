# Settling runs from the DR1 start phases

## Cause

`make dr1` runs the loop bench's settling run at tt from start phases of +60, -60, +100, -100 and +125 ps
(behavioural ring and divider, transistor injection and detector path, ilcm_ctrl in d_cosim). On an earlier
ring and logic only the run from +60 ps locked. The others drifted further early after the first injections,
gear 0 and the first gears lowered the fine code by about 30 LSB, and the ring then slipped a period every 25
to 30 reference cycles.

On the present ring the logic before the retreat still failed from -100 ps. The loop bench's settling run at
tt from -100 ps (commit 4133a91, 400 cycles) raised lol at cycle 199 after INJ_EN and never asserted lock,
while the code walked back from 368 to 385 at gear 5, which is the stranding of
`manual-start-weak-side.md` on the transistor detector path.

## Fix

With the retreat before lock (commit 87ecaa7), `make dr1` at tt (commit 45c377a, `doc/dr1_runs.csv`) locks
from +60, +100, +125 and -100 ps in 16, 28, 52 and 212 ns, every run at fine code 385, and the run from -100 ps
retreats once. The run from -60 ps asserts the lock flag and holds it, but its phase settles after 496 ns,
over the 400 ns of the lock rows. Read from its waveforms, the detector calls late from its first decisions
after DIV_SYNC while the ring is about 60 ps early, gear 0 lowers the code from 385 to 361 until the ring
slips a period, and the slow gears then bring it only to 368 before a retreat takes it to 391 and back to
385.

The run from -60 ps was mended by the sweep of `manual-start-lock-time.md`. `make dr1` at tt on commit d2ebb45
locks from +60, -60, +100, -100 and +125 ps in 20, 184, 148, 176 and 160 ns, every run at fine code 386.
