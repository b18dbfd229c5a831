# Ring lagging the fine code after a carry

## Cause

A bank cell's X node settles only through its subthreshold pull-up. When a switch opens, X leaves ground with its ring node wherever it happens to be, so the cell starts away from its settled level and recovers over tens of ns. When a switch closes, X is pulled to ground through the switch and the charge kicks the ring node. Gear 0 moves the fine code every 4 ns, so after a carry the ring runs for several reference cycles at a frequency that is not the one of its code.

## Measurement

At tt (coarse 23, schematic-level ngspice, the ring bench's loaded ring deck run by hand with the header of a `signoff sim ... ring --corner tt` run) the fine code was held 32 ns and then stepped once, from 511 to 512 in one run and from 512 to 511 in the other, and held another 32 ns. Mean frequency error against the static runs, in LSB of 0.366 MHz, over 2 ns windows after the step:

| Step | 0-2 ns | 2-4 | 4-6 | 6-8 | 8-10 | 10-12 | later |
|---|---|---|---|---|---|---|---|
| 511 to 512 (bits 0 to 8 off) | +6.4 | -7.2 | -6.5 | -4.8 | -2.0 | -0.5 | -0.2 |
| 512 to 511 (bit 9 off) | +0.5 | -6.7 | -6.4 | -4.3 | -1.5 | -0.4 | -0.2 |

Either way about 512 LSB of weight is switched off, and about 1.3% of it still acts 2 to 6 ns after the step. The bank has settled 10 ns after the step, well before the tens of ns that the pull-up's current alone suggests, so the ring lags its code for about three reference cycles, not several tens. The -0.2 LSB that remains is the offset between these long runs and the static runs (3 ns of settling and 8 cycles).

## Fix

The lag is kept in the circuit and carried by the model. The model bench steps the fine code from 511 to 512 and reads the mean ring period in each of the three reference cycles after the step against the fourth. Each, divided by the weight switched off, is a share of that weight that still acts in that cycle (bank_linger). The model adds these shares of every code change's switched-off weight to the ring's period in the next three cycles, in the plant and in the reference-rate loop alike. The ring bench's case now holds 511 for three cycles after the return step, and prints the mean error of each 4 ns hold.

## Status

The model takes the lag from the model bench's run at each corner. The cell bias is unchanged, because a stronger fine-bank pull-up shunted the trimmed low bits (`bank-x-settling.md`). Whether the lag moves the loop's limit cycle near a major carry is for the model against the transistors.
