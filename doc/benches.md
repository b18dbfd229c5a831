# Benches

Every bench runs through `signoff sim signoff/alginjectclock.toml BENCH --corner CORNER` on the schematic
netlist of this revision and on signoff's corner header. The header sets supply, temperature and the spread
of the ideal resistors and capacitors (cscale and rscale, slow with slow), and no deck sets them again
(`doc/failures/deck-parameters.md`). The decks run in ngspice with trap integration and one thread a run.
Every figure is schematic-level, and none comes from an extracted layout.

Every deck that holds the ring, except the mismatch seeds' and the mismatch bench's nominal carry runs,
includes a merged view of it that `benches/merged_ring.py` writes into the run folder. The unit copies of fine
bits 5 to 9 on one ring node share every input and node, so the view runs each group as one instance of a
bank cell whose devices take m and whose capacitors are multiplied by the number of copies. `spice/ring.sp`
keeps its 93 copies. ngspice's m on a subcircuit line is not used, since it is not exact. The tests run four
unit cells and one merged instance on the same node and require the same waveform within 1 uV.

Phases are those of the N2/N3 crossing that the divider counts, taken against REF's 50% crossing at the core,
unless a section says otherwise. Logic in a deck runs in d_cosim with a 1 ps delay, and every bridge output
drives its transistor input through 1 kohm, which is also the real source impedance
(`doc/failures/bridge-stall.md`).

## Ring bench

The ring bench (`benches/ring.py`) runs the ring with its real neighbours: the injection switch with PULSE
held low by the pulse generator, clkbuf with the 100 fF spine, the divider's input stage and the code
buffers (`doc/failures/ring-bench-loads.md`). Each run is short. It starts near the running state
(`ringcodes.START`) and is read from 3 ns on, after an off bank cell's X node has settled
(`doc/failures/bank-x-settling.md`).

- The tuning range comes from every bank off and every bank on.
- The codes for 4.0 GHz are found by bisecting the coarse code with the fine code at mid-scale, as the
  sequencer does, and then the fine code at that coarse code.
- The fine step is taken around that fine code and at the carries into bits 5, 7, 8 and 9, where the widest
  steps sit. Bits 5 to 9 are copies of one unit cell.
- The fine span is the least of the preset band and the bands nearest 3.0 and 4.5 GHz, and is not taken at
  every band in between.
- The supply sensitivity comes from a second run with the supply 10 mV up.
- For the bank lag, the fine code steps from 511 to 512 and back 4 ns later, then holds 511 for three
  reference cycles. The mean frequency error against the static ring at each held code is given in LSB for
  each 4 ns hold (lag_toggle_lsb at 512, then lag_cycle1_lsb to lag_cycle3_lsb), negative while the ring is slow.

`python3 benches/ring.py --carries` gives the fine steps alone, for corners outside CI, and
`python3 benches/ring.py --core COARSE FINE` compares the whole core with the ring bench at one code.

## Ring mismatch bench

The ring mismatch bench (`benches/ring_mismatch.py`) runs the ring bench's loaded deck with every one of its
378 devices given its own delvtrand, drawn at 10 mV sigma from a generator seeded by the seed and the device's
hierarchical name. ngspice expands one subcircuit definition for all its instances, so the bench writes a copy
of every subcircuit that holds devices for each instance path. CI runs seeds 0 to 7, and `make mismatch` runs
32 seeds at tt, ss and ff and writes `doc/mismatch.rst`.

- The coarse code for 4.0 GHz is bisected on the nominal ring, and every seed runs at it.
- Each seed runs the codes on both sides of the five major fine carries (31/32 to 511/512). Both codes of a
  carry are read over the same six periods from the third rising crossing after the start, and the bench fails
  when the two codes reach that crossing more than 0.1 period apart. On the nominal ring at tt these steps lie
  within 0.011 MHz of steps read over 8 periods after 2.8 ns.
- fine_step_min_mhz is the least step f(c - 1) - f(c) over the carries and the seeds, with its seed and carry,
  and fine_step_max_mhz the largest.
