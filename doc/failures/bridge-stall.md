# ngspice stalling at the logic bridges

## Cause

With the d_cosim delay at 5 ps, the settling deck stopped with "timestep too small" at the first reference breakpoint after reset (6 ns), on the branch of an output bridge. A delay of 1 ps removed that stop. Output bridges wired straight onto transistor gates still stalled at a reference breakpoint with 1 ps, again on the branch of the bridge. These are schematic-level ngspice runs with ilcm_ctrl in d_cosim.

## Fix

The d_cosim delay is 1 ps, and the code buffers give the real delay. A 1 kohm series resistor is placed between each dac_bridge output and the transistor input it drives. It is also the real source impedance. The settling deck has it, and so does the deck of the whole transistor loop (`make slice`, `make loop-whole`).
