# Handoff from the settling run to the run from lock

## Cause

The run from lock starts the transistor core at the settling run's code and phase, so it only measures the lock if the two runs agree on the code that drifts D = t_os beta / (1 - beta) a cycle. Four things broke that agreement on the re-centred pulse replica. The figures come from loop bench runs outside CI (`signoff sim signoff/alginjectclock.toml loop` at each corner, schematic-level ngspice).

- At ff the core probe found no operating point and started from its .ic with uic, while the run from lock found one. After the same 14 ns the probe ran 250.221 ps at fine 472 and the run from lock 249.815 ps at fine 457, which is 27 fs a LSB against the ring bench's 14.8. The settled code then drifted 3 ps a cycle early on transistors, the detector called early after the +10 LSB step, and the sign check failed.
- The settling deck had lost the pulse generator and the switch when its ring became a phase, so REFB carried less load than in the core. At tt the settling run balanced at -1.06 ps from the null while the model bench's whole-core deck balanced at +1.29 ps, and in the run from lock the +10 LSB step did not bring the ring past the core's balance in the first cycle, so the sign check failed. Putting the two blocks back moved the settling run's balance by only 0.08 ps.
- The settling run still balanced at -1.05 ps at tt, about 2.3 ps early of the core, with the divider's output stage in the deck. The divider's input stage fires 27.85 ps after a free crossing but 24.2 to 25.3 ps after an injected crossing within 1.2 ps of the null (the curve's run through the null at tt with the stage's output saved), because the switch pulls N2 and N3 together. The model's crossing is the free line after the pulse, so its DIVCLK came about 2.9 ps late.
- At ss the core's DIVCLKB falls 1.9 ps before DIVCLK rises (core probe at fine 482), and the detector's input pair compares the two. The divider model's outputs switch together, so its delay is now taken to the crossing of DIVCLK and DIVCLKB (73.05 ps at ss, against 74.96 ps to DIVCLK's mid-point).

## Fix

- A run from lock starts as the core probe did, from .ic with uic when the probe needed it.
- The settling deck carries the code buffer and the pulse generator again, with the injection switch's gate on PULSE. With the whole switch between the model's ideal ring nodes, an ss run stopped on a time step.
- The core probe runs REF from 4.5 ns with INJ_EN low, so the transistor divider counts the free ring in its real loads, and the divider model takes its delay from there, less what an injected crossing gains at the divider's input stage, read at the null in the curve's run through the null.
- The divider model's output drives the divider's own output stage, now a subcircuit of its own (`divider_out`), so DIVCLK and DIVCLKB reach the detector with the core's edges.

## The creep at ss

The ring's period crept for tens of nanoseconds after a start, as the coarse cells that are off settled through their subthreshold pull-ups. At ss the run from lock, with its code held, drifted 0.26 ps a cycle at the first reference edge and 3.17 ps five cycles later, so its cycles 2 to 5 were read while the period still moved, and the core probe's period at 14 ns was short of the running ring's.

With the fixes above, tt and ff met the loop rows in CI (commit 7ff565a). At ss the settling run settled at fine 499, 0.17 LSB from the expected code, and the run from lock drifted 3.12 ps a cycle at the first edge and 6.02 ps at the sixth, so the -10 LSB step still left it 0.62 ps late a cycle and the sign check stopped the bench. At commit d7df308, whose divider model lacked the injected crossing's gain, the same run settled at 491 and its drift rose from -1.55 to 1.36 ps over the same cycles, which passed. Whether the ss rows passed therefore depended on where the creep left the ring, not on the loop.

The creep was mended in the circuit (`bank-x-settling.md`): the coarse pull-ups now carry about 0.9 uA a fin and are binary with their capacitors, so an off coarse cell's X settles with a time constant of about 1 ns. With that, the loop bench at ss (`make loop CORNER=ss`, schematic-level ngspice) settled at fine 548 against 548.57 expected, and the run from lock met the rows: lock in 20 ns, 0.64 ps of residual drift, -48.6 dBc of spur and 1.13 mW, with the drift after the +10 and -10 LSB steps at +6.32 and -5.06 ps a cycle, and its two readings of the detector offset at 1.43 and 0.84 ps. The ring bench's code at 4.0 GHz and the core probe's then agreed at ss (fine 546 for both).

