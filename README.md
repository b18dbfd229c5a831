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
| Free-running core period at the tt codes (ps) | 250.96 | | | | loop bench | transistors |

That CI run came before the loop bench's last change. The loop figures below come from one
run of the loop bench at tt (`make loop`) and from its transistor run from lock, made again outside the bench
from the same code and phase after the bench reached its 90-minute limit on this machine.

| Loop figure at tt | Value | Limit | Run | Source |
|---|---|---|---|---|
| Phase within 5 ps of its final value, after the first injection (ns) | 32 | at most 400 | loop bench, settling run | behavioural ring and divider, transistor injection and detector path |
| Logic's lock flag asserted (ns from the start) | 562 | | loop bench, settling run | same |
| Fine code, preset and settled | 453, 446 and 447 | | loop bench, settling run | same |
| Reference cycles with 16 ring edges, run from lock | all 11 | | transistor run from lock | transistors |
| Detector after +10 and -10 LSB steps | early, early (late, early wanted) | | transistor run from lock | transistors |
| Drift a cycle at the settled code (ps) | 0.91 | | transistor run from lock | transistors |
| Reference spur at the settled code (dBc) | -48.3 | | transistor run from lock | transistors |
| Supply power at the settled code (mW) | 1.48 | | transistor run from lock | transistors |

The ring bench meets its four rows at every corner. The settling run now locks at tt, but the run from lock
on transistors fails its sign check, so the loop bench prints no lock time and lock_typical stays open. The
transistors balance about 10 LSB above the settling run's code (the design review's whole transistor loop
settled at 457 and 458), so a 10 LSB step does not cross their balance point, and the residual, spur and
power above were measured at a code that is not the loop's own. The bridges between the logic and the
detector add 7.2 ps to the model divider's DIVCLK, one known part of that offset. In a CI run of this change at ss the
settling run locked (184 ns, lock flag asserted, fine code 558), but the bench stopped at its 90-minute limit before the run
from lock ended, and at ff the divider fit deck's operating point does not converge.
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
  behavioural models fitted at the corner. The ring model's slope against the fine code comes from the ring
  bench at the codes for 4.0 GHz and 64 LSB either side, and its period from the whole transistor core running
  free for 20 ns at those codes (the core runs about 1 ps a period slower than the ring bench). Its drive and
  slope are then corrected by free runs of the model at the run's own 1 ps step, and the bench stops if the
  period is off by more than 0.1% or the slope by more than 5%. The divider model
  uses the clock-to-output of the transistor divider clocked by the ring model. It starts from codes 4 LSB off with a 60 ps phase error and
  runs 180 reference cycles. Lock time is read from its waveforms (every later reference cycle has 16 ring
  cycles and a phase error within 5 ps of its final mean), and the logic's lock flag must be asserted by the end.
- Twelve reference cycles on transistors alone, started in lock at the settled code, give the count, the
  residual drift, the reference spur (over four cycles) and the supply power. After six cycles the fine code is
  raised by 10 LSB and three cycles later lowered by 10 LSB from the settled code, and the detector must call late
  after the first step and early after the second.

## CPU time per bench

Measured on this machine, in CPU seconds of ngspice (one thread a run).

| Bench | CPU | Run that measured it |
|---|---|---|
| ring (33 short ring runs) | 420 to 460 a corner | ring bench runs at tt, ss and ff while the ring was designed |
| inject (coarse search, 12 ns free run, 8 phases of 3 pulses) | 680 to 730 a corner | injection bench runs at tt, ss and ff while the injection path was designed |
| divider | 155 to 200 a corner | divider bench runs at tt, ss and ff while the divider was designed |
| detector (31 transients) | about 115 a corner | detector bench runs at tt, ss and ff |
| clkbuf | about 2 a corner | clock buffer bench runs at tt, ss and ff |
| loop, settling run (180 reference cycles, 2 ps step, soft ring model) | 800 to 830 | settling runs of the loop bench at tt |
| loop, settling run (180 reference cycles, 1 ps step, sharp ring model) | 3,037 | `make loop` at tt |
| loop, whole transistor deck | 36 for 1 ns, about 11 a further ns | `make slice` at tt |
| loop, whole transistor core free for 20 ns | 399 (wall time) | `make loop` at tt |

The earlier rows were measured where a nanosecond of the whole core cost about 11 s of CPU. Where the last two
were measured it cost about 19 s (399 s for 20 ns), so the two sets do not compare directly. There the whole loop bench at tt (code search, core probe, model fit,
settling run, second core probe and run from lock) needs about 95 minutes and stopped at its 90-minute limit.
In CI the spec check (ring and loop benches at three corners, side by side) took about 1,660 s of wall time
before the settling run moved to the 1 ps step.

## Documents

- `doc/design_review.rst`: the design review's findings, their fixes and the runs that cover them.
- `doc/failures/`: the design failures met while building the first loop, with cause and fix.
- `doc/lock_transient.png`: phase error and fine code of the loop bench's settling run at tt (`make loop`,
  then `make plots`). The phase is pulled in within a few cycles, the code dips to 442 under gear 0 and
  settles at 446 and 447 by 300 ns, and the lock flag rises at 562 ns.
