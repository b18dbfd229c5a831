# alginjectclock

alginjectclock is an injection-locked ring clock multiplier for the cores of a many-core accelerator. It makes
3.0 to 4.5 GHz in 250 MHz steps from a 250 MHz reference (N = 12 to 18, 4.0 GHz at N = 16) on ASAP7 at
0.7 V. It is a dual-loop injection-locked PLL: a reference pulse shorts one stage of a three-stage ring once
every reference cycle, and a slow bang-bang loop steers a fine capacitor bank so that the free-running ring
already sits at N times the reference. The fine bank is fine enough to need no dither.

```
 REF ─▶ refbuf ─┬─▶ pulsegen ─▶ injsw (N2 to N3, gated by N1) ─┐
                │                                              ▼
                │          ┌──── ring (3 stages, COARSE[5:0] + FINE[9:0] banks) ──▶ clkbuf ─▶ CLKOUT (100 fF)
                │          │             ▲ codes through codebuf      ▲ VBP (cellbias)
                │          └─▶ divider (TSPC, 12..18, last flop on the N2/N3 crossing) ─▶ DIVCLK
                └─▶ pulsereplica ─▶ flopreplica ─▶ detector (StrongARM + SR latch) ◀── DIVCLK
                                                        │ EARLY
 ilcm_ctrl (SystemVerilog, 250 MHz) ◀───────────────────┘  FINE, COARSE, RATIO, INJ_EN, DIV_SYNC, lock, lol
```

This is a pre-layout design on the PDK's predictive models. Every figure below is schematic-level ngspice
unless it says otherwise, and none comes from an extracted layout.

## Results

The figures in the first table come from `signoff run` in CI (`.ci/run`), on the schematic with the PDK's predictive
models. None comes from an extracted layout. Block-bench figures from the design runs are in the notes under
`doc/failures/` and are not repeated here.

| Figure | tt | ss | ff | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Highest frequency, all banks off (GHz) | 10.92 | 7.34 | 16.07 | at least 4.5 | ring bench | transistors |
| Lowest frequency, all banks on (GHz) | 1.84 | 1.17 | 2.89 | at most 3.0 | ring bench | transistors |
| Largest fine step at 4.0 GHz (MHz) | 0.41 | 0.93 | 0.40 | at most 1.0 | ring bench | transistors |
| Fine span over the adjacent coarse step (steps) | 3.59 | 3.68 | 3.38 | at least 1.5 | ring bench | transistors |
| Coarse step at 4.0 GHz (MHz) | 106 | 163 | 69 | | ring bench | transistors |
| Ring supply sensitivity (%/mV) | 0.144 | 0.148 | 0.130 | | ring bench | transistors |
| Ring power at 4.0 GHz (mW) | 0.97 | 0.63 | 1.49 | | ring bench | transistors |
| Codes for 4.0 GHz, coarse and fine | 23, 487 | 10, 567 | 43, 582 | | ring bench | transistors |
| Free-running core period at the 4.0 GHz codes of the ring bench (ps) | 250.92 | 250.49 | | | loop bench | transistors |

That CI run came before the loop bench's last change. The loop figures below come from a run of `.ci/run` on a
clean clone of the commit that brought the change (84 minutes for the spec check, with a sweep of five other
loop runs on the same machine for most of it). A run of `make loop` at tt before the last fix to the reference
placement gave the same settling run; its run from lock started the ring 7.6 ps early against the locked
phase and gave 2.81 ps, -39.6 dBc and 1.48 mW.

