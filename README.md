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

The figures below come from one run of `.ci/run` on a clean clone (commit b2cfbb0, with an empty HOME), on the
schematic with the PDK's predictive models. None comes from an extracted layout. The run took 3,145 s for the
spec check, beside a whole-loop deck running on one more core, and ended SIGNOFF FAIL on two counts: the loop
bench stopped on its sign check at ff, and the divider bench found no ring crossing inside its first pulse at
any corner, because from its uic start the core's period now moves over the first 6 ns as the coarse cells'
X nodes rise, and a 2 ns free run misplaced the reference edges. The divider bench's free run is now 8 ns long,
a band whose fine code ends at a rail is left for its neighbour (3.0 GHz at ss had landed at coarse 16), and the lock, residual and spur rows at ff are on the pending
list. A second clean-clone run of commit 6e30802, with those changes, gave the same figures
for the ring, model, skew and loop benches, found no divider start counted from a wrong crossing at any corner
(1,172, 1,221 and 1,496 s of CPU for the divider bench at tt, ss and ff), and ended SIGNOFF OPEN after
3,052 s for the spec check, about 53 minutes in all.

| Figure | tt | ss | ff | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Highest frequency, all banks off (GHz) | 10.23 | 7.02 | 14.88 | at least 4.5 | ring bench | transistors |
| Lowest frequency, all banks on (GHz) | 1.81 | 1.16 | 2.84 | at most 3.0 | ring bench | transistors |
| Largest fine step at 4.0 GHz (MHz) | 0.45 | 0.78 | 0.32 | at most 1.0 | ring bench | transistors |
| Fine span over the adjacent coarse step (steps) | 3.41 | 3.62 | 3.32 | at least 1.5 | ring bench | transistors |
| Codes for 4.0 GHz, coarse and fine | 23, 382 | 10, 546 | 42, 650 | | ring bench | transistors |
| Core's zero-drift fine code at the same coarse code | 381 | 546 | 650 | within 4 LSB of the ring bench (RV5) | loop bench core probe | transistors |
| Coarse step at 4.0 GHz (MHz) | 102.9 | 157.5 | 73.3 | | ring bench | transistors |
| Ring supply sensitivity (%/mV) | 0.145 | 0.149 | 0.131 | | ring bench | transistors |
| Ring power at 4.0 GHz (mW) | 1.05 | 0.68 | 1.65 | | ring bench | transistors |
| Frequency lag after the bit-9 carry, first and second half of a 4 ns hold (LSB) | 12.4, 7.21 | 17.6, 6.25 | 6.85, 7.51 | | ring bench | transistors |
| Skew between the detector's two clocks (ps) | 7.6e-7 | 1.1e-6 | 1.2e-5 | at most 0.3 (project row) | skew bench | transistors |
| Divider starts counted from a wrong crossing | 0 of 3 | 0 of 3 | 0 of 3 | at most 0 (project row) | divider bench, second run | transistors |

The coarse bank's pull-ups were strengthened in this revision (`doc/failures/bank-x-settling.md`): an off
coarse cell's X node now settles with a time constant of about 1 ns instead of tens of ns, so the ring bench's
short runs, which start near the running state and read from 3 ns on, give the same fine code for 4.0 GHz as
the whole core at ss and ff and 1 LSB from it at tt (it was 14 LSB at ss). The fine bank keeps its weak bias,
with which its low bits were trimmed, so its lag after a carry (`doc/failures/bank-lag.md`) is unchanged. The
detector's two clocks are loaded alike by construction (a dummy detector), so the skew bench reads rounding
error.

| Model figure | tt | ss | ff | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Injection beta, pulses 16 ring periods apart | 0.515 | 0.433 | 0.458 | | model bench | transistors |
| Injection null, ring crossing after REF (ps) | 41.02 | 52.65 | 31.98 | | model bench | transistors |
| Lock range, weaker side (ps) | 6.85 | 6.36 | 5.82 | | model bench | transistors |
| Detector offset against the null (ps), and the bracket it lies in | 1.72, 1.07 | 2.59, 0.97 | 0.14, 2.13 | | model bench | transistors (whole core) |
| Tracking bandwidth (MHz) | 1.09 | 1.21 | 0.86 | at most 2 | model bench | model |
| Random jitter (ps rms, estimate from .noise and the impulse sensitivity function) | 0.44 | 0.73 | 0.32 | at most 4 | model bench | model |
| Cold start (µs) | nan, 4 starts left unlocked | nan, 4 left unlocked | nan, 7 left unlocked | at most 8 | model bench | model |
| Supply ripple, 5 mV pp at 20 MHz (ps pp, estimate, tracking frozen) | 29.8 | 33.9 | 35.6 | | model bench | model |
| Failed cases of the logic bench | 4 of 17 | | | at most 0 | logic bench | RTL and model |

