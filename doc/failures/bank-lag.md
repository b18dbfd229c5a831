# Ring lagging the fine code after a carry

## Cause

A bank cell's X node settles only through its subthreshold pull-up. When a switch opens, X leaves ground with its ring node wherever it happens to be, so the cell starts away from its settled level and recovers over tens of ns. When a switch closes, X is pulled to ground through the switch and the charge kicks the ring node. Gear 0 moves the fine code every 4 ns, so after a carry the ring runs for several reference cycles at a frequency that is not the one of its code.

## Measurement

The ring bench steps the fine code 511, 512, 511 every 4 ns at its preset coarse code and compares the frequency over each half of a hold with the static runs at the same codes. The figures are lag_early_lsb (first 2 ns after a step) and lag_late_lsb (last 2 ns), each the larger of the two steps.

At ss (`signoff sim` of the ring bench, schematic-level ngspice, coarse 9) the 511 to 512 carry moved the ring 5.6 ps early within its first period, and the step back moved it 0.35 ps early. That kick gives most of lag_early_lsb. After the kick the ring ran 5.4 LSB slow at 512 and 4.5 LSB slow after the return to 511, and the error fell by only about 0.5 LSB in 3.5 ns.

| Corner | lag_early_lsb | lag_late_lsb |
|---|---|---|
| ss | 17.65 | 5.13 |
| ff | 14.05 | 9.81 |

## Status

Open. Every fine unit has its own pull-up, and a lag of several LSB still lasts over more than a reference cycle. The loop model must take it, or the cell bias must be raised so that X settles within a reference cycle.
