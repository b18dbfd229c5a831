# Bank cells settling for tens of nanoseconds

## Cause

An off bank cell's X node has no DC path but its pull-up, and its running level is where the pull-up's current balances what X loses when its top rises above VDD. With a 1 Mohm bias reference each pull-up fin carried about 60 nA, and the coarse cells had one fin for 18.6 fF (bits 2 to 5) or 9.6 fF (bit 1). After a start, X had to climb to its running level through that current, and the ring's period moved while it did.

The run was the loop bench's core probe deck at ss (coarse 9, fine 482, codes held, injection off), taken from the CI run of commit 3413a3a and run for 80 ns outside the bench with the X nodes saved (schematic-level ngspice). The mean of the coarse X nodes rose from 0.28 V at 2 ns to 0.38 V at 80 ns and was still rising. The period went from 246.0 ps at 2 ns to 249.6 ps at 20 ns and 249.8 ps at 50 ns. That is the creep that left the run from lock drifting from 3.1 to 6.0 ps a cycle at ss (`loop-handoff.md`), and that kept the ring bench's short runs, which start near the old running level and read for 2 ns, 14 LSB from the core at ss (RV5). The fine cells settled within 5 ns of the start, but one that opens in lock starts from ground and took tens of ns (`bank-lag.md`).

## Fix

Three trials on the same deck, each for 30 ns (schematic-level ngspice, outside the bench):

| Cell bias and pull-ups | Period at 2 ns | Period settled (ps) | Settled within 0.05 ps by |
|---|---|---|---|
| 1 Mohm, one fin for 18.6 fF | 246.0 | 249.8 | about 50 ns |
| 100 kohm, same fins | 242.7 | 246.3 | 10 ns |
| 50 kohm, same fins | 241.3 | 244.2 | 8 ns |

With the 50 kohm reference for every pull-up (about 0.9 uA a fin) and the coarse pull-ups binary with their capacitors, one fin for about 5 fF (1, 2, 4, 8, 16 and 32 fins), the period on the ring bench's deck at ss (coarse 9, fine 579) settled with a time constant of about 1 ns. The ring bench at ss (`make ring CORNER=ss` on that design) then met the range and span rows, read the lag after the bit-9 carry as 0.70 LSB late in each hold (5.13 before), and came 3 LSB from the core at 4.0 GHz (14 before). But its fine step reached 2.94 MHz against the 1 MHz row: at 0.9 uA a fin the pull-up conducts enough near the top of X's swing to shunt the small trimmed cells of fine bits 0 to 4, so their weights fell and the bit-5 carry widened.

The design therefore feeds the two banks from separate references in the cell bias: the coarse pull-ups from 50 kohm, binary with their capacitors, and the fine pull-ups from 1 Mohm as before, the bias with which fine bits 0 to 4 were trimmed. The fine cells' lag after a carry (`bank-lag.md`) is therefore unchanged. A coarse pull-up draws its current through its switch while its cell is on: at tt near 4.0 GHz (coarse 23) 23 fins a node, or about 60 uA by hand estimate, which the loop bench's power row includes.

The short decks started the ring at 0.86 of VDD, which had put the X nodes near the old running level. With the split bias, runs of the ring bench's deck at the loop bench's 4.0 GHz band (8 ns from 0.74 and 0.80 of VDD) came within 0.04 ps of the running period after 3 ns from 0.74 at tt, ss and ff, while 0.80 was still 0.21 ps slow at ss. The ring and correction decks and the model bench's ring deck now start at 0.74 and read crossings from 3 ns on, the model bench steps the fine code for its lag at 3.5 ns, and a ring deck that finds no operating point from that start is run once more with a transient operating point.

## Cost

The stronger coarse pull-up weakens the injection at ss. The correction curve's weaker side (the lock range) at ss fell from 8.60 ps with beta 0.54 (CI run of commit 3413a3a) to 6.36 ps with beta 0.43 (loop bench at ss on this design, schematic-level ngspice). A trial with a 100 kohm coarse reference, run through the loop bench's correction curve at ss and stopped there, gave 7.60 ps and beta 0.49, but its ring moved 173 LSB against the 50 kohm design, and its X nodes settle about twice as slowly, so the decks' 3 ns start would no longer hold. The lock range bears on the supply-jitter row, whose bench is not built yet, and is left to that work.