The stronger coarse pull-ups cost injection strength: the lock range fell from 8.04, 8.60 and 6.05 ps to the
figures above, most at ss, where beta fell from 0.54 to 0.43 (`doc/failures/bank-x-settling.md`, with a trial
at half the coarse bias). The supply-jitter row, whose bench is not built yet, is where that counts. On the new
parameter files the logic bench still fails four cases, now dr5_starts (-4 LSB, -60 ps), cold_start_ss at
N = 12, cold_start_ff at N = 14 and count_slip, where lol is not raised after a 0.6-period kick
(`doc/failures/cold-start-stranded-code.md`).

The loop bench ran in the same CI run. Its settling run keeps the reference path, the replicas, the detector,
the pulse generator's load and the divider's output stage on transistors, with the logic in d_cosim, a phase
model of the ring that takes the transistor curve's correction, and the logic image's counter as the divider.
The correction curve, the core probe and the run from lock are on transistors.

| Loop figure | tt | ss | ff | Limit | Run | Source |
|---|---|---|---|---|---|---|
| Core's zero-drift fine code, preset | 381, 385 | 546, 550 | 650, 654 | | core probe | transistors |
| Divider delay on a free crossing, and the injected crossing's gain at its input (ps) | 54.24, 2.66 | 73.67, 3.24 | 41.83, 1.93 | | core probe, curve's run through the null | transistors |
| Null (ps after REF), beta, lock range (ps), pulses 16 periods apart | 41.02, 0.515, 6.85 | 52.65, 0.433, 6.36 | 31.98, 0.458, 5.82 | | correction curve | transistors |
| Phase within 5 ps of its final value, after the first injection (ns) | 16 | 20 | 20 | at most 400 | settling run | phase model and transistor detector path |
| Settled fine code, and the code that the offset asks for | 385, 385.20 | 548, 548.57 | 657, 658.25 | within 2 LSB | settling run and curve | same |
| Settled cycles' largest distance from the transistor curve (ps) | 0.012 | 0.014 | 0.010 | at most 0.5 | settling run | same |
| Detector offset in the settling run, phase after the pulse less the null (ps) | 1.48 | 1.95 | 2.29 | | settling run and curve | same |
| Reference cycles with 16 ring edges, run from lock | all | all | all | | run from lock | transistors |
| Drift a cycle after the +10 and -10 LSB steps (ps), sign check | 4.87 late, 2.21 early, passed | 6.32 late, 5.06 early, passed | 3.99 late, 0.65 early, failed | | run from lock | transistors |
| Drift a cycle, cycles 2 to 5 (ps) | 1.22 | 0.64 | 1.71, bench stopped | at most 4 | run from lock | transistors |
| Reference spur, cycles 2 to 5 (dBc) | -45.8 | -48.6 | -43.4, bench stopped | at most -35 | run from lock | transistors |
| Supply power of the analog blocks, cycles 2 to 5 (mW) | 1.56 | 1.13 | 2.28 | at most 6.5 (tt) | run from lock | transistors |
| Detector offset, phase after the pulse less the null (ps) | 1.63 | 1.43 | 2.42 | | run from lock | transistors |
| Detector offset from the run's drift, D (1 - beta) / beta (ps) | 1.15 | 0.84 | 2.02 | | run from lock | transistors |

At tt and ss the run from lock meets the lock, residual, spur and power rows. With the coarse cells settled,
the ss run no longer creeps: after the -10 LSB step its drift is 5.06 ps early a cycle, against 0.62 ps late
before. At tt its two readings of the detector offset lie within 0.1 and 0.6 ps of the model bench's. At ss
they lie 1.16 and 1.75 ps below it; the run from lock holds the settled integer code, and one LSB there moves
the offset by 0.76 ps, so the comparison cannot resolve less than about 0.4 ps. At ff the settling run
balances its detector 2.29 ps after the null, while the whole core's detector balances at 0.14 ps (bracket
-0.93 to 1.20 ps), so the run from lock starts 2.4 ps late of the core's balance, the -10 LSB step moves the
drift by only 2.3 ps at ff's 14.6 fs LSB, the detector still calls late, and the bench stops on its sign check
(`doc/failures/loop-handoff.md`). Before the coarse pull-ups were strengthened the whole core balanced at
1.39 ps at ff and the sign check passed, while ss failed it. The loop bench took 38, 38 and 31 minutes of wall
time at tt, ss and ff in that run, beside the other benches and the whole-loop deck.

What is not met or not built yet is listed, with its reason, in `signoff/pending`, which CI prints.

