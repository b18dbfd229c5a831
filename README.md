# alginjectclock

alginjectclock is an injection-locked ring clock multiplier for the cores of a many-core accelerator. It makes
3.0 to 4.5 GHz in 250 MHz steps from a 250 MHz reference (N = 12 to 18, 4.0 GHz at N = 16) on ASAP7 at
0.7 V. It is a dual-loop injection-locked PLL. A reference pulse shorts one stage of a three-stage ring once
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

This is a pre-layout design on the PDK's predictive models. Every figure below is schematic-level ngspice, or
the loop model on parameters measured that way, and none comes from an extracted layout. What is not met or
not built is listed in `signoff/pending`, which CI prints. How each bench works is described in
`doc/benches.md`.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 161055d with an empty HOME on
the project's machine (8 cores), which ended SIGNOFF OPEN after 94 minutes, unless it names another run.
Lock, residual, spur and supply jitter are met at tt, ss and ff, and power at tt. Lock is met from the
settling run's start at +60 ps at every corner and from -60 ps at tt, and the model's manual starts lock
within 400 ns from every start phase at each corner (below, Loop and Model). The fine bank is monotonic over
the 8 mismatch seeds of CI at tt, ss and ff, but not over the 32 seeds of `make mismatch` at tt and ff
(below).

The clean-clone CI run of commit a8d3b6f, whose benches include a merged view of the fine bank's unit copies
(`doc/benches.md`), printed every transistor row's figure at tt, ss and ff as the tables below give it, and
ended SIGNOFF OPEN after 69 minutes with 31,224 s of bench CPU, 856 u at 36.5 s a u (its CPU table,
`doc/failures/ci-time.md`). Its model bench measured parameters within 0.07% of the earlier files.

The clean-clone CI run of commit 1e3d383, on the logic whose tracking opens with a sweep and on the
whole-period correction curves, ended SIGNOFF OPEN after 81 minutes with 37,535 s of bench CPU, 1,016 u at
37.0 s a u. It printed every transistor row as the tables below give it, except the lock time and the settled
code at tt, which the Loop table marks, and it gave 184 ns for the lock_weak_start row.

### Blocks

| Figure | tt | ss | ff | Limit | Bench | Source |
|---|---|---|---|---|---|---|
| Highest frequency, all banks off (GHz) | 10.23 | 7.02 | 14.88 | at least 4.5 | ring | transistors |
| Lowest frequency, all banks on (GHz) | 1.81 | 1.16 | 2.84 | at most 3.0 | ring | transistors |
| Largest fine step at 4.0 GHz (MHz) | 0.45 | 0.78 | 0.32 | at most 1.0 | ring | transistors |
| Least fine step at the five major carries, worst of 8 seeds at 10 mV delvtrand sigma a device (MHz) | 0.137 | 0.302 | 0.060 | at least 0 | ring_mismatch | transistors |
| Fine span over the adjacent coarse step (steps) | 3.41 | 3.62 | 3.32 | at least 1.5 | ring | transistors |
| Codes for 4.0 GHz, coarse and fine | 23, 382 | 10, 546 | 42, 650 | none | ring | transistors |
| Whole core's zero-drift fine code at the same coarse code | 381 | 546 | 650 | within 4 LSB of the ring bench | loop (core probe) | transistors |
| Coarse step at 4.0 GHz (MHz) | 102.9 | 157.5 | 73.3 | none | ring | transistors |
| Ring supply sensitivity (%/mV) | 0.145 | 0.149 | 0.131 | none | ring | transistors |
| CLKOUT jitter for 5 mV pp of ripple at 20 MHz, tracking frozen, every edge (ps pp) | 52.73 | 59.07 | 50.25 | at most 60 (stretch 40) | supply | transistors |
| Slipped cycles under that ripple | 0 | 0 | 0 | none | supply | transistors |
| Ring power at 4.0 GHz (mW) | 1.05 | 0.68 | 1.65 | none | ring | transistors |
| Frequency error on a 4 ns hold at 512 between the bit-9 carry and its return (LSB) | +1.93 | +4.90 | -7.22 | none | ring | transistors |
| Frequency error in the three cycles after the return to 511 (LSB) | -4.97, -5.44, -1.22 | -6.92, -5.49, -1.76 | -6.96, -4.50, -0.13 | none | ring | transistors |
| Skew between the detector's two clocks (ps) | 7.6e-7 | 1.1e-6 | 1.2e-5 | at most 0.3 | skew | transistors |
| Divider starts counted from a wrong crossing | 0 of 3 | 0 of 3 | 0 of 3 | at most 0 | divider | transistors |