## Open at ff

In the CI run of commit b2cfbb0, with the mended coarse bank, tt and ss met the loop rows and ff stopped on the sign check. The settling run at ff balanced its detector 2.29 ps after the null and settled at fine 657 (658.25 expected from that balance). The model bench's whole-core deck at ff balanced the transistor detector at 0.14 ps, between phases at -0.93 and +1.20 ps, against 1.39 ps before the bank changed, while the settling run's balance stayed at 2.29 ps. The run from lock therefore sat 2.42 ps after the null, about 2 ps late of the core's balance; the -10 LSB step moved the drift by only 2.3 ps at ff's 14.6 fs LSB, and the detector still called late in the two cycles that the sign check reads.

In the whole-core deck, DIVCLK rose 42.2 to 42.7 ps after the phase after the pulse near the balance, against 41.4 to 41.8 ps before the bank changed. One reading, not tested, is that the coarse cells' X nodes now recover from the injection within the window from which the phase after the pulse is extrapolated, so that phase and the crossing that the divider counts no longer differ by the same amount in the core as in the curve's runs from which the settling run's divider model takes its gain. The settling run's divider model would then need its gain from the whole core's own balance deck rather than from the curve's run through the null.

The whole transistor loop at ss (`make loop-whole CORNER=ss`, old pulse replica, presets coarse 9 and fine 500) stopped at 252 ns with "timestep too small" on the gate of the INJ_EN code buffer. Up to there its fine code went from 500 to 490 and back to 498, still moving, the lock flag was not asserted, and it drifted 4.9 to 5.0 ps a cycle at fine 498. The two-run bench on the same netlist settled at fine 494 with the lock flag at 24 ns. The two forms therefore disagree at ss by at least 2 to 4 LSB, and the whole loop had not settled when it stopped.

On the strengthened coarse bank the same target (`make loop-whole CORNER=ss`, presets coarse 10 and fine 550) stopped at 264 ns with "timestep too small" on the gate node of the INJ_EN code buffer, the node class of the first stop. Read from its table up to there: the code was held at 550 until DIV_SYNC's release near 82 ns, then moved between 547 and 551, and from 226 to 258 ns it sat at 549 with 0.7 to 1.2 ps of drift a cycle, against 548 in the two-run bench; the lock flag was not asserted before the stop.

## Reading the rows at the core's own balance

The cause of the ff stop lay in the bench. The run from lock held the settling run's code, so it read the
residual at a code that the settling run's detector path chose, and the 2 LSB code check compared that code
with what the same detector path asks for. Neither could see that the whole core's detector balances
elsewhere.

The run from lock now finds the core's balance itself. A small controller in d_cosim (`benches/balance_search.sv`)
takes REFB and the core's EARLY, holds its start code for two cycles, then moves the fine code one LSB
a cycle toward the detector's call until the call has reversed twice, and holds the mean of the two reversal
codes. Residual, spur and power are read there. The sign-check step is 4 ps of drift a cycle at the corner's
measured slope (10, 6 and 17 LSB at tt, ss and ff on the slopes of the last CI run), and the sign is read three
and four cycles after each step. On a linear plant with the ff figures the held code lies within 1 LSB of the
balance (`make test-rtl-balance`).

The first version of the controller assumed that REFB rises half a cycle after REF, as an inverting buffer
would give. refbuf does not invert, so REFB rises just after the reference edge, while EARLY still holds the
decision on the edge before, and the controller also counted REFB's start-up edge at time zero. A short run of
the deck at tt with the search cut to three cycles showed the first step one cycle early. The controller is now
armed just before the first reference edge, and the bench reads each step's decisions on the edges that follow
it.

The start code was first the settling run's. It is now the core probe's zero-drift code, so that the run from
lock no longer waits for the settling run (`doc/failures/ci-time.md`).
