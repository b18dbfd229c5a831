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

RESULTS_TABLE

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
SLICE_CPU s of CPU, of which about 24 s is the operating point, and its transient costs about 11 s of CPU per
simulated ns. 180 reference cycles would take over two hours a corner, so the loop bench uses the two-run form:

- The settling run keeps refbuf, the pulse generator, the injection switch, the pulse and flop replicas and
  the detector on transistors, with ilcm_ctrl in d_cosim, and replaces the ring and the divider with
  behavioural models fitted at the corner. The ring model's period line against the fine code comes from the
  transistor ring at the codes for 4.0 GHz and 64 LSB either side, and the divider model uses the clock-to-output
  of the transistor divider clocked by that ring. It starts from codes 4 LSB off with a 60 ps phase error and
  runs 180 reference cycles. Lock time is read from its waveforms (every later reference cycle has 16 ring
  cycles and a phase error within 5 ps of its final mean), and the logic's lock flag must be asserted by the end.
- Twelve reference cycles on transistors alone, started in lock at the settled code, give the count, the
  residual drift, the reference spur (over four cycles) and the supply power. After six cycles the fine code is
  raised by 10 LSB and three cycles later lowered by 10 LSB from the settled code, and the detector must call late
  after the first step and early after the second.

## CPU time per bench

CPU_TABLE

## Documents

- `doc/design_review.rst`: the design review's findings, their fixes and the runs that cover them.
- `doc/failures/`: the design failures met while building the first loop, with cause and fix.
- `doc/lock_transient.png`: the settling run's phase error and fine code at tt (made by `make plots`).
