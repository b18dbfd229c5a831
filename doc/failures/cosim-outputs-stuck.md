# Logic outputs in ngspice not following the logic

## Cause

Three faults left the outputs of the logic unknown or stuck in ngspice runs with Icarus in d_cosim.

- In the first cosim run every ilcm_ctrl output showed as unknown (the dac_bridge out_undef level, 0.35 V) from 1.6 ps until the first rising edge of clk_ref at 2 ns. The wrapper drove rst_n low from time 0 through a variable initialiser. Icarus had already settled rst_n at 0 when the always_ff processes started waiting, so they saw no negedge and the asynchronous reset acted only on the first clock edge.
- With no compiled image at the sim_args path, ngspice prints "Unable to open input file" and warnings about mismatched XSPICE and co-simulator port counts (3/0 and 26/0). It then runs the whole transient with every controller output stuck at 0 and exits with 0.
- The behavioural divider of the settling run compared its count against a ratio that was unknown until the logic reset. Because x + 1 stays x, DIVCLK did not move.

## Fix

- The wrapper delays rst_n by 1 ps (`assign #1ps`), which gives a real x-to-0 edge after the processes start. The outputs now settle to the presets at 2.9 ps. The rest of the window cannot be removed from the Verilog side, because d_cosim holds its outputs at 0 through the operating point and reports the x of the flops for about 1.3 ps before the reset acts.
- The make rule for the smoke deck fails on the "mismatched XSPICE" warning and requires the `smoke_pass = 1` line of the deck. The loop bench checks its logs for the same warning and for "Unable to open".
- The divider model holds its count while the ratio is unknown.
