# Whole transistor loop too slow for the loop bench

## Cause

We ran a 1 ns slice of the whole transistor loop deck, with about 540 BSIM-CMG devices including the kit code buffers and ilcm_ctrl in d_cosim. It took 36 s of CPU, of which about 24 s was the operating point. The transient cost about 11 to 12 s of CPU per simulated ns (1749 Newton iterations for 532 time points, about 5.6 ms of device load per iteration). At that rate 180 reference cycles take over two hours a corner, against a budget of 30 minutes.

## Fix

The loop bench runs in two parts. The settling run keeps the injection path, the flop replica and the detector on transistors and the RTL in d_cosim, and replaces the ring and the divider with behavioural models:

- The ring model is built from B-source stages, and its period against the fine code is fitted to the transistor ring bench at the corner.
- The divider model is Verilog, with the clock-to-output of the transistor divider measured at the same corner.

The settling run takes about 16 minutes of CPU for 180 cycles at tt. A second run then simulates twelve reference cycles on transistors alone, starting from lock.

The settling run later moved to a 1 ps step, so that the ring model follows the fine code, and then took 3,037 s of CPU at tt. Where that was measured a nanosecond of the whole core cost about 19 s of CPU, and the whole loop bench at tt (code search, core probe, fit, settling run, second core probe and run from lock) needed about 95 minutes. It stopped at its 90-minute limit during the run from lock (`make loop`, tt). The bench is not yet short enough for the CI aim, and the second 20 ns core probe, which only places the reference for the run from lock, is the next part to remove.