- Two ngspice runs go at a time, with `.options klu`.

## Tuning bench

The tuning bench (`benches/tuning.py`, `make tuning`) sweeps the fine code in steps of 128 at the 4.0 GHz band
and at the bands nearest 3.0, 3.5 and 4.5 GHz on the ring bench's deck, and prints the supply sensitivity at
the 4.0 GHz codes. `benches/plot_tuning.py` draws `doc/tuning_curves.png` and writes `doc/tuning_curves.csv`.
`make tuning-crossings` gives the supply sensitivity alone at ss, -40 C, 0.665 V and at ff, 125 C, 0.665 V.
It is not run in CI.

## Supply bench

The supply bench (`benches/supply.py`) is the ring and injection bench that the supply row names. One
rippled node feeds the ring with its banks, bias and code buffers, refbuf, the pulse generator, the injection
switch, the divider's input stage and clkbuf with the 100 fF spine. The codes are frozen at the corner's codes
for 4.0 GHz, found on the same loaded ring deck as in the ring bench (coarse bisected at mid-scale, fine read
off the period line).

- A 4.5 ns free run places the first REF edge so that the N2/N3 crossing falls 5 ps late of the correction
  runs' null guess (45 ps after REF). The nulls that the model bench measures lie 32 to 53 ps after REF.
- Injection runs ten reference cycles before the ripple. The bench stops when the mean phase of each of the
  last four still spreads by more than 1 ps.
- The supply then carries 5 mV pp at 20 MHz for 150 ns (three periods). The bench checks that the run saw the
  header's supply with that ripple.
- Every CLKOUT rising edge is set against the grid through REF's edges at a reference period over 16. The error
  is unwrapped by counting edges, so a lost or extra edge is a jump of a ring period. jitter_pp_ps is its
  peak-to-peak over the rippled window, and slips counts reference cycles without exactly 16 edges plus those
  jumps.

`make supply-crossing` runs the same bench at ss, -40 C and 0.665 V, outside CI, and writes
`doc/supply_crossing.txt` from that run.

## Injection bench

The injection bench (`benches/inject.py`) measures the correction of a single pulse against its phase. It
bisects the coarse code for 4.0 GHz, lets the ring run free for 12 ns with INJ_EN low to reach a settled
start state, and then sends one pulse a run. The first pass places the pulse at 8 even phases over one ring
period. A grid of 5 ps within 45 ps of the null and 10 ps out to 75 ps follows, so that the weak early side
is sampled (`doc/failures/injection-early-side.md`). The curve gives beta, the null and the lock range on
each side, and the bench also prints the pulse width and the replica's edge against the null. Its single
pulses differ from the loop's spacing, so the model and loop benches take their curve
from `benches/correction.py` instead (finding RV13 of the design review).

## Divider bench

The divider bench (`benches/divider.py`) checks that the divider's first DIVCLK rise after a restart is
counted from the injected crossing. It runs the whole core at N = 12, 16 and 18 with the ring at 3.0, 4.0
and 4.5 GHz, and SYNC comes from the kit flip-flop DFFHQNx1_ASAP7_75t_R clocked by REFB. A start is wrong
when its first DIVCLK rise is counted from any other crossing, and the `divider_wrong_starts` row allows none.

- The codes come from short ring-bench runs, with the coarse code read off the line of the period through
  the two ends of the bank. A band whose fine code ends at a rail is left for its neighbour towards the
  target.
- A free run of 8 ns places the first reference edge. From the uic start the core's period moves over the
  first 6 ns as the bias and bank nodes rise, so the period is fitted from 6 ns on. The fine code is then
  moved by the period error, and a move of more than 64 LSB is run again, up to three free runs
  (`doc/failures/ff-unit-cell-ring.md`).
- The first REF edge comes at least 8.2 ns in, one injection null before a crossing of the free-running
  ring, which saves the pull-in cycles. The null of each corner is a constant of the bench, taken from the
  model bench.

The bench also prints the divider's delay from its crossing and the margin by which the count was released
ahead of the reload crossing.

## Detector bench

