# Ring period drifting after start-up

## Cause

The X node of each bank cell settles only through a subthreshold pull-up, with a time constant of about (C + Cx)/g_pullup or roughly 10 ns, and the junction capacitance that moves with it shifts the ring period while it settles. The first ring bench deck started the ring from a snapshot of one cycle (N1 high, N2 low, N3 at mid-rail). The operating point then put the X node of every off cell at VDD while its ring node sat elsewhere, so X peaked up to 0.4 V above VDD on the N2 cells and sat far below its settled level on the others. The bare-ring period moved from 64.9 to 68.1 ps over 2 ns.

The injection bench met the same effect on the real ring. Its free-running period rose from 246.5 to 250.75 ps over the first 15 ns, and a reference period taken from a 4 ns free run left the ring drifting by about 9 ps per reference period, which shifted every lock point. Both benches are schematic-level ngspice.

## Fix

The ring bench starts all three ring nodes near the top of their swing, at 0.88 to 0.92 of VDD and slightly unequal so that the ring still starts at once. Each X node then begins within a few tens of mV of its settled peak. The drift in the ring bench fell to 0.1% over 40 ns, and it is common to both runs of a fine-step pair.

The injection bench runs the ring free once for 12 ns, fits the period over the last 1.6 ns and starts every phase run from the node voltages at the end of that run.