## Running it

The project needs ngspice 45 (with the OSDI BSIM-CMG model of the PDK), Icarus Verilog 13, Yosys 0.69 (with its
built-in `read_slang`), Python 3 with NumPy and Matplotlib, GNU make, the ASAP7 PDK under `PDK_ROOT`, and the sign-off tool `signoff`. `signoff` is the
project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every
failure is on the pending list.

On a fresh machine, from the repository root:

| What | Command |
|---|---|
| Main job: the closed loop at the typical corner, printing its figures | `make loop` |
| Tests (measurements, RTL reset, sequence and calibration tests, Yosys lint, d_cosim smoke run) | `make test` |

`.ci/run` installs the Python packages, builds the RTL image, runs `make test`, runs `signoff run` on every
configuration in `signoff/` and prints `signoff/pending`. Other targets: `make ring`, `make inject`,
`make divider`, `make detector`, `make clkbuf` (one bench at `CORNER`, default tt), `make slice` (run time of a
1 ns slice of the whole transistor loop), `make loop-whole` (the whole transistor loop for 700 ns), `make dr1` (the start phases of design review finding DR1) and
`make plots`.

## The loop run

A 1 ns slice of the whole transistor loop deck (about 540 BSIM-CMG devices with ilcm_ctrl in d_cosim) took
36 s of CPU (`make slice`, tt), of which about 24 s is the operating point, and its transient costs about 11 s of CPU per
simulated ns. 180 reference cycles would take over two hours a corner, so the loop bench uses the two-run form:

- The code search bisects the coarse code as the sequencer does and reads the fine code off the line of the
  period through two ring-bench runs. The correction curve of the transistor ring (`benches/correction.py`,
  pulses 16 ring periods apart) is then measured at those codes, where the curve deck's own ring runs 16
  periods a reference cycle, in a second process. Meanwhile the whole transistor core runs free for 14 ns at
  the same codes (the core probe), which gives the period and the core's zero-drift code, so the bench uses
  two cores for that time.
- The settling run keeps refbuf, the pulse and flop replicas and the detector on transistors, with ilcm_ctrl
  in d_cosim. The ring and the divider are models. The ring is a phase in the deck: between injections it
  runs at the period line (the core probe's period, and the ring bench's slope at the codes for 4.0 GHz and
  64 LSB either side), and at each reference edge it takes the transistor curve's correction, looked up at
  the phase of its first crossing after the null less half a period, as the loop model does. Beta, the null
  and the lock range are then the curve's own at every corner, and the bench stops when a settled cycle's
  phase after injection is more than 0.5 ps from what the curve gives at its phase before. The divider model
  is the counter in the logic's image, whose output drives the divider's own output stage (`divider_out`),
  so the detector sees the core's DIVCLK and DIVCLKB edges. Its delay is the core probe's, from a free
  crossing to the crossing of DIVCLK and DIVCLKB that the detector compares (REF runs from 4.5 ns in the
  probe with INJ_EN low, so the transistor divider counts the free ring in its real loads), less what an
  injected crossing gains at the divider's input stage. The switch pulls N2 and N3 together, so the
  divider fires 2.9 ps sooner after an injected crossing at the null than the free line after the pulse
  implies (tt), which the curve's run through the null reads at the divider's input stage. The delay that
  the bridges out of the logic, the 1 kohm resistor and the output stage add is taken back with a short probe
  of the settling deck. It starts from codes 4 LSB off with a 60 ps phase error against the null and
  runs at a 2 ps step until 8 reference cycles after the logic's lock flag rises, or 180 cycles without it.
  Lock time is read from its waveforms (every later reference cycle has 16 ring cycles and a phase error
  within 5 ps of the mean of the final 32), and the lock flag must be asserted by the end.
- Before the run from lock, the settled code is checked against the code that the detector offset asks for.
  The offset is the settling run's phase after the pulse, over its final 32 cycles, less the transistor
  curve's null. With the curve's beta it gives a drift D = t_os beta / (1 - beta) a cycle, and the expected
  code is the core's zero-drift code plus D / (16 LSB), with the LSB from the ring bench's slope. The bench
  stops when the settled code is more than 2 LSB from it.
- Twelve reference cycles on transistors alone, started in lock at the settled code, give the count, the
  residual drift, the reference spur (over four cycles) and the supply power. After six cycles the fine code is
  raised by 10 LSB and three cycles later lowered by 10 LSB from the settled code, and the detector must call late
  after the first step and early after the second. The reference is placed so that its first REF crossing
  meets the free-running core at the settling run's locked phase, from the core probe's crossings moved to the
  settled code along the period slope. Over cycles 2 to 5 the same run gives the detector offset twice: as
  the phase after the pulse less the curve's null (`offset_ps`), and from its own drift as D (1 - beta) / beta
  (`offset_from_drift_ps`). Both are printed with their difference, which is not judged.

