# Fine carries under mismatch

## Cause

The ring mismatch bench over 32 seeds (`make mismatch`, schematic-level ngspice, 10 mV delvtrand sigma on each
of the 378 devices, results in `doc/mismatch.rst`) finds a non-monotonic 511/512 carry at tt and ff. The eight
seeds that CI runs all pass.

| Corner | Nominal 511/512 step (MHz) | Mean over 32 seeds | Sigma | Least, seed | Least 255/256 step |
|---|---|---|---|---|---|
| tt | 0.416 | 0.401 | 0.193 | -0.012, seed 28 | 0.071 |
| ss | 0.638 | 0.612 | 0.228 | 0.100, seed 28 | 0.250 |
| ff | 0.310 | 0.304 | 0.173 | -0.058, seed 28 | -0.006 |

Seed 30 is the second worst at every corner (0.022, 0.150 and -0.035 MHz at the 511/512 carry). The nominal
bank places one LSB at the carry, and mismatch spreads that step by about half an LSB, so a step at or below
zero is a two-sigma event. With 32 seeds one or two of them should reach it, as they do.

Bits 5 to 9 are copies of one unit cell, each with its own switch and pull-up, so the ring stage's own
mismatch cancels between the two codes of a carry and the spread comes from the bank cells alone. The 511/512
step sets 31 unit cells and the trimmed low bits against each other. If the unit cells carry the spread, each
one's weight moves by about 0.08 LSB, or 0.25% of its 32 LSB, for 10 mV on its two devices (hand estimate from
the tt sigma).

## Fix

Open. A larger carry step cannot be bought with weight alone. Holding the step above zero at four sigma would
need about one LSB more at the carry, and at ss, where the step is already 0.64 MHz, that passes the 1.0 MHz
fine step row. The unit cell's weight must follow its thresholds less, for example with a switch whose on
resistance sits further from the node's time constant, or a pull-up that sets X with less spread, and the low
bits must then be trimmed again on the carry into bit 5.