The detector bench (`benches/detector.sp`) drives one detector with ideal CLK and DIVCLK edges of 15 ps
through 1 kohm. A dummy detector is wired as in the core, so each clock pin carries the other detector's
clock or input gate. The dummy has its own supply, which keeps it out of the power figure. We take 31
transients at a 0.8 ps step, because at 1 ps about half the runs aborted at their last time point.

- The balance point is bisected on the DIVCLK offset in 12 runs from a bracket of ±20 ps.
- Six runs at 1, 2 and 10 ps either side of the balance must each toggle EARLY from a preset opposite to the
  expected answer, and give the clock-to-EARLY delay near and far from the balance.
- The power is taken over one reference period, and the pin loads from the charge of the last clock edges.
- The same bisection with DIVCLK falling at the decision checks symmetry.

## Clock buffer bench

The clock buffer bench (`benches/clkbuf.sp`) drives clkbuf from a 4 GHz source with 20 ps edges through
1 kohm into the 100 fF spine. It gives the 20 to 80% edges, the duty cycle and the power.

## Skew bench

The skew bench (`benches/skew.sp`) measures the skew between the detector's two clocks. Two identical
reference paths (refbuf, pulse replica and flop replica) are fed from one 250 MHz source with 15 ps edges,
each through its own 100 ohm. One path is loaded as DCLK and the other as DIVCLK, with the detector and the
dummy detector wired as in the core (`doc/failures/detector-clock-load.md`). The skew is the larger of the
rising and falling skews at the fourth reference edge, positive when DIVCLK crosses after DCLK. The two
paths mirror each other, so the figure is rounding error and signoff prints it as it is.

## Loop bench

A 1 ns slice of the whole transistor loop deck (about 540 BSIM-CMG devices with ilcm_ctrl in d_cosim) costs
36 s of CPU (`make slice`, tt), of which about 24 s is the operating point, and about 11 s a further
simulated ns. A lock of 180 reference cycles would take over two hours a corner, beyond the bench's
110-minute time-out, so we run the loop bench (`benches/loop.py`) in two parts
(`doc/failures/loop-runtime.md`). A settling run with a phase model of the ring finds the lock, and a run on
transistors alone finds the whole core's own balance. The two need nothing from each other, so they run side
by side in two processes, the settling run in its own folder (`settle/`), and the bench uses two cores
meanwhile (`doc/failures/ci-time.md`).

### Codes, correction curve and core probe

- The code search bisects the coarse code as the sequencer does and reads the fine code off the line of the
  period through two ring-bench runs.
- The correction curve of the transistor ring (`benches/correction.py`, pulses 16 ring periods apart) is
  measured at those codes, where the curve deck's own ring runs 16 periods a reference cycle. It runs in a
  second process beside the core probe, so the bench uses two cores for that time.
- The core probe runs the whole transistor core free for 14 ns at the same codes. REF runs from 4.5 ns with
  INJ_EN low, so the transistor divider counts the free ring in its real loads. The probe gives the core's
  period, its zero-drift fine code, the divider's delay from a free crossing to the crossing of DIVCLK
  and DIVCLKB that the detector compares, and REF's lag behind its source through the core's own input.
  The settling run's preset is the zero-drift code plus 4 LSB.

### Settling run

The settling run keeps refbuf, the pulse and flop replicas and the detector on transistors, with ilcm_ctrl in
d_cosim. The ring and the divider are models.