Phases are those of the N2/N3 crossing that the divider counts, against REF's 50% crossing at the core.
The decks of the whole core use KLU, and a run whose KLU operating point fails is repeated with the sparse
solver. Where that fails too (the core probe at ff on the unit-cell ring), the run starts from the deck's
.ic with uic. The whole-loop deck of `make loop-whole` always starts with uic, since its operating point
failed at ss with both solvers. The settling deck keeps the sparse solver (`doc/failures/loop-decks-ff.md`).
The settling deck has no ring nodes to converge, and at ss it settled on the same code at 1 ps and 2 ps,
with its phase after injection 0.34 ps apart, while the 2 ps run took 768 s of CPU against 1,296 s (settling
decks outside signoff, on the ss netlist of the earlier CI run and the model bench's ss curve). It runs at
2 ps, and every deck of the whole core at 1 ps.

`make loop-whole CORNER=ss` runs the whole transistor loop deck for 700 ns at one corner from the presets
that the loop bench uses, and prints lock time, settled fine code, residual (final 32 cycles), spur and power
(last four cycles) with the bench's own measurement code. It takes about 95 minutes of CPU, beyond the loop
bench's time-out, so signoff only writes the deck and ngspice runs it outside signoff. Its one run at ss, on
the pulse replica before the re-centring, stopped at 252 ns with a time step too small on the gate of the
INJ_EN code buffer. Read up to there, its fine code went from the preset 500 down to 490 and back to 498,
still moving, the lock flag had not risen, and the ring drifted 4.9 to 5.0 ps a cycle. The two-run bench on
the same netlist settled at 494 with the lock flag after 24 ns and 3.17 ps of drift a cycle. The ring's
period still creeps tens of nanoseconds after a start (`doc/failures/loop-handoff.md`), which the two-run
form does not carry, so this comparison stays open.

With the correction curve beside the code search and the core probe, the settling run at 2 ps and the ring
and divider fits gone, the whole bench took 30 minutes of wall time at tt and at ff, run beside two other
loop benches (`signoff sim signoff/alginjectclock.toml loop` at commit 0268f69, whose decks differ from this
revision's only in the settling deck's load on PULSE). Its time-out stays at 110 minutes. With every loop deck
at a 2 ps step the run from lock failed its sign check (`doc/failures/loop-runtime.md`), so the decks of the
whole core stay at 1 ps.


## CPU time per bench

Measured on this machine, in CPU seconds of ngspice (one thread a run).

| Bench | CPU | Run that measured it |
|---|---|---|
| ring (short loaded-ring runs and the bank-lag run, unit-cell bank) | 1,024 at tt, 1,314 at ss, 1,131 at ff | `signoff sim signoff/alginjectclock.toml ring` at each corner, before the merge |
| inject (coarse search, 12 ns free run, 8 even phases and 25 grid phases of one pulse each) | 1,234 at tt, 1,181 at ss, 1,067 at ff | injection bench at tt, ss and ff on the 5 ps grid |
| divider (8 short ring runs for the codes, then a 2 ns free run and three reference cycles of the core at each of N = 12, 16 and 18) | 1,129 at tt, 1,096 at ss (unit-cell ring) | CI run of commit 3413a3a |
| divider, 8 ns free runs and a band moved off a fine rail | 1,172 at tt, 1,221 at ss, 1,496 at ff | second CI run named under Results |
| detector (31 transients, dummy detector on the clocks) | 225 to 252 a corner | `signoff sim signoff/alginjectclock.toml detector` at each corner |
| clkbuf | about 2 a corner | clock buffer bench runs at tt, ss and ff |
| model (short ring runs, correction curve at 16-period spacing, whole-core offset deck, kick runs, lag run, held-bias .noise) | 2,266 at tt, 2,245 at ss, 2,301 at ff | CI run named under Results |
| logic (cocotb with Icarus, 17 cases, and the Icarus reset test) | 214 | `signoff sim ... logic` on the measured parameter files |
| loop, settling run (180 reference cycles, 2 ps step, soft ring model) | 800 to 830 | settling runs of the loop bench at tt |
| loop, settling run (180 reference cycles, 1 ps step, sharp ring model) | 3,037 | `make loop` at tt |
| loop, whole transistor deck | 36 for 1 ns, about 11 a further ns | `make slice` at tt |
| loop, whole transistor core free for 20 ns | 399 (wall time) | `make loop` at tt |
| loop, settling run (180 reference cycles, 1 ps step, divider path corrected) | 2,430 | `make loop` at tt, alongside one other run |
| loop, run from lock (20 ns free, then 12 reference cycles) | 1,189 | `make loop` at tt |
| loop, run from lock, with six other runs on the 8 cores | 2,055 at tt, 2,018 at ss | `.ci/run` of the commit that brought the change |
| loop, whole bench | 80 minutes of wall time | `make loop` at tt, alongside one other run for its first 53 minutes |
| loop, code search | 101 at tt, 91 at ff | loop bench at tt (commit bc30329) and at ff (`LOOP_SETTLE_ONLY`, commit 0d59e53) |
| loop, core probe (14 ns, KLU) | 225.6 at tt, 295.5 at ff (KLU operating point failed, run again without it) | same runs |
| loop, ring and divider fits | 105.1 at tt, 93.3 at ff | same runs |
| loop, transistor correction curve at 16-period spacing | 340.8 at tt, 367.6 at ff | same runs |
| loop, settling probes | 172.6 at tt, 164.6 at ff | same runs |
| loop, settling run to the lock flag and after | 1,696.9 at tt (166 cycles, 32 after the flag), 1,486.3 at ff (146 cycles, 8 after the flag) | same runs, four to five other simulations on the machine |
| loop, run from lock (14 ns free, then 12 reference cycles, KLU) | 988 at tt | loop bench at tt (commit bc30329) |
| loop, whole bench | 61.7 minutes of wall time at tt | same run |
| loop, whole bench, unit-cell ring and arming divider | 76 minutes of wall time at tt (settling run 1,478, run from lock 1,062, correction curve 709), 58 at ss (stopped at the settled-code check) | CI run named under Results, beside the other benches |
| loop, whole bench, phase-model settling run at 2 ps (code search, core probe, correction curve beside them, settling probe, settling run, run from lock) | 127, 163, 320, 33, 631, 673 at tt; 125, 189, 307, 31, 628, 668 at ff; 30 minutes of wall time at each | loop bench at commit 0268f69, three corners at a time |
| loop, the same parts at ss | 151, 141, 295, 25, 562, 595; 28 minutes of wall time | CI run of commit 3413a3a |
| ring, runs read from 3 ns on (strengthened coarse pull-ups) | 1,307, 1,382 and 1,334 s of wall time at tt, ss and ff | CI run named under Results, beside the other benches |
| model, core probe of 8 ns before the balance deck | 1,575, 1,540 and 1,700 s of wall time for the whole bench at tt, ss and ff | same run |
| loop, whole bench (code search, core probe, correction curve, settling run, run from lock) | 228, 165, 345, 570, 625 at tt; 260, 156, 337, 569, 614 at ss; 226, 189, 403, 549, 597 at ff; 38, 38 and 31 minutes of wall time | same run |

The earlier rows were measured where a nanosecond of the whole core cost about 11 s of CPU. Where the last six
were measured it cost about 19 s (399 s for 20 ns), so the two sets do not compare directly. There the whole loop bench at tt (code search, core probe, model fit,
settling run, second core probe and run from lock) needed about 95 minutes and stopped at its 90-minute limit;
without the second probe and with the shorter code search it took 80.
In CI the spec check (ring and loop benches at three corners, side by side) took about 1,660 s of wall time
before the settling run moved to the 1 ps step.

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
  follows: DIV_SYNC 16 cycles later, the hold, gear 0 and the gear ramp, the lock window and loss of lock.

The frame's sign is taken from the count of divided edges and not from the detector. Both agree to within the
skew between clk_ref and the detector clock, but the detector aliases once the drift over a frame passes half
a reference period, and at a rail with an unreachable target it then moved the code off the rail
(`doc/failures/frame-sign-alias.md`).

DIVCLK is counted in its own clock domain by a 12-bit Gray counter, which two flops synchronise into clk_ref,
so every sample is the count at the clk_ref edge or one less. After an automatic calibration, loss of lock is
also flagged when the count over a 1024-cycle window, armed at gear 5 with the other rules, differs from 1024
by 2 or more. A manual start loads the presets and skips both the calibration and the count rule, because
manual mode may run with the divider stopped. An accepted ratio write while the sequence runs drops INJ_EN and
lock, and the sequence starts again on the next cycle, from the coarse search unless manual is set.

In `make test-rtl-calibration` (behavioural ring with 6.25 ps a coarse step and 0.025 ps a fine LSB, every
ratio) a calibration from start to INJ_EN takes 906 to 1,404 cycles in the 39 runs that lock, and their frames
end within 8 LSB of the target. The two runs with an unreachable target set cal_fail after 1,516 cycles. These
figures come from that behavioural model, not from transistors.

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
| 0x1 | RATIO | 4:0 | RW | 16 | divide ratio, 12 to 18; a write outside that range or with bits 15:5 set is refused and sets the ratio error, an accepted one clears it |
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

- `doc/design_review.rst`: the design review's findings, their fixes and the runs that cover them.
- `doc/failures/`: the design failures met while building the first loop, with cause and fix.
- `doc/lock_transient.png`: phase error and fine code of the loop bench's settling run at tt (`make loop`,
  then `make plots`). The phase is pulled in within 24 ns, the code rises to 460 and dips to 452 under the
  first gears and settles at 455 and 456 by about 220 ns, and the lock flag rises at 538 ns.

