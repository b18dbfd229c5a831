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

The design takes the 50 kohm reference (about 0.9 uA a pull-up fin) and makes the coarse pull-ups binary with their capacitors, one fin for about 5 fF (1, 2, 4, 8, 16 and 32 fins). On the ring bench's deck at ss (coarse 9, fine 579) the period then settled with a time constant of about 1 ns, to 240.12 ps, against 248.03 ps with one fin for 18.6 fF. A pull-up draws its current through the switch while its cell is on: at tt near 4.0 GHz (coarse 23, fine 491) about 120 fins are on, or about 0.1 mA by hand estimate, which the loop bench's power row now includes.

The short decks started the ring at 0.86 of VDD, which had put the X nodes near the old running level. The start that puts them nearest the new one depends on the corner: 0.72 of VDD at ss, 0.80 at tt and above 0.86 at ff (ring bench deck at the loop bench's 4.0 GHz band, 6 ns runs from 0.66, 0.72, 0.78 and 0.86). From 0.74 the period is within 0.06 ps of its running value after 3 ns at each corner, so the ring, correction and model decks now start there and read crossings from 3 ns on, and the model bench steps the fine code for its lag at 3.5 ns.