- The ring is a phase in the deck. Between injections it runs at the period line (the core probe's period,
  and the ring bench's slope at the codes for 4.0 GHz and 64 LSB either side). At each reference edge it
  takes the transistor curve's correction, looked up at the phase of its first crossing after the null less
  half a period, as the loop model does. Beta, the null and the lock range are then the curve's own at every
  corner (`doc/failures/ring-model-injection.md`).
- The divider model is the counter in the logic's image, and its output drives the divider's own output
  stage (`divider_out`), so the detector sees the core's DIVCLK and DIVCLKB edges. Its delay is the core
  probe's, less what an injected crossing gains at the divider's input stage. The switch pulls N2 and N3
  together, so the divider fires sooner after an injected crossing at the null than the free line after the
  pulse implies, and the curve's run through the null reads this gain. The delay that the bridges out of
  the logic, the 1 kohm resistor and the output stage add is taken back with a short probe of the settling
  deck.
- The run starts from codes 4 LSB off with a 60 ps phase error against the null and runs at a 2 ps step until
  8 reference cycles after the logic's lock flag rises, or for 180 cycles without it.
- At tt a second settling run starts 60 ps early of the null, on the injection's weak early side, in a third
  process beside the other two, and runs for up to 300 cycles. It prints `weak_lock_ns` only when its phase
  settles and its lock flag is asserted, and the lock_weak_start row holds it to 400 ns.

The lock time is read from the waveforms. It is the time after the first injection from which every reference
cycle has 16 ring cycles and a phase error within 5 ps of the mean of the final 32, and the lock flag must be
asserted by the end. The bench stops when a settled cycle's phase after injection lies more than 0.5 ps from
what the curve gives at its phase before.

After both runs, the settled code is checked against the code that the detector offset asks for.
The offset t_os is the settling run's phase after the pulse over its final 32 cycles, less the curve's null.
With the curve's beta it gives a drift D = t_os beta / (1 - beta) a cycle, and the expected code is the
core's zero-drift code plus D divided by 16 LSB, with the LSB from the ring bench's slope. The bench stops
when the settled code is more than 2 LSB from it.

### Run from lock

The run from lock is the whole transistor core with a staircase controller (`benches/balance_search.sv`) in
d_cosim in place of ilcm_ctrl. The controller reads REFB and EARLY and drives the fine code through 1 kohm.
It moves the code on REFB's rise, half a reference cycle after the edge whose decision EARLY holds, away from
the injection. The coarse code and the ratio are held, INJ_EN is high, and SYNC is released 90 ps ahead of
the first reference edge. The reference is placed so that its first REF crossing meets the free-running core
at the correction curve's null, from the core probe's crossings moved to the start code along the period slope
and the lag of REF measured in the probe. In CI the ring met the first edge 4.8, 8.1 and 1.5 ps early of the
null at tt, ss and ff, so the probe's free run and the run from lock's do not end at quite the same phase. The
injection pulls the ring in over the first cycles of the staircase.

1. The core probe's zero-drift code is held for two reference cycles, while the injection takes up the
   placement.
2. The controller walks the fine code one LSB a reference cycle in the direction that the whole core's own
   detector calls. An early call means a fast ring and raises the code. The walk ends when the call has
   reversed twice, and the equilibrium code is the mean of the two codes at which it reversed. The bench
   stops when the call has not reversed twice within 24 cycles.
3. The equilibrium code, rounded half up, is held for five cycles. Residual, spur and power are read over four
   whole cycles of the hold, and so is the detector offset (see below).
4. The code steps up by a drift of about 4 ps a cycle, converted to LSB with the ring bench's slope at the
   corner, which lies inside the lock range. The detector must call late 3 and 4 cycles after the step.
5. The code steps to the equilibrium less the same step, and the detector must call early 3 and 4 cycles
   after it.

Every reference cycle after the first must hold 16 ring edges, and every DIVCLK period 16 crossings. The bench
stops when this count or the sign check fails. It prints the residual at the equilibrium (`residual_ps`, the
row) and the settling run's own over its final cycles (`settle_residual_ps`), and the distance of the
settling run's code from the equilibrium in LSB. A distance of more than 2 LSB is reported as a warning with
both detector balances, and the bench goes on. Over the hold it gives the detector offset twice, as the phase
after the pulse less the curve's null (`offset_ps`) and from its own drift as D (1 - beta) / beta
(`offset_from_drift_ps`). Both are printed with their difference, which is not judged. The reasons for
reading the whole core's own balance are in `doc/failures/loop-handoff.md` and
`doc/failures/settling-run-offset.md`. `make test-rtl-balance` checks the controller against a linear plant.

### Decks and solvers

The decks of the whole core use KLU, and a run whose KLU operating point fails is repeated with the sparse
solver. Where that fails too, the run starts from the deck's .ic with uic, and the run from lock then starts
as the core probe did. The settling deck keeps the sparse solver (`doc/failures/loop-decks-ff.md`). It has no
ring nodes to converge and runs at 2 ps, because at ss it settled on the same code at 1 ps and 2 ps with its
phase after injection 0.34 ps apart. Every deck of the whole core runs at 1 ps, because with a 2 ps step the
run from lock failed its sign check (`doc/failures/loop-runtime.md`).

| Variable | Default | Effect |
|---|---|---|
| LOOP_PHASE_PS | 60 | start phase of the settling run against the null |
| LOOP_CYCLES | 180 | longest settling run, in reference cycles |
| LOOP_SETTLE_ONLY | unset | stop after the settled-code check |
| LOOP_SLICE_NS | unset | run only a slice of the whole loop deck and print its CPU time (`make slice`) |
| LOOP_WHOLE_NS | unset | only write the whole loop deck (`make loop-whole`) |

### Whole transistor loop

`make loop-whole CORNER=ss` runs the whole transistor loop deck for 700 ns at one corner from the presets
that the loop bench uses. It prints lock time, settled fine code, residual (final 32 cycles), spur and power
(last four cycles) with the bench's own measurement code. The run exceeds the loop bench's time-out, so
signoff only writes the deck and ngspice runs it outside signoff. The deck always starts with uic, because its
operating point failed at ss with both solvers. The comparison of this deck with the two-run bench is finding
RV12 of the design review.

`make dr1` runs the settling run alone (`LOOP_SETTLE_ONLY`) from the start phases +60, -60, +100, -100 and
+125 ps of design review finding DR1, for up to 400 reference cycles, and writes lock time and settled code to
`doc/dr1_runs.csv`. The loop bench's own run from -60 ps at tt is the lock_weak_start row.

## Loop model

`model/` is a reference-rate model of the loop in Python (NumPy only). Its state is the ring's phase error
before injection, the fine accumulator and the detector's decision pipeline. Each reference cycle the ring
drifts by N times its free period minus the reference period, plus the supply term and ring noise, and the
pulse removes the correction read from the measured curve at that phase. The curve covers the whole ring
period, so the model wraps a phase by the curve's period before it reads the curve. A curve that does not
cover the whole period is read only between its ends, and a phase outside them stops the model with an
error. The detector's sign (phase against
null plus detector offset, with its noise) goes through the logic's own two-register pipeline. The logic is
a register-for-register port of `rtl/ilcm_ctrl.sv`, with tracking, gear schedule, lock rules, registers, and
the calibration with its divided-edge count as the logic samples it. Codes map to periods through the coarse
table and the measured fine bit weights, and the fine weight that a code change switches off still acts for a measured share in each of the next three cycles. For cold
start, the same equations run on a plant that keeps the ring's edges and the divider's count as times, so the
coarse windows, the divider restart's one-ring-period uncertainty and the detector's aliasing come out of the
edge times.

