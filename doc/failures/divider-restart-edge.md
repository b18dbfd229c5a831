# Divider restarting one crossing late

## Cause

The divider was held clear while SYNC was high, and the first crossing after SYNC fell was edge 0. SYNC is launched by clk_ref, so its fall comes one flip-flop clock-to-output and one code buffer after the reference edge. The injected crossing comes about 42 ps after the reference edge at tt, and the count is taken on the counter clock, which follows the crossing through the input comparator and two inverters. SYNC lost that race, and the divider counted from the crossing after the injected one, so DIVCLK came one ring period late and the detector saw a phase error of a whole ring period.

The loop decks drove SYNC from the co-simulated logic through a 1 ps bridge, which hid the race. The divider bench now launches SYNC from a kit flip-flop (DFFHQNx1) clocked from REFB through a code buffer, and runs the divider inside the core at N = 12, 16 and 18. We ran the bench's N = 16 deck at tt once with the old divider in the netlist. SYNC fell 86.6 ps after the reference edge and the count was released 75.1 ps after the injected crossing, so the first DIVCLK rise came one crossing late (242 s of CPU). At ss the flip-flop and buffers alone put SYNC's fall 123 ps after the reference edge (the new bench at ss).

## Fix

SYNC now only arms the divider. It is taken while REFB is low, half a reference cycle away from both of its own edges, and the count is held clear until REFB rises. The first crossing after that is edge 0, so the reference path picks the counted edge at every corner. The sample stays set until SYNC falls, so the clear does not return when REFB falls again, and with REFB held low the clear follows SYNC as before. The new inverter loads REFB with 2 + 2 fins.

In the divider bench (`signoff sim signoff/alginjectclock.toml divider`, schematic) every start counted from the injected crossing:

| Corner | Wrong starts | Starts | Release ahead of the injected crossing, least (ps) | DIVCLK after its crossing (ps) | CPU (s) |
|---|---|---|---|---|---|
| tt | 0 | 3 | 22.1 | 55.9 | 898 |
| ss | 0 | 3 | 36.5 | 75.5 | 917 |
| ff | 0 | 3 | 15.3 | 43.3 | 924 |

The release is measured against the crossing itself. The count is taken later, on the counter clock, so the setup margin is larger than the table shows.
