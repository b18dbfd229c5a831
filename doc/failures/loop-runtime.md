# Whole transistor loop too slow for the loop bench

## Cause

We ran a 1 ns slice of the whole transistor loop deck, with about 540 BSIM-CMG devices including the kit code buffers and ilcm_ctrl in d_cosim. It took 36 s of CPU, of which about 24 s was the operating point. The transient cost about 11 to 12 s of CPU per simulated ns (1749 Newton iterations for 532 time points, about 5.6 ms of device load per iteration). At that rate 180 reference cycles take over two hours a corner, against a budget of 30 minutes.

## Fix

The loop bench runs in two parts. The settling run keeps the injection path, the flop replica and the detector on transistors and the RTL in d_cosim, and replaces the ring and the divider with behavioural models:

- The ring model is built from B-source stages, and its period against the fine code is fitted to the transistor ring bench at the corner.
- The divider model is Verilog, with the clock-to-output of the transistor divider measured at the same corner.

The settling run takes about 16 minutes of CPU for 180 cycles at tt. A second run then simulates twelve reference cycles on transistors alone, starting from lock.

The settling run later moved to a 1 ps step, so that the ring model follows the fine code, and then took 3,037 s of CPU at tt. Where that was measured a nanosecond of the whole core cost about 19 s of CPU, and the whole loop bench at tt (code search, core probe, fit, settling run, second core probe and run from lock) needed about 95 minutes. It stopped at its 90-minute limit during the run from lock (`make loop`, tt). The bench is not yet short enough for the CI aim, and the second 20 ns core probe, which only places the reference for the run from lock, is the next part to remove.

The second probe is now gone. The run from lock places its reference from the first core probe, which ran
from the same start at the model's centre code: at another code each period is longer by the slope for each
LSB, so the n-th crossing moves by n periods' worth. Against the second probe at code 447 of the earlier run
this extrapolation was 0.4 ps off after 80 periods and 40 LSB. The code search bisects the coarse code as
the sequencer does and reads the fine code off the line of the period through two runs (10 ring runs in all
instead of 18, the same codes 23 and 487 at tt), and the probe that finds the settling run's locked phase
runs 10 reference cycles instead of 16. The whole bench at tt then took 80 minutes of wall time (`make loop`,
tt; code search 4, core probe 9, fits and probes 6, settling run 2,430 s of CPU, run from lock 1,189 s of
CPU), part of it alongside one other run. That is still over the 45-minute aim for CI, so the bench's limit
is 110 minutes, within CI's 120.

The same bench with every loop deck at a 2 ps step took 53 minutes, but it does not serve: its settling run
settled at 466, and the run from lock from there drifted 3.1 to 10.8 ps a cycle late and failed its sign
check (7.3 ps, -30.9 dBc; `make loop` at tt on a copy of the bench with both steps at 2 ps). The loop decks
stay at 1 ps.

CPU time grows when the machine is full. In a run of `.ci/run` on this change, with a sweep of five settling
runs (`make dr1`) started on the same 8 cores, the run from lock took 2,055 s of CPU at tt against 1,189 s
alone, and the spec check took 84 minutes.

We then cut the bench further:

- `.options klu` in the decks of the whole core (core probe, run from lock, whole loop). The settling deck
  keeps the sparse solver, because KLU stopped it with "timestep too small" (`loop-decks-ff.md`).
- The core probe runs 14 ns instead of 20, which also shortens the free start of the run from lock. The
  bank nodes settle in about 10 ns.
- The settling run ends 8 reference cycles after the logic's lock flag rises instead of running 180 cycles.
  The flag needs 64 cycles with the fine code within 4 LSB, so the final 32 cycles lie in lock.
- The transistor correction curve, new in the bench for the detector offset, runs in a second process
  beside the model fits and the settling run.

In a loop bench run at tt with the curve still in line and the settling run held 32 cycles after the flag,
the parts took, in CPU seconds: code search 101, core probe 225.6, fits 105.1, correction curve 340.8,
settling probes 172.6, settling run 1,696.9 (166 cycles, the flag at 134) and run from lock 988.0. The
machine ran four to five other simulations meanwhile, and the bench took 61.7 minutes of wall time
(`signoff sim` at tt, commit bc30329). Without the curve in line and with 8 cycles after the flag, the same
run would have taken about 51 minutes (estimate).

At ff the bench as it stands (`LOOP_SETTLE_ONLY`, commit 0d59e53) took 91 s for the code search, 295.5 s for
the core probe (KLU's operating point failed and the run was repeated), 93.3 s for the fits, 367.6 s for the
curve, 164.6 s for the settling probes and 1,486.3 s for the settling run (146 cycles). It reached the
settled-code check after 42 minutes of wall time, of which about 5 minutes were spent with one run paused.

With the run from lock the bench therefore needs about 51 to 55 minutes a corner on a machine running four
to five other simulations. Under 60 minutes is not yet shown at ss or on a fuller machine, where the run from
lock alone took 1.7 times its CPU, so the bench's limit stays at 110 minutes.
