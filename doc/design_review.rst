Design review
=============

The plan was first read before design work started and checked by hand calculation with short
reference-rate models of its own rules. No circuit was simulated at that stage, so its figures are
estimates. A second reading of the plan and the specification later added cases R1 to R4. A review of the
first transistor loop added RV1 to RV9 from block benches rerun on the landed netlists, a review of the
landed calibration and model added RV10 to RV14, and a review of the loop at three corners added RV15 to
RV18. Every transistor figure below is schematic-level ngspice with no extracted layout, and the model and
logic benches run on parameters measured that way. The CI run named in the README is the clean-clone CI run
of commit 161055d, which ended SIGNOFF OPEN. The table below keeps each finding, what was done about it, and
the test or run that covers it. A status of open means that the covering test or run does not exist yet or
has not passed.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 20 10

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
     - Status
   * - DR1
     - high
     - Injection across stage 3 acts on both crossings of N2 and N3, so the ring has two lock points
       half a period apart, and about half of the modelled cold starts locked on the edge that the
       divider does not count.
     - injsw has an NMOS gated by N1 in series with the pulse device, so only the crossing of N2
       falling and N3 rising is injected. INJ_EN comes first and DIV_SYNC 8 cycles later.
     - Injection bench (first pulse stepped over one ring period, one settling point). ``make dr1``:
       loop runs from +60, -60, +100, -100 and +125 ps. Loop bench row lock_weak_start (-60 ps at tt).
       Logic bench row manual_start_lock (lock time of 64 manual starts a corner on the model).
     - open: on the 5 ps grid the injection bench finds one restoring null at tt and ff, but
       at ss also a weak second one about 83 ps early, where the correction stays within 0.43 ps
       (``doc/failures/injection-early-side.md``). The five ``make dr1`` settling runs at tt on
       commit d2ebb45 (``doc/dr1_runs.csv``) all assert and hold the lock flag at fine code 386, and
       the phase settles in 20, 184, 148, 176 and 160 ns from +60, -60, +100, -100 and +125 ps.
       The model's manual starts lock within 180, 216 and 192 ns from every start phase at tt, ss
       and ff (``doc/failures/manual-start-lock-time.md``).
   * - DR2
     - high
     - A replica that marks the pulse's leading edge sits about 8 ps from the injection null at ss,
       which gives 13 ps of drift a period and fails the residual and spur rows.
     - The replica delays the reference through half the pulse generator's width chain and a driver
       sized so that its edge meets the N2 and N3 crossing at the injection null (3 to 7 ps ahead of
       the pulse centre), with a dummy switch load. The divider's last flop is clocked from the N2
       and N3 crossing.
     - Injection bench (replica minus null), divider bench (last flop against flop replica), loop
       residual and spur rows.
     - open: the detector's balance point lies 6.8 ps after its clock at tt and the replica path
       misses the null by 1.7 ps (schematic, block benches)
   * - DR3
     - high
     - Frame search without redundancy ends outside the lock range in 12 to 35% of modelled cold
       starts.
     - Step halves only on a sign reversal, schedule (64, 8), (32, 16), (16, 32), (8, 64), (8, 128).
       In ilcm_ctrl the move after a reversal already takes the next step, the last stage ends on a
       reversal between two of its own frames, and the sign comes from the count of divided edges
       (``doc/failures/frame-sign-alias.md``, ``doc/failures/frame-restart-bias.md``).
     - ``make test-rtl-calibration`` (behavioural ring linear in the codes, every ratio). Logic bench
       around the model (``signoff sim signoff/alginjectclock.toml logic``), case dr3_frames, with
       typed-in model parameters.
     - open: in ``make test-rtl-calibration`` the frames of all 39 runs that lock end within 8 LSB
       of the target. In the logic bench in the CI run named in the README, on the measured
       parameters, the 208 starts inside the fine reach end within 3.29 ps of drift a cycle, against
       the 6.85 ps lock range of the tt parameters, and the 32 outside it set cal_fail. The case runs at
       the tt bank weights only. Since the retreat before lock (commit 87ecaa7) every cold start of the
       model locks, the slowest in 5.34, 5.06 and 6.06 µs at tt, ss and ff (``python3 -m model`` on the
       committed parameter files, from the CI run of a8d3b6f)
   * - DR4
     - high
     - Coarse windows of 8 cycles leave the search 400 MHz off at N = 13.
     - 64-cycle windows on every coarse step, each after 6 cycles for the divider restart, the bank
       and the synchroniser.
     - ``make test-rtl-calibration`` (four targets at every ratio, behavioural ring). Logic bench over
       every ratio, corner model and four window phases, case dr4_coarse.
     - open: in ``make test-rtl-calibration`` every coarse end point is within a count of the target
       and inside the fine reach. In the logic bench in the CI run named in the README, on the measured
       parameters, all 84 coarse searches end inside the fine reach. The logic bench's cold-start
       cases pass at tt, ss and ff on commit 87ecaa7
   * - DR5
     - high
     - Gear 0 limit-cycles, and a jump to gear 5 strands the code, so lock comes late and loss of
       lock rises falsely.
     - A sweep at gear 0 until the first reversal, after which the code returns to the sweep's start,
       then gear 0 until a reversal after 16 cycles, at most 24, then up by one every 6 cycles to 5.
       Lock window (two reversals) and rail rule at gear 5. Before lock 40 equal decisions, or a sweep
       of 40 steps, resynchronise the divider and sweep again, and the 128-cycle one-sign rule raises
       lol only in lock.
     - RTL sequence test (gear schedule, retreat, lock window, lol in lock). Loop run lock row. Logic
       bench case dr5_starts and row manual_start_lock (64 manual starts a corner on the model).
     - closed: on commit d2ebb45 the RTL sequence test and dr5_starts pass, and manual_start_lock
       counts 0 starts at tt, ss and ff that lock in over 400 ns or do not hold the flag
       (``doc/failures/manual-start-lock-time.md``). A false lock from a manual preset 100 LSB or
       more off is the pending item slip-false-lock.
   * - DR6
     - high
     - A coarse search that ends on a rail is taken as a failure although the fine bank still reaches
       the target (ss, N = 18).
     - A coarse rail is no failure. cal_fail only when the fine code ends within 8 LSB of a rail
       with the sign pointing outward.
     - ``make test-rtl-calibration``: coarse rails at 0 and 63 that still lock, and a ring 1 ps a
       period short of the target and one topping out at 4.4 GHz (N = 18) that set cal_fail
       (behavioural ring). Logic bench with the ss and ff models, cases dr6_ss_n18, dr6_ff_n12 and
       dr6_ring_below_target. Ring bench range rows.
     - closed: the behavioural cases pass. In the logic bench in the CI run named in the README, on
       the measured parameters, ss at N = 18 locks (3.94 us) and so does ff at N = 12 (4.58 us). The
       ring topping out at 4.4 GHz sets cal_fail at cycle 1522 without lock or lol. The ring bench's
       range rows are met at tt, ss and ff in the same run.
   * - DR7
     - medium
     - A ratio write while locked keeps the ring at the old frequency with lock asserted.
     - An accepted ratio write while enabled drops INJ_EN and lock and restarts the sequence, from
       the coarse search when it was started by calibration.
     - RTL sequence test (ratio write in manual mode). ``make test-rtl-calibration``: lock at 16,
       write 17, lock falls, calibration restarts and locks again with the ring at 4.25 GHz
       (behavioural ring). Logic bench case dr7_ratio_17.
     - closed: both tests pass. In the logic bench in the CI run named in the README, on the measured
       parameters, lock falls and returns at N = 17. The case prints a free ring of 4.2482 GHz and a
       drift of 1.69 ps, which is 17 free-ring periods less the reference period, averaged over the last
       64 cycles. The case checks it against the 6.85 ps lock range of the tt parameters.
   * - DR8
     - medium
     - The whole transistor loop may exceed 30 minutes a corner.
     - A 1 ns slice was timed first. The loop runs in two parts in two processes beside each other: a
       settling run with a phase model of the ring and the divider, and a run from lock on the whole
       transistor core, which took 23 to 26 reference cycles in the CI run named in the README.
     - Loop bench wall time and CPU times in the CI run named in the README.
     - met against the CI aim of 60 minutes a corner, though not the 30 minutes first set. In the CI
       run named in the README the loop bench took about 44, 47 and 38 minutes of wall time at tt, ss
       and ff (first to last of its log files), beside the other benches, with 1,585, 1,680 and 1,464 s
       of CPU in the run from lock. The spec check took 4,004 s and the whole CI run 67 minutes. The
       bench took 80 minutes at tt before the settling run's ring became a phase.
   * - R1
     - high
     - After calibration at 0.70 V the fine code may sit 100 MHz from mid-scale. A supply step to
       0.735 V moves the ring by about 4% (168 MHz) and the fine code reaches its rail with drift
       left over, so lock is lost. No row starts at one supply and ends at another.
     - None yet. The fine reach must cover supply and temperature drift after calibration, and the
       model must ramp supply and temperature in lock.
     - Model case with a supply and temperature ramp in lock (not built).
     - open
   * - R2
     - high
     - A supply step makes the ring slip by more than the lock range. The detector sign then
       reverses every 44 cycles, so the one-sign rule never fires and lock stays asserted while the
       output is 46 MHz off.
     - ilcm_ctrl counts DIVCLK and, after an automatic calibration, flags loss of lock when the
       count over 1024 reference cycles differs from 1024 by two or more. The window is armed at
       gear 5 with the other rules.
     - ``make test-rtl-calibration``: in lock, three windows pass without lol, one lost DIVCLK pulse
       raises none and three raise lol (behavioural ring and divider).
     - closed (RTL calibration test passes). A supply step has not been run in a model.
   * - R3
     - high
     - Gear 0 runs its 16 cycles while the divider is still one ring period off, so it drives the
       fine code up to 16 LSB the wrong way before DIV_SYNC realigns it.
     - The accumulator is held from INJ_EN until three cycles after DIV_SYNC falls. Tracking then
       opens with a sweep at gear 0.
     - RTL sequence test (hold, gear-0 extension). Loop settling run.
     - closed (RTL sequence test passes)
   * - R4
     - high
     - SYNC reaches the divider through routed logic, so its delay differs across corners by more
       than a ring period can absorb, and one corner counts from the wrong ring edge.
     - SYNC only arms the divider. It is taken while REFB is low, and the counter reloads on the
       first N2 and N3 crossing after REFB rises, so the reference path picks the counted edge (RV3).
     - Divider bench (``divider_wrong_starts``, a project row).
     - closed at tt, ss and ff (see RV3). The SYNC delay is the kit flip-flop's own, and routed
       delays have not been swept.
   * - RV1
     - high
     - On its early side the injection holds at most 8.1, 8.5 and 6.1 ps of drift a reference cycle at
       tt, ss and ff, against the 15 ps budget, while ripple, the code offset of the core and the
       loop's own equilibrium drift ask for more.
     - Raise the weak side to 15 ps at every corner (switch conductance, pulse width, lower supply
       sensitivity), measured on a grid of at most 5 ps near the null.
     - Injection bench (lock range each side, beta, null at every corner). Supply bench (not built).
     - open: the injection bench now reads the curve on a 5 ps grid near the null and gives 8.21, 9.80
       and 6.15 ps on the early side at tt, ss and ff, with 14.44 ps on the late side at ff and a weak
       second restoring zero about 83 ps early at ss. Three attempts at tt (a wider pulse, a one-way
       branch from N3 to N2, both) reached at most 11.5 ps and none was kept (doc/failures/injection-
       early-side.md). Since the coarse pull-ups were strengthened (RV7) the correction curve at the
       loop's 16-period spacing gives 6.85, 6.36 and 5.82 ps on its weaker side at tt, ss and ff, against
       8.04, 8.60 and 6.05 ps before (loop bench in the CI run named in the README); the injection bench
       has not been run on the new bank.
   * - RV2
     - high
     - The detector balances 6.8, 8.5 and 5.1 ps after its clock at tt, ss and ff, and the replica path
       was aimed at tt, so the loop settles with a drift that moves with the corner.
     - Cancel the detector's aperture by construction, with the StrongARM kept.
     - Detector-and-replica bench at every corner over 8 fixed seeds (not in this revision). Loop
       residual row at every corner.
     - open: a detector that compares DIVCLK with the flop replica's edge on its input pair cancelled
       the aperture in a trial (skew at balance at most 0.1 ps at tt, ss and ff), but showed the flop
       replica running 11.9, 7.8 and 4.8 ps ahead of the divider's last flop, so balance minus null
       became -15.3, -10.5 and -6.2 ps. The trial is not in this revision.
   * - RV3
     - high
     - SYNC's fall comes from the logic's clock-to-output, which at ss lands after the injected
       crossing, so the divider counts from the next crossing.
     - SYNC only arms the divider, and the reference edge that fires the injection reloads it.
     - Divider bench inside the whole core at N = 12, 16 and 18 with SYNC from a kit flip-flop on
       REFB, ring at 3.0, 4.0 and 4.5 GHz (``divider_wrong_starts``, at most 0).
     - met: 0 wrong starts of 3 at tt, ss and ff in the CI run named in the README. An earlier CI run
       stopped before its ff starts (``doc/failures/ff-unit-cell-ring.md``), which the repeated free
       run mended. The old divider, run once in the same deck at tt and N = 16, counted from
       the crossing after the injected one. The bench makes one start a ratio, not several.
   * - RV4
     - high
     - The settling run's ring model takes the injection differently from the transistor ring, and its
       divider fit lacked the bridges' delay.
     - Fit the model at each corner to the transistor benches (slope within 5%, beta within 0.05, null
       within 1 ps, lock range within 10%, divider delay through the bridges) and check it against the
       whole transistor loop.
     - Loop bench fit figures. Whole transistor loop as a make target (not built).
     - open against the whole transistor loop: the settling run's ring is now a phase that takes the
       transistor curve's correction, so beta, the null and the lock range are the curve's own. Its
       settled cycles lie within 0.012, 0.014 and 0.010 ps of the curve at tt, ss and ff
       (``settle_curve_error_ps``, loop bench in the CI run named in the README). The divider model's
       delay is the core probe's own divider in its real loads, less what an injected crossing gains at
       the divider's input stage (2.66, 3.24 and 1.93 ps at tt, ss and ff in the same run), and its
       output drives the divider's own output stage. The whole-loop target ran at
       ss on the earlier pulse replica and stopped at 252 ns on a time step, with its code still moving
       (``doc/failures/loop-handoff.md``).
   * - RV5
     - high
     - Block benches do not load their blocks with the next stage, so the whole core ran 40 LSB off the
       ring bench's codes.
     - Drive and load every block bench with its real neighbours, and take the preset codes from the
       loaded ring.
     - Ring bench codes within 4 LSB of the core's free-running code at every corner.
     - met at every corner: with the coarse cells' X nodes settling in about 1 ns, the ring bench's
       fine code for 4.0 GHz is 382, 546 and 650 at tt, ss and ff and the core probe's zero-drift code
       at the same coarse code 381, 546 and 650 (ring bench and loop bench in the CI run named in the
       README; ``doc/failures/bank-x-settling.md``).
   * - RV6
     - high
     - The fine carries trimmed at tt reach 1.68 MHz with passives against transistors (ss, 125 C,
       0.665 V, cscale = rscale = 0.9).
     - Build the upper fine bits from identical unit cells, trimming only below the unit.
     - Ring bench at the crossings (outside CI) and the fine_step row at every corner.
     - met at the ss crossing: fine bits 5 to 9 are 1 to 16 copies of one unit cell. The widest
       fine step is 0.752 MHz at ss, 125 C, 0.665 V with cscale = rscale = 0.9 (``ring.py
       --carries`` on that header, 631 s of CPU), against 1.68 MHz before. The ring bench gives 0.454,
       0.778 and 0.324 MHz at tt, ss and ff in the CI run named in the README. The ff crossing at 125 C
       and 0.665 V has not been run. The ring grew from 102 to 258 devices.
   * - RV7
     - medium
     - A bank cell's X node recovers through one subthreshold pull-up in tens of ns, while gear 0
       changes the code every 4 ns.
     - Let X settle within a reference cycle, or measure the lag and put it in the model.
     - Ring bench case stepping the fine code every 4 ns across the bit-9 carry.
     - closed by measuring the lag and putting it in the model. The coarse pull-ups carry about 0.9 uA a
       fin and settle in about 1 ns. The fine bank keeps its 60 nA pull-ups, because at 0.9 uA a fin the
       pull-up shunted the trimmed cells of fine bits 0 to 4 (``doc/failures/bank-x-settling.md``).
       After a bit-9 carry either way the ring runs 4 to 7 LSB slow from 2 to 8 ns and has settled 10 ns
       after the step, not after tens of ns (tt, by hand, ``doc/failures/bank-lag.md``). The ring bench's
       case steps 511, 512 and back 4 ns apart and holds 511 for three cycles. It reads +1.93, +4.90 and
       -7.22 LSB on the 512 hold, and -4.97, -5.44 and -1.22 LSB at tt, -6.92, -5.49 and -1.76 at ss and
       -6.96, -4.50 and -0.13 at ff in the three cycles after the return (CI run named in the README).
       The model bench reads the share of the switched-off weight that still acts in each of the three
       cycles after a 511 to 512 step, 0.96, 1.02 and 0.14% at tt, 0.33, 1.06 and 0.35% at ss and 1.35,
       0.83 and 0.02% at ff, and the model adds it to the ring's period.
   * - RV8
     - medium
     - Statements that the files contradicted: DR5's status, DR1's start phases, DR2's replica aim, and
       the widest fine step at ss.
     - Correct them, and write each status from the run that made it.
     - Reading this table and the failure notes against the runs.
     - closed for the four statements named: DR5 and DR1 now give their runs, DR2 gives the replica's aim at the crossing, and the
       fine-step note names both runs.
   * - RV9
     - low
     - The detector, divider and clock buffer decks set supply and passive spread again after signoff's
       header.
     - Take supply, temperature and passive spread from the header alone, and print the supply
       measured.
     - The benches print the supply that they measured.
     - closed: the clock buffer and detector benches take them from the header alone and print 0.665 V
       at ss (``signoff sim`` of each bench at ss). The divider deck was replaced by a command bench
       that writes its decks on the header and prints the header's supply.
   * - RV10
     - high
     - DCLK clocks the detector while DIVCLK and DIVCLKB drove only its input pair and two dummy
       inverters sized for an older detector, so the two clocks carried unequal loads.
     - A second, dummy detector is clocked by DIVCLK with DCLK and DCLKB on its input pair, and the
       divider's old dummies are gone. Each clock carries one detector clock and one input gate,
       whatever the detector's sizes.
     - Skew bench of two identical replica paths wired to the two detectors as in the core
       (``detector_clock_skew``, a project row, at most 0.3 ps). Loop residual and spur rows.
     - met: 7.6e-7, 1.1e-6 and 1.2e-5 ps at tt, ss and ff in the CI run named in the README, zero by
       symmetry. With the old loads
       the same deck gave 0.97, 1.17 and 0.88 ps, not the 2.79, 3.71 and 2.31 ps of the review's deck,
       so this load explains only about 1 ps of the loop's drift a cycle. The detector's balance
       moved 0.8 to 1.0 ps later with the dummy (detector bench, tt, ss, ff). The run from lock now
       reads the residual at the whole core's own detector balance, and gives 1.40 ps a cycle at tt in
       the CI run named in the README.
   * - RV11
     - high
     - The model's detector offset was assembled from three separate runs and sat 10.6 and 14.2 ps
       early of the null at tt and ff, where the whole transistor loop settles late of it.
     - The model bench finds the detector's balance in one deck of the whole transistor core (real
       detector on DCLK, real divider counting the injected crossing, phases stepped over the null),
       against the null of the correction curve at the loop's spacing. The run from lock prints the
       same offset (``offset_ps``) and the offset that its drift and beta imply.
     - Model bench offset at every corner. Loop bench run from lock at every corner.
     - compared at every corner in the CI run named in the README. The run from lock gives 1.59, 2.38
       and 0.94 ps at tt, ss and ff from the phase after the pulse less the null, and 0.94, 2.36 and
       0.33 ps from its drift and beta. The model bench gives 1.72, 2.59 and 0.14 ps, each the middle
       of a bracket 1.07, 0.97 and 2.13 ps wide. The phase readings lie 0.13, 0.21 and 0.80 ps from the
       model bench's figures and inside its bracket at every corner. The readings from drift and beta
       lie inside the bracket at ss and ff, and 0.24 ps below it at tt, where they differ from the
       phase reading by 0.65 ps (0.61 ps at ff, 0.02 ps at ss). The settling run's detector path
       balances 1.48, 1.95 and 2.29 ps after the null. An earlier rerun of the model bench's ss balance
       deck with every edge 24 ns later gave the same 2.59 ps.
   * - RV12
     - high
     - The settling run's ring model takes the injection more weakly than the transistor ring, so at
       ss it settled at another code than the whole transistor loop.
     - The loop bench stops when the settled code is more than 2 LSB from the core's zero-drift code
       plus D / (16 LSB), and warns when it lies more than 2 LSB from the whole core's balance (RV16).
       A fit of the model's node and threshold to the corner's curve was tried and dropped. The
       settling run's ring is now a phase that takes the corner's transistor curve itself.
     - Loop bench settled-code check at every corner. ``make loop-whole CORNER=ss`` (stopped at 252 ns
       in this revision).
     - open: in the CI run named in the README the settled code is within 2 LSB of the code that its
       own detector offset gives at every corner (385 against 385.20, 548 against 548.57 and 657
       against 658.25 at tt, ss and ff). It is within 2 LSB of the whole core's balance at tt and ss
       (384.0 and 549.5) but 6.5 LSB off at ff (650.5), where the settling run's detector path balances
       2.29 ps after the null and the whole core's 0.94 ps (RV11). The whole transistor loop at ss on
       the earlier bank stopped at 252 ns (``doc/failures/loop-handoff.md``). On the new bank (``make
       loop-whole CORNER=ss``, presets coarse 10 and fine 550) it stopped at 264 ns on a time step at
       the INJ_EN code buffer again. From 226 to 258 ns its fine code sat at 549, 1 LSB from the two-run bench's
       548, with 0.7 to 1.2 ps of drift a cycle, and the lock flag was not yet asserted.
   * - RV13
     - medium
     - The injection null depended on the bench (single pulses or pulses four ring periods apart), which
       left 2 to 4 ps of the residual budget ambiguous.
     - One correction procedure (``benches/correction.py``) with pulses 16 ring periods apart at the
       ring bench's code for 4.0 GHz serves the model bench and the loop bench.
     - Model bench and loop bench nulls.
     - closed for the model and loop benches: the model bench's null is 41.02, 52.65 and 31.98 ps after
       REF at tt, ss and ff in the CI run named in the README, the same as the loop bench's in that run,
       against 38.2, 50.3 and 30.1 ps from single pulses and 41.1, 54.6 and 32.1 ps from pulses four
       periods apart before. The injection bench still reads its own single-pulse curve.
   * - RV14
     - medium
     - The supply row has about 20% margin at tt and ss on the whole core and no figure at ff or at the
       crossings, and a start on the early side of the correction curve pulls in slowly with the
       codes frozen.
     - Measure the row from a settled lock at every corner and at ss, -40 C, 0.665 V. Where it misses,
       lower the ring's supply sensitivity or widen the correction curve.
     - Supply bench at tt, ss and ff in CI, and once at ss, -40 C, 0.665 V.
     - closed by the supply bench, which runs from a settled lock (the phase spreads by at most 0.26 ps
       over the last four cycles before the ripple) and reads 52.73, 59.07 and 50.25 ps pp at tt,
       ss and ff with no slip (CI run named in the README). The slow and cold crossing is RV15.
   * - RV15
     - high
     - The supply row misses at the slow and cold crossing (65.1 ps pp at ss, -40 C, 0.665 V on a
       ring-and-injection deck from a settled lock) and has 7% margin at ss. The model's supply figure
       is the phase before injection once a cycle, not every CLKOUT edge.
     - Build the supply bench as that ring-and-injection deck, and lower the ring's supply sensitivity
       or strengthen the early side of the correction until the crossing holds with margin.
     - Supply bench at tt, ss and ff, and once at the slow and cold crossing.
     - open: the supply bench gives 52.73, 59.07 and 50.25 ps pp at tt, ss and ff (CI run named in
       the README), so the row holds there with 1.6% margin at ss, and 68.55 ps pp at ss, -40 C, 0.665 V
       (``make supply-crossing``), against 60 ps. The stretch row is missed everywhere. The ring's supply
       sensitivity there is 0.181 %/mV (``make tuning-crossings``). A ring fed through PMOS headers from a
       bias that follows neither supply nor temperature reached 0.060, 0.096 and 0.060 %/mV at tt, ss and
       ff and 0.076 %/mV at the crossing in trial decks, but broke the fine pull-up bias, CLKOUT's duty
       cycle and the injection bench's start, and was not taken (attempt 1,
       ``doc/failures/supply-crossing.md``). With those neighbours moved onto the ring node the supply bench
       gave 26.46 ps pp at the crossing, but the fine carries into the unit bits turned negative and the
       injection's late side fell to 10.3 ps (attempt 2). A stage with MOS capacitors on each node, kept on
       VDD, gave 0.132 %/mV and 48.36 ps pp at the crossing with the ring bench rows met at ss and ff, and
       is to be taken into the design with the model and the injection nulls measured again (attempt 3).
       The model's ripple figure is now named as the ring's phase before injection and kept out of the
       supply row.
   * - RV16
     - high
     - The loop bench read the residual at the settling run's code, and its code check compared that
       code with what the settling run's own detector balance asks for. At ff the settling run's
       detector path balanced about 2 ps later than the whole core's, so the run from lock started off
       the core's equilibrium and the 10 LSB sign-check step (2.3 ps of drift a cycle at ff) did not
       bring the detector to early.
     - The run from lock walks the fine code one LSB a cycle toward the whole core's own detector call
       until the call has reversed twice, holds the mean of the two reversal codes (rounded half up)
       for five cycles and reads residual, spur and power there. The settling run's code is compared
       with that balance code, and both residuals are printed. The sign-check step is about 4 ps of
       drift a cycle at the corner's measured slope, and the sign is read three and four cycles after
       each step.
     - Loop bench at tt, ss and ff.
     - met: in the CI run named in the README the rows are read at the whole core's own balance at
       every corner. The run from lock starts at the core probe's zero-drift code with REF on the
       curve's null, and at the first reference edge the ring sat 4.8, 8.1 and 1.5 ps early of the null
       at tt, ss and ff before the injection pulled it in. The search took 10, 12 and 9 cycles, the
       balance lay at 384.0, 549.5 and 650.5, and the held code was 384, 550 and 651. There the
       residual is 1.40, 1.82 and 0.28 ps (at most 4), the spur -46.5, -42.5 and -61.3 dBc (at most
       -35) and the power 1.56, 1.13 and 2.28 mW (at most 6.5 at tt). The sign check passed at every
       corner. Steps of 11, 7 and 17 LSB (4.12, 4.04 and 3.98 ps of drift a cycle) gave 4.87, 5.73 and
       4.22 ps of late drift after the step up and 3.03, 2.22 and 3.59 ps of early drift after the
       step down. The settling run settled +1.0, -1.5 and +6.5 LSB from the balance, with its own
       residual at 1.71, 1.74 and 1.95 ps, and at ff the bench prints a warning that its detector
       balanced 2.29 ps after the null and the core's 0.94 ps.
   * - RV17
     - high
     - After calibration the fine reach cannot follow temperature. The ss codes of the loop move by
       about 424 MHz between 125 C and -40 C, against about 280 MHz of fine reach above that code.
     - A coarse hand-over in lock, which steps the coarse code when the fine code nears a rail and
       moves the fine code by the coarse step's measured equivalent, with a model ramp case.
     - Model ramp case (review case R1) in the logic bench, and the RTL calibration test.
     - open: the hand-over is not built. The header ring tried under RV15 moved by 1.1% between 125 C
       and -40 C at its ss codes, against 10.6% for the ring in the design, but was not taken.
   * - RV18
     - medium
     - The README gave several figures twice with other values, mixed runs in one table, and described
       the lock-transient plot at a code that the loop no longer settles at.
     - One results table per level from one CI run, each figure once with its run, limit and source.
       Bench method is in the bench note (``doc/benches.md``), and run history stays in git and the
       failure notes.
     - Reading the README against the bench logs of the CI run named in the README.
     - met: the README has one results table each for the blocks, the loop and the model, all from the
       CI run of commit 161055d, and each figure in them was read against that run's bench logs. The
       lock-transient plot is redrawn from that run's settling run at tt.