The model reads one parameter file per corner (`tests/cases/model_params_<corner>.json`), which the model bench
writes (`make model-params CORNER=...`) and which is committed with the generating command in its
`generated_by` field. `tests/cases/model_params_typed_<corner>.json` are typed-in inputs for the model's own
tests, written by `tests/cases/typed_params.py`, and are never read by a bench.

`python3 -m model PARAMS [--plot FILE.png]` prints these figures:

| Figure | How it is found |
|---|---|
| tracking_bw_mhz | Lock at N = 16 and gear 5 with the corner's noise. A sinusoidal drift of one fine LSB a cycle is swept from 50 kHz to 20 MHz, and the bandwidth is the frequency at which the loop's own correction (N times the period change the fine code makes) falls to -3 dB against it. A bang-bang loop's bandwidth depends on the disturbance, so it holds for one LSB. |
| cold_start_us | Control write to the lock flag, worst of N = 12 to 18 and four start phases each, with noise. A start that does not lock within 20 µs makes it nan. |
| rj_ps | An estimate from .noise and the impulse sensitivity function, through linearised transfers over 10 kHz to 125 MHz. The ring's L(f) is high-passed by the injection (the discrete form of a corner at about beta f_ref / 2 pi, for the phase just before the pulse) and by the tracking loop, the reference noise is low-passed by the injection, and the detector noise by the tracking loop. `--plot` draws these by source. |
| ripple_phase_pp_ps | Peak-to-peak of the ring's phase before injection, once a reference cycle, for 5 mV pp of supply ripple at 20 MHz, tracking frozen in lock at N = 16, without noise. It is not the supply row's figure, which the supply bench reads from every output edge. |

