# Late input overturning the StrongARM decision

## Cause

In the first detector a DIVCLK edge placed 10 ps after CLK was read as early (detector bench, schematic-level ngspice). The late input finishes its full 15 ps swing while the latch is still regenerating. It turned off the input device on the winning side and turned on the other one, and the losing output was discharged instead.

## Fix

An always-on one-fin NMOS (N20, gate at VDD) is placed between the input-pair drains XP and XN, as in the improved sense-amplifier flip-flop. The winning side then keeps a path to ground through whichever input device is on. The six test offsets all decide correctly at tt, ss and ff.