An off coarse cell's X node settles in about 1 ns, so the ring bench's short runs give the whole core's fine
code for 4.0 GHz (`doc/failures/bank-x-settling.md`). The fine bank keeps the weak bias with which its low
bits were trimmed, and the ring runs slow for about three reference cycles after a carry, which the model
carries (`doc/failures/bank-lag.md`).

The supply row holds at tt, ss and ff, with 0.93 ps of margin at ss, and misses at the slow and cold crossing:
68.55 ps pp at ss, -40 C, 0.665 V (`make supply-crossing`, `doc/supply_crossing.txt`), where the ring's supply
sensitivity is 0.181 %/mV (0.146 %/mV at ff, 125 C, 0.665 V, `make tuning-crossings`). The stretch row is
missed everywhere. Of three recorded attempts at the crossing, a ring stage with MOS capacitors on each node
gave 48.36 ps pp there in a trial supply bench run and is not yet part of the design
(`doc/failures/supply-crossing.md`). `make mismatch` over 32 seeds finds the 511/512
carry non-monotonic at tt (-0.012 MHz) and ff (-0.058 MHz), with 0.100 MHz least at ss (`doc/mismatch.rst`,
`doc/failures/fine-carry-mismatch.md`). The tuning curves at tt, ss and ff are in
`doc/tuning_curves.png` (`make tuning`). The detector's two clocks are loaded alike by construction (a dummy detector),
so the skew bench reads rounding error.

### Loop

The lock time comes from the settling run (phase model of the ring and divider, transistor refbuf, pulse and
flop replicas and detector, ilcm_ctrl in d_cosim), which starts from presets 4 LSB slow of the core's
zero-drift code with the ring 60 ps late of the null. Every other figure comes from the run from lock on the
whole transistor core, read at the fine code where the core's own detector changes its call.

| Figure | tt | ss | ff | Limit | Source |
|---|---|---|---|---|---|
| Lock time, phase within 5 ps of its final value after the first injection (ns) | 20 | 20 | 24 | at most 400 | settling run, CI run of 1e3d383 |
| Fine code at the core's detector balance, mean of the two reversal codes | 384.0 | 549.5 | 650.5 | none | transistors |
| Settling run's fine code, and its distance from that balance (LSB) | 386, +2.0 | 548, -1.5 | 657, +6.5 | none | settling run, CI run of 1e3d383 |
| Residual drift a cycle at the balance, without mismatch (ps) | 1.40 | 1.82 | 0.28 | at most 4 | transistors |
| Reference spur at the balance (dBc) | -46.5 | -42.5 | -61.3 | at most -35 | transistors |
| Supply power of the analog blocks (mW) | 1.56 | 1.13 | 2.28 | at most 6.5 at tt | transistors |
| Sign check, drift a cycle after a step of about 4 ps each way (ps) | 4.87 late, 3.03 early | 5.73 late, 2.22 early | 4.22 late, 3.59 early | late after the step up, early after the step down | transistors |
| Detector offset, phase after the pulse less the null (ps) | 1.59 | 2.38 | 0.94 | none | transistors |
| Loop bench, wall time beside the other benches (minutes) | about 47 | about 49 | about 52 | none | CI run of a8d3b6f |

At ff the settling run's detector path balances 2.29 ps after the null and the whole core's 0.94 ps, so the
settling run's code lies 6.5 LSB from the core's balance. The bench reports this and goes on, because the rows
are read at the core's balance (`doc/failures/loop-handoff.md`). The settling run's own residual over its
final 32 cycles is 1.71, 1.74 and 1.95 ps. The lock transient of the settling run at tt is in
`doc/lock_transient.png`.