| Loop figure | tt | ss | Limit | Run | Source |
|---|---|---|---|---|---|
| Phase within 5 ps of its final value, after the first injection (ns) | 24 | 84 | at most 400 | loop bench, settling run | behavioural ring and divider, transistor injection and detector path |
| Start phase against the final phase (ps) | 59.3 | 54.9 | 60 wanted | loop bench, settling run | same |
| Logic's lock flag asserted (ns from the start) | 538 (read from the `make loop` waveform of the same run) | asserted | | loop bench, settling run | same |
| Fine code, preset and settled | 453, 456 | 558, 563 | | loop bench, settling run | same |
| Model DIVCLK against the transistor divider's (ps) | 0.61 late | 0.47 late | | loop bench, settling run | same |
| Reference cycles with 16 ring edges, run from lock | all 11 | all 11 | | transistor run from lock | transistors |
| Ring at the first reference edge, against the locked phase (ps) | -0.98 | -0.67 | | transistor run from lock | transistors |
| Drift a cycle after +10 and -10 LSB steps (ps) | 6.29 late, 1.37 early | 13.85 late, 1.93 late | | transistor run from lock | transistors |
| Sign check after the +10 and -10 LSB steps | passed | failed | | transistor run from lock | transistors |
| Drift a cycle, cycles 2 to 5 (ps) | 2.81 | 7.61 | at most 4 | transistor run from lock | transistors |
| Reference spur, cycles 2 to 5 (dBc) | -39.0 | -31.1 | at most -35 | transistor run from lock | transistors |
| Supply power of the analog blocks, cycles 2 to 5 (mW) | 1.48 | 1.07 | at most 6.5 | transistor run from lock | transistors |

At tt the loop now locks: the settling run pulls the phase in within 24 ns of the first injection and the
logic asserts lock, and the run from lock on transistors keeps 16 ring edges in every cycle and passes the sign
check. lock_typical and power are met there (power is set at tt alone). The settling run's model divider is
corrected for the 7.20 ps that the bridges and the series resistor add to DIVCLK at the detector; without that
the settling run balanced 10 LSB below the transistors (`doc/failures/settling-run-offset.md`). At ss the
settling run locks too, but from its code the transistor ring still drifts late after the 10 LSB step down, so
the sign check fails and the bench prints no lock time; the residual and spur there come from that code. At ff
the divider fit deck's operating point does not converge. The lock, residual and spur rows therefore stay open.
The reasons, and every other row that is not met or not built, are in `signoff/pending`.

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints.

## Running it

The project needs ngspice 45 (with the OSDI BSIM-CMG model of the PDK), Icarus Verilog 13, Python 3 with NumPy
and Matplotlib, GNU make, the ASAP7 PDK under `PDK_ROOT`, and the sign-off tool `signoff`. `signoff` is the
project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every
failure is on the pending list.

On a fresh machine, from the repository root:

| What | Command |
|---|---|
| Main job: the closed loop at the typical corner, printing its figures | `make loop` |
| Tests (measurements, RTL reset and sequence tests, d_cosim smoke run) | `make test` |

`.ci/run` installs the Python packages, builds the RTL image, runs `make test`, runs `signoff run` on every
configuration in `signoff/` and prints `signoff/pending`. Other targets: `make ring`, `make inject`,
`make divider`, `make detector`, `make clkbuf` (one bench at `CORNER`, default tt), `make slice` (run time of a
1 ns slice of the whole transistor loop), `make dr1` (the start phases of design review finding DR1) and
`make plots`.

## The loop run

A 1 ns slice of the whole transistor loop deck (about 540 BSIM-CMG devices with ilcm_ctrl in d_cosim) took
36 s of CPU (`make slice`, tt), of which about 24 s is the operating point, and its transient costs about 11 s of CPU per
simulated ns. 180 reference cycles would take over two hours a corner, so the loop bench uses the two-run form:

- The settling run keeps refbuf, the pulse generator, the injection switch, the pulse and flop replicas and
  the detector on transistors, with ilcm_ctrl in d_cosim, and replaces the ring and the divider with
  behavioural models fitted at the corner. The code search bisects the coarse code as the sequencer does and
  reads the fine code off the line of the period through two ring-bench runs. The ring model's slope against the fine code comes from the ring
  bench at the codes for 4.0 GHz and 64 LSB either side, and its period from the whole transistor core running
  free for 20 ns at those codes (the core runs about 1 ps a period slower than the ring bench). Its drive and
  slope are then corrected by free runs of the model at the run's own 1 ps step, and the bench stops if the
  period is off by more than 0.1% or the slope by more than 5%. The divider model
  uses the clock-to-output of the transistor divider clocked by the ring model, less the delay that the
  bridges out of the logic and the 1 kohm series resistor add at the detector, which the first short probe
  of the settling deck measures. It starts from codes 4 LSB off with a 60 ps phase error and
  runs 180 reference cycles. Lock time is read from its waveforms (every later reference cycle has 16 ring
  cycles and a phase error within 5 ps of its final mean), and the logic's lock flag must be asserted by the end.