`model.figures.step_response_ps` gives the phase error a cycle after a 20 ps reference phase step from lock,
for comparison with the transistor loop.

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
| correction (phase_s, correction_s, period_s), beta, null_s, lock_range_s | The correction deck (`benches/correction.py`) at that coarse code and at the fine code that the bit weights give for 4.0 GHz, with one pulse every 16 ring periods as in the loop. A free run of the same deck places the pulses. The first run sends five pulses from 35 ps late of the expected null, drifting 0.6 ps late between pulses. The second sends nine pulses aimed from 60 ps early to 5 ps late of the null that the first run gives, three of them over the early side's peak about 22 ps early. Up to two more runs of up to three pulses aim at the middles of any gaps wider than 5 ps within 10 ps of the null. A last run takes the curve round the rest of the ring period, so that it spans half a period either side of the null. Its pulses walk the ring earlier from the early end of the points so far to their late end, through half a period from the null, about 13 ps apart. Their drifts are planned from the measured points, with the late end's correction held to 55 ps after the null and fading to none at 85 ps, and the early end's fading to none at 90 ps early. If a gap there is still wider than 15 ps, up to three more pulses split it. Each phase is the line through the ring's crossings in the gap before or after its pulse, taken to the pulse, and is given within half a period of the null. beta and the null come from the injection bench's own fit, and the lock range is the weaker side's largest correction. period_s is the free ring period of the curve's deck. |
| ring_noise | An estimate. 21 charge kicks of 1 fC, one every 23/22 of a period and the three nodes in turn, in one transient of the loaded ring, against the same deck without the charge, give the time shift per coulomb at 21 phases. .noise with the sparse solver, at 16 bias points of one cycle of that transient with N1, N2 and N3 held, gives each node's noise current. The stages are alike, so both sets are pooled in each node's own phase. The white part adds through the square of the sensitivity and the 1/f part through its cycle mean, which gives L(f) from 10 kHz to 1 GHz. |
| detector | The offset is the phase after injection at which the detector balances, against the null. It is measured on the whole transistor core (`spice/ilcm_core.sp`) with the codes of the correction curve held through the code buffers, injection on and SYNC released just before the first reference edge, so the real divider counts the injected crossing and the real detector compares DIVCLK against DCLK from refbuf and the replicas. An 8 ns probe of the same deck gives the free core's period, and the reference edges are then planned from the correction curve so that the phase after injection takes eight values from 6 ps early to 8 ps late of the null, one a cycle. The balance lies midway between the latest phase that gave EARLY and the earliest that did not. The noise is an estimate. The noise current into the held integrating nodes at mid-integration is gathered over the integration window (CLK to the nodes' mid-swing) and referred to the input through the pair's transconductance and to time through DIVCLK's slew. |
| reference_noise_rms_s | An estimate. For each node of refbuf and the pulse generator, the white noise current of its driver, held at the bias of its switching instant in the correction run, is gathered over the node's transition and divided by the drive current. The nodes that move both pulse edges count whole, the others half, into the pulse centre. |
| bank_linger | The loaded ring with the whole divider at ratio 16, with the fine code stepped from 511 to 512 through code buffers at 3.5 ns. The mean ring period in each of the three reference cycles after the step, less the period of the fourth, over the weight of bits 0 to 8 that the step switches off (printed as bank_linger1_pct to bank_linger3_pct). |
| divider_delay_s | The same run, DIVCLK rising after the N2/N3 crossing that the divider counted, from SYNC released at 0.3 ns. |

