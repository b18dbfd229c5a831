# Design failures

These notes record the design failures met while building the first loop, with the runs that showed them and what was changed.

| File | Block | Summary |
| --- | --- | --- |
| ring-start-drift.md | Ring | Slowly settling bank nodes moved the ring period for nanoseconds after start-up |
| ring-supply-sensitivity.md | Ring | The stacked stage gave 0.169 %/mV, and single devices still miss the 0.12 %/mV budget |
| supply-crossing.md | Ring, supply bench | 68.55 ps pp at ss, -40 C, 0.665 V against 60 ps; a header ring (26.46 ps) broke the fine bank and the injection, and a stage with MOS capacitors (48.36 ps) is to be taken in (open) |
| bank-carries.md | Ring | Carries estimated from bit weights came out wide in the coarse and fine banks |
| ring-bench-loads.md | Ring bench | Ideal loads and a high start put the ring bench's codes 40 LSB off the whole core |
| fine-carries-crossings.md | Ring | Fine carries trimmed at tt reached 1.68 MHz with passives against transistors |
| bank-x-settling.md | Ring | Off coarse cells' X nodes settled over tens of ns through a 60 nA pull-up, and the ring's period crept after every start |
| bank-lag.md | Ring | After a fine carry the ring runs several LSB slow for about three reference cycles, and the model now carries it |
| fine-carry-mismatch.md | Ring | Over 32 mismatch seeds the 511/512 carry falls to -0.012 MHz at tt and -0.058 MHz at ff (open) |
| ring-range-ff.md | Ring | With every cell on, the ring ran at 3.51 GHz at ff, above the 3.0 GHz lower limit |
| code-buffer-runtime.md | Ring and injection benches | Code buffers and a 0.5 ps step made the block benches too slow |
| injection-switch-weak.md | Injection path | The first 16-fin switch gave beta = 0.27 |
| gated-half-starts.md | Injection path, loop bench | Starts in the N1-gated half of the period settle slowly |
| injection-early-side.md | Injection path | The early side holds 8.2 ps at tt against 15 ps, and two attempts fell short (open) |
| stale-ring-data.md | Injection and loop benches | Benches ran on ring netlists or codes from another ring version |
| crossing-comparator.md | Divider | The crossing comparator was slow and its delay followed the ring edge rate |
| replica-offset.md | Injection path, divider | The pulse replica, flop replica and divider outputs did not match the divider path |
| detector-clock-load.md | Detector, divider | DCLK carried the detector clock and DIVCLK only its input pair and dummies sized for an older detector |
| divclk-edge-zero.md | Divider | DIVCLK would rise on edge 0 without an arming latch |
| divider-restart-edge.md | Divider | SYNC's fall raced the injected crossing, so the divider counted from the next one |
| signoff-timestep-aborts.md | Divider and detector benches | Runs voided by "timestep too small" at the operating point and at the stop time |
| deck-temperature.md | Divider and detector benches | A `.temp` line in the deck overrode the corner temperature |
| deck-parameters.md | Detector and clock buffer benches | vdd, cscale and rscale were defined again after the header |
| edge-counts.md | Measurement | Start-up pulses, failed measures and a zero-crossing phase shifted edge counts |
| strongarm-late-input.md | Detector | A late input overturned the StrongARM decision |
| detector-balance-point.md | Detector | The balance point lies several picoseconds after the CLK edge |
| control-vectors.md | Detector bench | Bisection state held in `let` vectors was lost after each run |
| clkbuf-ss-edges.md | Clock buffer | Edges at ss were 27.9 ps against a 20 ps target |
| cosim-outputs-stuck.md | RTL, cosim | Late reset, a missing image and an unknown ratio left logic outputs stuck |
| tb-sequence-false-failures.md | RTL testbench | An Icarus `$isunknown` fault and two wrong expectations gave false failures |
| gear-limit-write.md | RTL, cosim | A control write of 0x0007 would have set the gear limit to 0 |
| frame-sign-alias.md | RTL | The detector's frame sign aliased at a rail, so an unreachable target did not set cal_fail |
| frame-restart-bias.md | RTL | The divider restart's delay biased the frames, which ended 16 LSB off at N = 12 |
| wrdata-tables.md | Measurement | wrdata tables with repeated time columns or repeated instants |
| hann-window.md | Measurement | The Hann main lobe hid the reference spur in short windows |
| loop-runtime.md | Loop bench | The whole transistor loop needed over two hours a corner |
| ring-model-injection.md | Loop bench | The settling run's ring model gave beta 0.21 against the transistors' 0.52 at tt, until its ring became a phase that takes the transistor curve |
| loop-decks-ff.md | Loop bench | The divider-fit deck had no operating point at ff, and KLU failed in the settling deck and in one whole-core operating point |
| bridge-stall.md | Loop bench | ngspice stalled at the bridges from the logic to the transistor inputs |
| settling-run-no-lock.md | Loop bench | The behavioural ring of the settling run either ignored the fine code at a 2 ps step or was dragged through the pulse |
| settling-run-offset.md | Loop bench | The settling run balanced about 10 LSB below the transistors until its model divider took the bridges' delay into account (open at ss) |
| dr1-start-phases.md | Loop bench | Settling runs from the DR1 start phases lock at tt since the retreat, but the one from -60 ps settles after 496 ns (open) |
| cold-start-stranded-code.md | RTL, model | Gear 0 runs tens of LSB past the code while the phase crosses the curve's weak side, and lol follows |
| manual-start-weak-side.md | RTL, model | Manual starts on the injection's weak side overshot in gear 0 and latched lol before lock, until a one-sign run before lock retreated to gear 0 |
| logic-bench-divider-edge-zero.md | Logic bench | The plant's divider rose on the reload edge, so every slow ring counted as fast in the frames |
| tracking-bandwidth-tt.md | Loop model | The model on the measured tt parameters gives 2.14 MHz of tracking bandwidth against 2 MHz |
| model-measured-table.md | Loop model | The lock-code search saw only the measured coarse codes, and a ripple slip stopped the model bench (fixed; the slip itself open) |
| model-detector-offset.md | Model bench | The detector offset summed three partial runs and sat 10 ps early of the null, and the null came from pulses four periods apart |
| ff-unit-cell-ring.md | Model, loop and divider benches | Four ff decks failed on the unit-cell ring: two start-ups without an operating point, a start-up PULSE edge and a divider free run too far off |
| loop-handoff.md | Loop bench | The run from lock started off the settling run's lock at tt and ff, and the ring's period crept while it ran at ss (mended in the bank cells) |
| ci-time.md | Loop bench, CI | CI passed its two hours once the run from lock searched for the balance, because every part of the loop bench waited for the one before, and again on 7c88153, mended by a merged view of the fine bank's unit copies in the benches |
| manual-start-lock-time.md | Logic, model | Starts outside the injection's reach locked in up to 864 ns, and the model's curve and detector hid it; a sweep that returns to its start mends it |