## Loop model and logic bench

`model/` is a reference-rate model of the loop in Python (NumPy only). Its state is the ring's phase error
before injection, the fine accumulator and the detector's decision pipeline. Each reference cycle the ring
drifts by N times its free period minus the reference period, plus the supply term and ring noise, the pulse
removes the correction read from the measured curve at that phase, and the detector's sign (phase against null
plus detector offset, with its noise) goes through the logic's own two-register pipeline. The logic is a
register-for-register port of `rtl/ilcm_ctrl.sv`: tracking, gear schedule, lock rules, registers, and the
calibration with its divided-edge count as the logic samples it. The logic bench checks the port against the RTL
cycle by cycle, in manual mode and through calibration and lock at every corner. Codes map to periods through
the coarse table and the measured fine bit weights, and the bank reaches a new code through a first-order lag.
For cold start, the same equations run on a plant that keeps the ring's edges and the divider's count as times,
so the coarse windows, the divider restart's one-ring-period uncertainty and the detector's aliasing come out of
the edge times.

The model reads one parameter file per corner (`tests/cases/model_params_<corner>.json`), which the model bench
writes (`make model-params CORNER=...`) and which is committed with the generating command in its
`generated_by` field. `tests/cases/model_params_typed_<corner>.json` are typed-in test inputs for the model's
own tests, written by `tests/cases/typed_params.py`, and are never read by a bench.