The core deck starts from uic with the ring nodes near the top of their swing, because the whole core has no
operating point at ff and none at tt from that start. The mid-swing start whose operating point converges
leaves the period drifting for tens of nanoseconds. Its first 1.5 ns are left out. The first injected cycle
gives no decision, because the divider's arming latch keeps DIVCLK low on the edge that SYNC lets through.
We find the offset in one deck of the whole core for the reasons in `doc/failures/model-detector-offset.md`.

## Logic bench

The logic bench (`benches/logic.py`, `make logic`) runs cocotb with Icarus on `rtl/ilcm_ctrl.sv`. cocotb drives
clk_ref at 250 MHz and makes div_clk and early from the model's plant every cycle, at the edge times the plant
gives. The plant's divider keeps DIVCLK low through the reload edge, as the transistor divider's arming latch
does (`doc/failures/logic-bench-divider-edge-zero.md`). The bench reads the three measured parameter files of
`make model-params` in one run, has no corner of its own, and prints each case and `failures = N`.

After the cases the bench runs manual starts on the model port alone (`model.loop.manual_starts`) at each
corner: N = 16, presets 4 LSB either side of the locked code, and 32 ring phases evenly spread over one period
of that code, each run for 1,200 reference cycles with the corner's noise. The port runs against the same
plant as the cases, whose detector sees the divided clock, so a ring slip is a period of detector error. The
ring runs at the reset codes through the four register writes, so the grid reaches INJ_EN shifted but still
even. Each start's lock time is read from the plant's phase after injection as the README defines it, from
the first injection until the phase stays within 5 ps of the mean of the last 32 cycles. A start passes when
that time is at most 400 ns and lock is asserted and stays asserted, with lol low, to the end of the run. The
bench prints the slowest lock time at each corner, each failing start with its phase against the null at the
first injection, and `manual_start_failures`, the sum over the corners, which the manual_start_lock row
holds at 0.

| Case | Checks |
|---|---|
| tracking_port | manual starts at tt and N = 16 from eight ring phases, +4 LSB off the locked code, and one start 60 LSB off, port against RTL every cycle, register reads; at least one start must retreat before lock |
| calibration_port | automatic starts at tt N = 16, ss N = 13 and ff N = 18, port against RTL every cycle, lock at every corner |
| dr5_starts | manual starts at ±4 LSB and ±60 ps lock within 150 cycles of INJ_EN, with no lol for 300 cycles |
| cold_start_tt, cold_start_ss, cold_start_ff | every ratio from 12 to 18 locks within 8 µs and still holds lock 100 cycles later, with its drift inside the lock range |
| cal_fail_unreachable | a tt ring slowed until its fastest code runs at 2.9 GHz sets cal_fail at N = 12, without lock or INJ_EN |
| dr6_ring_below_target | an ss ring slowed until its fastest code runs at 4.4 GHz sets cal_fail at N = 18, without lock or INJ_EN |
| dr6_ss_n18, dr6_ff_n12 | cold starts at the ends of the range, ss at N = 18 and ff at N = 12, lock as cold_start does |
| ratio_write_in_lock | in manual mode the presets for N = 13 and then the ratio are written in lock, lock falls within 8 cycles and returns at N = 13 |
| dr7_ratio_17 | after an automatic lock at N = 16 a write of 17 drops lock, and the loop locks again at N = 17 inside the lock range |
| refused_writes | ratio writes of 11, 19, 0, 31 and of 16 with bit 5 or bit 15 set are refused, set the ratio error and leave the loop locked at 16 |
| count_slip | a kick of 0.6 ring period in lock raises lol and drops lock |
| dr3_frames | start errors of -150 to 150 MHz in 75 MHz steps, 16 restart phases, N = 12, 16 and 18, coarse code held, tt parameters. Starts inside the fine reach end their frames inside the lock range, and those outside it set cal_fail |
| dr4_coarse | at every corner, ratio and 4 window phases, the coarse search ends at a code whose fine reach holds the target |
| rtl_reset | `make test-rtl-reset` passes |

