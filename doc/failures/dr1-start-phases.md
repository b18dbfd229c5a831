# Settling runs from four of the five DR1 start phases do not lock

## Cause

`make dr1` runs the loop bench's settling run at tt from start phases of +60, -60, +100, -100 and +125 ps
(behavioural ring and divider, transistor injection and detector path, ilcm_ctrl in d_cosim, 1 ps step, divider
path corrected). Only the run from +60 ps locked (24 ns, fine code 456). The other four ended with the fine
code at 431 to 433 and the phase never settled (`doc/dr1_runs.csv`).

Read from the waveforms of the runs from -60 and +100 ps: the ring drifted further early after the first
injections, gear 0 and the first gears lowered the fine code from 453 to about 421, and the ring then slipped
one period every 25 to 30 reference cycles while the code crept back to 431 and 433, about 25 LSB below the
code where the loop balances. The injection then holds too little drift on its early side to pull the ring
back. The design review of the first transistor loop (finding RV1) measured that side of the injection at
3 to 8 ps a cycle at tt; these runs fit that finding, but it has not been shown to be their cause.

## Fix

None yet. DR1 stays open. The lock range on the early side (RV1) and the direction in which gear 0 drives the
code while the phase is far from lock are the next things to answer.