`python3 -m model PARAMS [--plot FILE.png]` prints the model's figures:

| Figure | How it is found |
|---|---|
| tracking_bw_mhz | Lock at N = 16 and gear 5 with the corner's noise. A sinusoidal drift of one fine LSB a cycle is swept from 50 kHz to 20 MHz, and the bandwidth is the frequency at which the loop's own correction (N times the period change the fine code makes) falls to -3 dB against it. A bang-bang loop's bandwidth depends on the disturbance, so it holds for one LSB. |
| cold_start_us | Control write to the lock flag, worst of N = 12 to 18 and four start phases each, with noise. A start that does not lock within 20 µs makes it nan. |
| rj_ps | An estimate from linearised transfers over 10 kHz to 125 MHz: the ring's L(f) high-passed by the injection (the discrete form of a corner at about beta f_ref / 2 pi, for the phase just before the pulse) and by the tracking loop, the reference noise low-passed by the injection, and the detector noise low-passed by the tracking loop. `--plot` draws these by source. |
| supply_jitter_pp_ps | Peak-to-peak phase error for 5 mV pp of supply ripple at 20 MHz, tracking frozen in lock at N = 16, without noise. It is a model estimate beside the supply bench's transistor row. |

`model.figures.step_response_ps` gives the phase error a cycle after a 20 ps reference phase step from lock,
for comparison with the transistor loop. The model's figures on the measured parameters are in the model
bench's table below.

The logic bench (`signoff sim signoff/alginjectclock.toml logic`, or `make logic`) runs cocotb with Icarus on
`rtl/ilcm_ctrl.sv`. cocotb drives clk_ref at 250 MHz and makes div_clk and early from the model's plant every
cycle, at the edge times the plant gives. The plant's divider keeps DIVCLK low through the reload edge, as the
transistor divider's arming latch does. The bench prints each case and `failures = N`. On the parameter files of `make model-params` at
tt, ss and ff on the merged blocks, 3 of its 17 cases failed (`signoff sim signoff/alginjectclock.toml
logic`, run after the CI run named under Results):