Tracking opens with a sweep that returns the code to its start at the first reversal (Logic, below). On that
logic and the whole-period correction curve, the CI run of commit 1e3d383 gave 20, 20 and 24 ns from +60 ps
at tt, ss and ff, and 184 ns from -62 ps at tt (row lock_weak_start, the flag held, fine code 386). `make dr1` at tt on commit d2ebb45 (`doc/dr1_runs.csv`) locks from +60, -60, +100, -100 and +125 ps in
20, 184, 148, 176 and 160 ns, every run at fine code 386. Before the sweep the run from -60 ps settled after
496 ns, because gear 0 carried the code 24 LSB past the balance before a retreat brought it back
(`doc/failures/manual-start-lock-time.md`).

### Model

| Figure | tt | ss | ff | Limit | Bench | Source |
|---|---|---|---|---|---|---|
| Injection beta, pulses 16 ring periods apart | 0.515 | 0.433 | 0.458 | none | model | transistors |
| Injection null, ring crossing after REF (ps) | 41.02 | 52.65 | 31.98 | none | model | transistors |
| Lock range, weaker side (ps) | 6.85 | 6.36 | 5.82 | none | model | transistors |
| Detector offset against the null, and the width of the bracket it lies in (ps) | 1.72, 1.07 | 2.59, 0.97 | 0.14, 2.13 | none | model | transistors (whole core) |
| Share of a carry's switched-off fine weight still acting, three cycles after the carry (%) | 0.96, 1.02, 0.14 | 0.33, 1.06, 0.35 | 1.35, 0.83, 0.02 | none | model | transistors |
| Tracking bandwidth (MHz) | 1.17 | 1.22 | 0.88 | at most 2 | `python3 -m model`, committed parameter files | model |
| Random jitter, an estimate from .noise and the impulse sensitivity function (ps rms) | 0.44 | 0.73 | 0.32 | at most 4 | model | model |
| Cold start, worst of N = 12 to 18 and four start phases (µs) | 5.40 | 4.96 | 6.14 | at most 8 | `python3 -m model`, committed parameter files | model |
| Ring phase before injection, once a reference cycle, under 5 mV pp of ripple at 20 MHz, tracking frozen (ps pp; not the supply row's figure) | 29.3 | 33.9 | 35.5 | none | `python3 -m model`, committed parameter files | model |
| Manual starts at N = 16, presets 4 LSB either side and 32 start phases, that lock in over 400 ns or do not hold lock to the end of 1,200 cycles, and the slowest lock time | 0 of 64, 180 ns | 0 of 64, 216 ns | 0 of 64, 192 ns | at most 0 in all | logic, committed parameter files | model |
| Failed cases, one run over the three corners' parameter files | 0 of 17 | | | at most 0 | logic, committed parameter files | RTL and model |

The figures from `python3 -m model` and the logic bench use the committed parameter files, which
`benches/keep_params.py` took from the model bench at commit c652a92. Their correction curves cover the whole
ring period, and every other figure in them equals the model bench's of the CI run of a8d3b6f. The rows marked
`python3 -m model` were run on commit ce66a61's logic, whose tracking opens with a sweep and whose lock window
needs two sign reversals (`doc/failures/manual-start-lock-time.md`). The lock time of a manual start is read
from the model's phase after injection as defined above. A false lock on a ring that slips faster than 50 ps
a cycle, from a manual preset 100 LSB or more from the balance, is still open (pending item slip-false-lock).

## Running it

The project needs ngspice 45 (with the OSDI BSIM-CMG model of the PDK), Icarus Verilog 13, Yosys 0.69 (with
its built-in `read_slang`), Python 3 with NumPy, Matplotlib, pytest and cocotb, GNU make, the ASAP7 PDK under
`PDK_ROOT`, and the sign-off tool `signoff`. `signoff` is the project's sign-off, and only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list.

On a fresh machine, from the repository root:

| What | Command |
|---|---|
| Main job, the closed loop at the typical corner, printing its figures | `make loop` |
| Tests (measurements, RTL reset, sequence, calibration and balance-search tests, Yosys lint, d_cosim smoke run) | `make test` |
| CI (Python packages, the reference deck's CPU time, RTL image, `make test`, `signoff run` on every configuration in `signoff/`, the CPU table of its benches, then `signoff/pending`) | `.ci/run` |

Other targets are `make ring`, `make inject`, `make divider`, `make detector`, `make clkbuf`, `make supply`,
`make model` (one bench at `CORNER`, default tt), `make model-params`, `make logic`, `make slice` (run time of a
1 ns slice of the whole transistor loop), `make loop-whole` (the whole transistor loop for 700 ns), `make dr1`
(the start phases of design review finding DR1), `make plots`, `make tuning` and `make tuning-crossings` (tuning
curves and the ring's supply sensitivity at the crossings), `make supply-crossing` (the supply bench at ss,
-40 C, 0.665 V) and `make mismatch` (32 seeds of the ring mismatch bench at tt, ss and ff).

## Controller

ilcm_ctrl (`rtl/ilcm_ctrl.sv`) runs on clk_ref. A start with manual cleared calibrates the ring before
injection:

- Coarse search. A DIV_SYNC pulse clears the divider, injection is off and the fine code is held at 512. Each
  of the six binary-search steps waits 6 cycles and then counts DIVCLK rising edges over 64 reference cycles. A
  count of 64 or more keeps the trial bit, because a larger code means more capacitance and a slower ring. The
  search takes 420 cycles, and a result on a rail is not a failure.
- Fine frames. DIV_SYNC restarts the divider, the ring runs free for M cycles, and the frame closes M + 3
  cycles after DIV_SYNC rose. M or more divided edges over the M cycles mean a fast ring and raise the fine
  code. The schedule of step and M is (64, 8), (32, 16), (16, 32), (8, 64), (8, 128). A frame whose sign
  reverses against the previous one moves by the next step and advances the stage. Otherwise the stage
  repeats, for at most 8 frames at the first stage and 4 at the others. The frames end on a reversal between
  two frames of the last stage, which moves 4 LSB, or after its fourth frame.
- If the fine code then lies within 8 LSB of a rail with the sign pointing outward, cal_fail is set,
  injection stays off and lock is never asserted. Otherwise INJ_EN rises and the sequence of a manual start
  follows.

The fine reach after calibration fails today. With the coarse code held after calibration, the fine range
does not follow the ring over the temperature and supply ranges, so a part calibrated at one end of the
temperature range rails its fine code and loses lock at the other (the ss codes move about 424 MHz between
125 C and -40 C against about 280 MHz of fine reach, design review RV17), and the coarse hand-over with its
model ramp case (review case R1) is not built.

A manual start, or a calibration that ends inside the fine reach, continues as follows:

- INJ_EN rises, DIV_SYNC follows 16 cycles later, and the accumulator holds until the detector's decision on
  the first divided edge is registered, three cycles after DIV_SYNC falls.
- Each decision moves the accumulator by 2^-g LSB. Tracking opens with a sweep at gear 0, one LSB a cycle,
  which carries a ring that lies outside the injection's reach round to the null. At the sweep's first sign
  reversal the code returns to where the sweep began, so the offset that moved the phase does not strand the
  code past the balance.
- A sweep that reaches 40 steps without a reversal has usually caught the ring an edge away from the
  divider's count. The sequence then pulses DIV_SYNC, returns the code to the sweep's start, holds it as after
  a start and sweeps again. A second such sweep in a row keeps its code, so a preset far from the balance is
  still walked to it, and one that ends within 8 LSB of a rail raises lol.
- After the sweep, gear 0 lasts until the first sign reversal after 16 cycles, and at most 24 cycles. The
  gear then rises by one every 8 cycles to the gear limit.
- Before lock, 40 equal decisions at the gear limit mean that the code is still far from the balance or
  that the ring has slipped against the divider. The sequence then pulses DIV_SYNC, holds the code as after
  a start and sweeps again. A converged loop at gear 5 holds one sign for at most the 32 steps that cross an
  LSB plus the decision latency.
- Lock is asserted after 64 cycles at the gear limit in which the fine code stays within 4 LSB and the sign
  reverses twice. A ring that slips against the divider also gives both signs, one run ending and the next
  beginning.
- lol is raised when the fine code comes within 8 LSB of a rail at the gear limit, or when the detector
  gives one sign for 128 cycles while lock is asserted. lol clears lock and stays until the next start, a
  restart or a write that clears enable.

The frame's sign is taken from the count of divided edges and not from the detector, because the detector
aliases once the drift over a frame passes half a reference period (`doc/failures/frame-sign-alias.md`).
DIVCLK is counted in its own clock domain by a 12-bit Gray counter, which two flops synchronise into clk_ref,
so every sample is the count at the clk_ref edge or one less. After an automatic calibration, loss of lock is
also flagged when the count over a 1024-cycle window, armed at the gear limit with the rail rule, differs from
1024 by 2 or more. A manual start loads the presets and skips both the calibration and the count rule, because
manual mode may run with the divider stopped. An accepted ratio write while the sequence runs drops INJ_EN and
lock, and the sequence starts again on the next cycle, from the coarse search unless manual is set.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk_ref | in | 1 | 250 MHz reference, clocks every register except the DIVCLK counter |
| rst_n | in | 1 | asynchronous reset, active low |
| div_clk | in | 1 | DIVCLK from the divider, asynchronous to clk_ref |
| early | in | 1 | detector decision, high when DIVCLK is early (ring fast), sampled on clk_ref |
| sel | in | 1 | register access in this cycle |
| write | in | 1 | high for a write, low for a read |
| addr | in | 4 | register address |
| wdata | in | 16 | write data |
| rdata | out | 16 | read data, registered on the clk_ref edge of the read |
| coarse | out | 6 | coarse bank code |
| fine | out | 10 | fine bank code |
| ratio | out | 5 | divide ratio N, taken from the ratio register at each start |
| inj_en | out | 1 | injection enable |
| div_sync | out | 1 | divider restart, one cycle |
| lock | out | 1 | lock |
| lol | out | 1 | loss of lock, cleared by the next start |
| cal_fail | out | 1 | calibration failed, cleared by the next start or by clearing enable |

The parameters COARSE_RESET (32), FINE_RESET (512) and RATIO_RESET (16) set the reset values of the coarse
and fine outputs, of their presets and of the ratio.

### Registers

A write takes effect on the clk_ref edge at which sel and write are high. Addresses 8 to 15 and unlisted bits
read 0, and writes to them and to read-only registers are ignored.

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 | RW | 0 | enable, clearing it drops INJ_EN, lock, lol and cal_fail on the next edge |
| 0x0 | CONTROL | 1 | W, reads 0 | 0 | start, begins calibration (manual 0) or the manual sequence (manual 1) on the next edge if enable is set |
| 0x0 | CONTROL | 2 | RW | 0 | manual, start from the presets without calibration |
| 0x0 | CONTROL | 3 | RW | 0 | freeze, holds the tracking loop's code and gear |
| 0x0 | CONTROL | 6:4 | RW | 5 | gear limit, a value above 5 is stored as 5 |
| 0x1 | RATIO | 4:0 | RW | 16 | divide ratio, 12 to 18. A write outside that range or with bits 15:5 set is refused and sets the ratio error, an accepted one clears it |
| 0x2 | COARSE_PRESET | 5:0 | RW | 32 | coarse code of a manual start |
| 0x3 | FINE_PRESET | 9:0 | RW | 512 | fine code of a manual start |
| 0x4 | STATUS | 0 | R | 0 | lock |
| 0x4 | STATUS | 1 | R | 0 | lol |
| 0x4 | STATUS | 2 | R | 0 | cal_fail |
| 0x4 | STATUS | 3 | R | 0 | inj_en |
| 0x4 | STATUS | 4 | R | 0 | ratio error, the last ratio write was refused |
| 0x4 | STATUS | 7:5 | R | 0 | calibration state: 0 idle or manual sequence, 1 coarse search, 2 frames, 3 calibrated (injection sequence or tracking), 4 failed |
| 0x4 | STATUS | 10:8 | R | 0 | gear |
| 0x5 | FINE | 9:0 | R | 512 | fine code applied |
| 0x6 | COARSE | 5:0 | R | 32 | coarse code applied |
| 0x7 | COARSE_COUNT | 11:0 | R | 0 | DIVCLK rising edges in the last 64-cycle window of the coarse search |

## Documents

- `doc/benches.md` describes how each bench, the loop model and the logic bench work, with their run times.
- `doc/design_review.rst` holds the design review's findings, their fixes and the runs that cover them.
- `doc/failures/` holds the design failures met while building the first loop, with cause and fix.
- `signoff/pending` lists what is not met or not built, with its reason, and CI prints it.
- `doc/lock_transient.png` is the lock transient of the loop bench's settling run at tt in the run named
  under Results, drawn by `benches/plot_lock.py` (`make loop`, then `make plots`, redraws it from a new run).