## RTL calibration test

`make test-rtl-calibration` runs the calibration on a behavioural ring with 6.25 ps a coarse step and 0.025 ps
a fine LSB, at every ratio. From start to INJ_EN a calibration takes 906 to 1,404 cycles in the 39 runs that
lock, and their frames end within 8 LSB of the target. The two runs with an unreachable target set cal_fail
after 1,516 cycles. These figures come from the behavioural model, not from transistors.

## Run times

Measured on the project's machine, in seconds of ngspice (one thread a run) unless stated. Runs beside other
benches share the 8 cores.

| Bench or part | Time | Run that measured it |
|---|---|---|
| ring | 30 minutes at tt, 31 at ss, 31 at ff, wall time | CI run of commit 161055d, beside the other benches |
| ring_mismatch | 21 minutes at each corner, wall time, two ngspice runs at a time; 2,007 s of CPU at tt | CI run of commit 161055d; CPU from a run by hand at tt |
| supply | 35 minutes at tt, 35 at ss, 34 at ff, wall time; 1,758, 1,780 and 1,820 s of CPU | CI run of commit 161055d |
| inject | 1,234 at tt, 1,181 at ss, 1,067 at ff, CPU | `signoff sim` of the injection bench on the 5 ps grid, before the coarse pull-ups were strengthened |
| divider | 33, 31 and about 34 minutes of wall time at tt, ss and ff | CI run of commit 161055d |
| detector | 225 to 252 a corner, CPU | `signoff sim` of the detector bench at each corner |
| clkbuf | about 2 a corner, CPU | `signoff sim` of the clock buffer bench at tt, ss and ff |
| model | 38, 36 and 41 minutes of wall time at tt, ss and ff | CI run of commit 161055d |
| logic | about 100 s of wall time | CI run of commit 161055d |
| tuning | 1,372 at tt, 1,310 at ss, 1,630 at ff, CPU | `make tuning` |
| loop, code search, core probe, correction curve, settling run, run from lock | 293, 214, 428, 734, 1,585 at tt, 329, 199, 432, 722, 1,680 at ss, 299, 251, 458, 667, 1,464 at ff, CPU | CI run of commit f31f6db |
| loop, whole bench | 47 minutes at tt, 49 at ss, 46 at ff, wall time | CI run of commit 161055d |
| loop, whole transistor deck | 36 for 1 ns, about 11 a further ns, CPU | `make slice` at tt |
| `.ci/run`, whole | 94 minutes, of which signoff's spec check 5,652 s | CI run of commit 161055d |

The same benches at tt on the merged view of the ring, all six started together by hand with `signoff sim` on
this machine (ten ngspice processes on eight cores), gave the same figures as the CI run of 161055d to the
printed digits. Wall time from start: divider 13 minutes (1,507 s of CPU in its three processes), ring 16,
ring_mismatch 18 (1,880 s of ngspice CPU), supply 20 (1,106 s of CPU), model 23 (1,250 s of CPU) and loop 29
(code search 252, core probe 198, correction curve 302, settling run 640 and run from lock 1,076 s of CPU).

`.ci/run` first times the frozen reference deck (`benches/reference/`, the ring bench's 5 ns deck at tt as it
stood at commit adcc5b6), whose CPU time is CI's unit u, and after the sign-off prints every bench's CPU at
every corner in u and in seconds (`benches/cpu_table.py`), from the `bench_cpu_s` line that
`benches/timed.py` adds to each bench's log. The skew bench, which signoff runs as a deck, is not timed.

The correction curve runs beside the core probe, and the settling run beside the run from lock, so the loop
bench's wall time follows the code search, the longer of the first pair and the run from lock. signoff starts
the benches in the order of the specification's rows on eight workers, so the ring, ring_mismatch and supply
runs go first, the loop waits for the first of them to end, and the divider runs last
(`doc/failures/ci-time.md`). The mismatch bench's two ngspice runs at a time put ten runs on the eight cores
for its first 21 minutes.