| Case | Result |
|---|---|
| tracking_port (manual start at tt, N = 16, port against RTL every cycle, register reads) | pass: lock at cycle 146, no mismatch |
| calibration_port (automatic start at tt N = 16, ss N = 13, ff N = 18, port against RTL every cycle) | pass: no mismatch, lock at every corner |
| dr5_starts (manual starts at ±4 LSB and ±60 ps, lock within 150 cycles of INJ_EN, no lol for 300 cycles) | pass |
| cold_start_tt, cold_start_ss, cold_start_ff (N = 12 to 18, lock within 8 µs) | fail at tt (N = 17, lol at cycle 1085, slowest lock 5.13 µs) and ff (N = 12 and 15, slowest lock 5.76 µs), pass at ss (slowest 4.72 µs) |
| cal_fail_unreachable (ring at most 2.9 GHz, N = 12) | pass: cal_fail at cycle 1522, no lock |
| dr6_ring_below_target (ss ring at most 4.4 GHz, N = 18) | pass: cal_fail at cycle 1522, no lock |
| dr6_ss_n18, dr6_ff_n12 | pass at ss (4.48 µs), fail at ff |
| ratio_write_in_lock (manual, 16 to 13), dr7_ratio_17 (automatic, 16 to 17) | pass |
| refused_writes | pass |
| count_slip | pass: lol at cycle 272 |
| dr3_frames (±150 MHz, 16 restart phases, N = 12, 16, 18, tt weights) | pass: the 208 starts inside the fine reach end within 2.44 ps of drift a cycle (lock range 8.04 ps), the 32 outside it set cal_fail |
| dr4_coarse (every ratio, corner and 4 window phases) | pass |
| rtl_reset (`make test-rtl-reset`) | pass |

The three misses are calibrated cold starts that end their frames 0.6 to 2.2 ps early of the null and
then raise lol on the weak early side of the correction curve (N = 17 at tt, N = 12 and 15 at ff). In the CI
run itself, whose ff file still came from the earlier blocks, the count was also 3, with every ff ratio
unlocked (`doc/failures/cold-start-stranded-code.md`).

## Model bench

The model bench (`benches/model.py`) measures the loop model's parameters on transistors at one corner, writes
them to `model_params.json` in its run folder and then prints the figures of `python3 -m model` on that file.
Every circuit is the one in this revision, with the cells from signoff's netlist and the corner from its header.

| Target | Does |
|---|---|
| `make model CORNER=tt` | the bench at one corner (`signoff sim signoff/alginjectclock.toml model --corner tt`) |
| `make model-params CORNER=tt` | the same, then copies the parameter file to `tests/cases/model_params_tt.json` for the logic bench, with `generated_by` naming the command, and returns the bench's status |

The parameters come from these runs, all with trap at a 1 ps step unless stated:

| Parameter | Run |
|---|---|
| coarse_codes, coarse_periods_s | The ring with its real neighbours (the injection switch with PULSE held low by the pulse generator, clkbuf with the 100 fF spine, the divider's input comparator, code buffers) at fine code 512 and coarse codes 0, 16, 32, 48 and 63, each over three to four cycles after 0.5 ns. The two codes on either side of 4.0 GHz are run over five cycles and added. |
| fine_weights | The same ring at the one of those two codes nearer 4.0 GHz, with each bit of fine code 512 flipped in turn. |
| supply_sensitivity_per_v | The same ring and neighbours with their supply 10 mV up. |
| correction, beta, null_s, lock_range_s | The injection bench's deck at that coarse code and at the fine code that the bit weights give for 4.0 GHz, with one pulse every 16 ring periods as in the loop (`benches/correction.py`). A free run of the same deck places the pulses. The first run sends five pulses from 35 ps late of the expected null, drifting 0.6 ps late between pulses. The second sends nine pulses aimed from 60 ps early to 5 ps late of the null that the first run gives, three of them over the early side's peak about 22 ps early. Up to two more runs of up to three pulses aim at the middles of any gaps wider than 5 ps within 10 ps of the null. Each phase is the line through the ring's crossings in the gap before or after its pulse, taken to the pulse. beta and the null come from the injection bench's own fit, and the lock range is the weaker side's largest correction. |
| ring_noise | An estimate. 21 charge kicks of 1 fC, one every 23/22 of a period and the three nodes in turn, in one transient of the loaded ring, against the same deck without the charge, give the time shift per coulomb at 21 phases. .noise with the sparse solver, at 16 bias points of one cycle of that transient with N1, N2 and N3 held, gives each node's noise current. The stages are alike, so both sets are pooled in each node's own phase. The white part adds through the square of the sensitivity and the 1/f part through its cycle mean, which gives L(f) from 10 kHz to 1 GHz. |
| detector | The offset is the phase after injection at which the detector balances, against the null. It is measured on the whole transistor core (`spice/ilcm_core.sp`) with the codes of the correction curve held through the code buffers, injection on and SYNC released just before the first reference edge, so the real divider counts the injected crossing and the real detector compares DIVCLK against DCLK from refbuf and the replicas. A probe of the same deck gives the free core's period, and the reference edges are then planned from the correction curve so that the phase after injection takes eight values from 6 ps early to 8 ps late of the null, one a cycle. The balance lies midway between the latest phase that gave EARLY and the earliest that did not. The noise is an estimate: the noise current into the held integrating nodes at mid-integration, gathered over the integration window (CLK to the nodes' mid-swing) and referred to the input through the pair's transconductance and to time through DIVCLK's slew. |
| reference_noise_rms_s | An estimate. For each node of refbuf and the pulse generator, the white noise current of its driver, held at the bias of its switching instant in the correction run, is gathered over the node's transition and divided by the drive current. The nodes that move both pulse edges count whole, the others half, into the pulse centre. |
| bank_lag_s | The loaded ring with the whole divider at ratio 16, with the fine code stepped from 511 to 512 through code buffers at 1 ns. The ring's cycle periods after the step are fitted with one exponential. |
| divider_delay_s | The same run: DIVCLK rising after the N2/N3 crossing that the divider counted, from SYNC released at 0.3 ns. |