- Twelve reference cycles on transistors alone, started in lock at the settled code, give the count, the
  residual drift, the reference spur (over four cycles) and the supply power. After six cycles the fine code is
  raised by 10 LSB and three cycles later lowered by 10 LSB from the settled code, and the detector must call late
  after the first step and early after the second. The reference is placed so that its first REF crossing
  meets the free-running core at the settling run's locked phase, from the core probe's crossings moved to the
  settled code along the period slope.

The whole bench took 80 minutes at tt (`make loop`), over the 45-minute aim for CI, and its limit is 110
minutes. With every loop deck at a 2 ps step it took 53 minutes, but the run from lock then failed its sign
check (`doc/failures/loop-runtime.md`), so the decks stay at 1 ps.

## CPU time per bench

Measured on this machine, in CPU seconds of ngspice (one thread a run).

| Bench | CPU | Run that measured it |
|---|---|---|
| ring (33 short ring runs) | 420 to 460 a corner | ring bench runs at tt, ss and ff while the ring was designed |
| inject (coarse search, 12 ns free run, 8 even phases and 25 grid phases of one pulse each) | 1,234 at tt, 1,181 at ss, 1,067 at ff | injection bench at tt, ss and ff on the 5 ps grid |
| divider | 155 to 200 a corner | divider bench runs at tt, ss and ff while the divider was designed |
| detector (31 transients) | about 115 a corner | detector bench runs at tt, ss and ff |
| clkbuf | about 2 a corner | clock buffer bench runs at tt, ss and ff |
| loop, settling run (180 reference cycles, 2 ps step, soft ring model) | 800 to 830 | settling runs of the loop bench at tt |
| loop, settling run (180 reference cycles, 1 ps step, sharp ring model) | 3,037 | `make loop` at tt |
| loop, whole transistor deck | 36 for 1 ns, about 11 a further ns | `make slice` at tt |
| loop, whole transistor core free for 20 ns | 399 (wall time) | `make loop` at tt |
| loop, settling run (180 reference cycles, 1 ps step, divider path corrected) | 2,430 | `make loop` at tt, alongside one other run |
| loop, run from lock (20 ns free, then 12 reference cycles) | 1,189 | `make loop` at tt |
| loop, run from lock, with six other runs on the 8 cores | 2,055 at tt, 2,018 at ss | `.ci/run` of the commit that brought the change |
| loop, whole bench | 80 minutes of wall time | `make loop` at tt, alongside one other run for its first 53 minutes |

The earlier rows were measured where a nanosecond of the whole core cost about 11 s of CPU. Where the last six
were measured it cost about 19 s (399 s for 20 ns), so the two sets do not compare directly. There the whole loop bench at tt (code search, core probe, model fit,
settling run, second core probe and run from lock) needed about 95 minutes and stopped at its 90-minute limit;
without the second probe and with the shorter code search it took 80.
In CI the spec check (ring and loop benches at three corners, side by side) took about 1,660 s of wall time
before the settling run moved to the 1 ps step.

## Documents

- `doc/design_review.rst`: the design review's findings, their fixes and the runs that cover them.
- `doc/failures/`: the design failures met while building the first loop, with cause and fix.
- `doc/lock_transient.png`: phase error and fine code of the loop bench's settling run at tt (`make loop`,
  then `make plots`). The phase is pulled in within 24 ns, the code rises to 460 and dips to 452 under the
  first gears and settles at 455 and 456 by about 220 ns, and the lock flag rises at 538 ns.