The core deck starts from uic with the ring nodes near the top of their swing, because the whole core has no operating point at ff and none at tt from that start, and the mid-swing start whose operating point converges leaves the period drifting for tens of nanoseconds. Its first 1.5 ns are left out. The first injected cycle gives no decision, because the divider's arming latch keeps DIVCLK low on the edge that SYNC lets through.

The figures below come from `signoff sim signoff/alginjectclock.toml model --corner ...`, one corner at a time,
with the schematic on the PDK's predictive models. Parameters are measured on transistors, and the last rows are the
model's on those parameters. Rows marked estimate rest on the small-signal noise of held bias points.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Coarse code nearest 4.0 GHz, free period at fine code 512 (ps) | 23, 251.68 | 10, 248.93 | 43, 250.04 | transistors |
| Fine code of the correction curve (4.0 GHz from the bit weights) | 444 | 540 | 511 | transistors |
| Fine bit 0 and bit 9 at that code (fs) | 24.0, 12288 | 38.8, 19370 | 14.3, 7614 | transistors |
| Ring supply sensitivity (%/mV) | 0.144 | 0.148 | 0.130 | transistors |
| beta | 0.532 | 0.542 | 0.494 | transistors |
| Injection null, ring crossing after the REF crossing (ps) | 41.6 | 55.0 | 32.4 | transistors |
| Lock range, weaker side (ps) | 6.92 | 8.64 | 5.15 | transistors |
| Largest gap of the curve within 10 ps of the null (ps) | 4.13 | 3.37 | 4.05 | transistors |
| Detector offset against the null (ps) | 3.32 | 3.17 | 2.76 | transistors |
| Spacing of the two phases that bracket the balance (ps) | 2.67 | 1.81 | 2.53 | transistors |
| Free period of the whole core at those codes (ps) | 250.58 | 250.29 | 250.29 | transistors |
| Detector noise, estimate (fs rms) | 10.4 | 20.5 | 6.5 | transistors |
| Reference path noise, estimate (fs rms) | 176 | 299 | 113 | transistors |
| Ring L(f) at 1 MHz, estimate (dBc/Hz) | -92.0 | -88.7 | -94.7 | transistors |
| Bank lag after the 511 to 512 step (ps) | 196 | 365 | 108 | transistors |
| Divider delay (ps) | 54.7 | 73.5 | 42.5 | transistors |
| Tracking bandwidth (MHz, limit 2) | 1.09 | 1.00 | 1.09 | model |
| Random jitter, estimate (ps rms, limit 4) | 0.42 | 0.63 | 0.31 | model |
| Cold start, worst (µs, limit 8) | nan, 2 starts left unlocked, worst locked 5.65 | nan, 4 starts left unlocked, worst locked 4.82 | nan, 8 starts left unlocked, worst locked 6.25 | model |
| CPU of the bench, of it the core deck (s) | 1336, 654 | 1165, 568 | 1380, 677 |  |

The detector balances late of the null at every corner measured. The loop bench's run from lock at tt drifts
2.81 ps a cycle, which with beta 0.532 puts the phase after injection 2.47 ps late of the null, inside the
bracket of the tt balance (1.98 to 4.66 ps late). On these parameters the model holds lock at ff, where the
three-run offset had left it with none, and tracking bandwidth and random jitter meet their rows. Cold start
still leaves starts unlocked, so cold_start is nan.

The tt and ff columns were measured before the null run gained its targets at 32 and 22 ps early of the null, and the ss column after.
Their early sides are sampled at about 31 ps and 11 to 13 ps early of the null and miss the peak, which a trial
correction curve at tt put at -8.0 ps, 21.7 ps early of the null. Their lock ranges can therefore be about 1 ps
short. The bench takes
about 22 minutes of CPU a corner, of which the core deck takes 11.
