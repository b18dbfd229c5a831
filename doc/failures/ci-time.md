# CI past its two hours once the run from lock searched for the balance

## Cause

CI on commit 5ff17c2 did not finish within its 7,200 s. That commit's run from lock walks the fine code to the
whole core's own detector balance before it reads the rows and checks the sign, which takes about 29
reference cycles on transistors instead of the ten or so of the run it replaced. At ff the loop bench
(`signoff sim`, schematic) then took 77 minutes of wall time, with 2,457 s of CPU in the run from lock alone,
on a day when the machine ran about twice as slowly as in the CI run of commit b2cfbb0 (the code search took
455 s of CPU against 226 s).

The bench's parts ran one after another: code search, core probe (with the correction curve beside it),
settling run, then the run from lock, which took its start code, the locked phase and the reference's lag from
the settling run. In a clean-clone rehearsal of 5ff17c2 the first eight bench runs to start were the ring at
tt, ss and ff, the model at tt, ss and ff and the loop at tt and ss, so the loop at ff began only when a ring
run ended, about 40 minutes in on that day, and its whole chain came after that.

## Fix

The run from lock no longer needs the settling run:

- It starts from the core probe's zero-drift code, which the staircase then walks to the balance as before.
- Its reference is aimed at the correction curve's null instead of the settling run's locked phase, and the
  injection pulls the ring in from wherever the first edge finds it (see the placement error below).
- REF's lag behind its source is read in the core probe, which drives REF through the same source into the
  same core, instead of in the settling run.

So the settling run now runs in a second process, in its own folder, beside the run from lock, and the bench
waits for both before it compares the settled code with the balance. The critical path of the bench loses the
settling run (about 570 s of CPU at each corner in the CI run of b2cfbb0). The residual at the settling run's
code, read over the run from lock's first two cycles, is no longer printed, because those cycles now hold the
zero-drift code while the placement settles; the settling run's own residual over its final 32 cycles
(`settle_residual_ps`) still is.

## Check

Loop bench at ff (`signoff sim signoff/alginjectclock.toml loop --corner ff`, schematic), on this machine
with the ring and model benches at tt running beside it: 38 minutes of wall time from start to end, against 77
before. The staircase found the same balance as before, 650.5, in 9 cycles instead of 15, because it starts 0.5
LSB from it instead of 6.5; the run from lock took 23 reference cycles and 1,323 s of CPU. Residual 0.28 ps,
spur -61.3 dBc, power 2.28 mW, sign check passed (4.22 ps late a cycle after the step up, 3.59 ps early after
the step down). At the first REF edge the ring was 1.54 ps early of the null. The settling run, beside it, settled
at 657 (6.5 LSB from the balance, as before) in 625 s of CPU.

`.ci/run` on a clean clone of commit f31f6db with an empty HOME then took 67 minutes on this machine and ended
SIGNOFF OPEN with lock, residual and spur met at tt, ss and ff. The loop bench took 44, 47 and 38 minutes of
wall time beside the other benches, and the loop at ff again started only when the ring at tt ended, 26
minutes in, so the loop at ff and the divider at ff (34 minutes) closed the run together.

The placement on the null is not exact. At the first reference edge the ring sat 4.8, 8.1 and 1.5 ps early of
the null at tt, ss and ff. The core probe and the run from lock free-run from the same start, but the probe's
divider counts from 4.4 ns while the run from lock holds it in SYNC until just before its first edge, which
may account for the gap; this was not tested. At ss the staircase climbed while the ring pulled in and its
first reversal came at 552, two codes above the held 550, where the call then settled late. A run from
lock whose free run matches the probe's (REF running and the divider counting from the probe's time, INJ_EN
rising just before the aimed edge) would remove this, and has not been tried.

## With the supply and mismatch benches

CI on a clean clone of commit 161055d took 94 minutes, over the 90 that we aim at and under the 120-minute
limit. The supply and ring_mismatch rows come right after the ring bench's rows, so their six runs take six of
the eight workers first. ring_mismatch runs two ngspice processes at a time, so ten runs shared the eight cores
for 21 minutes. The ring bench then took 30 to 31 minutes, the loop started 31 to 35 minutes in, and the divider
at ff, last in line, started at 58 minutes. Open: the ring bench's fine bisection can read the period line (3
runs for 10), and the mismatch and supply benches each repeat a code search of about 5 CPU minutes.

## Past two hours again on the run of 7c88153

The CI run that judged commit 7c88153 did not finish within its 7,200 s, although the same `.ci/run` on a
clean clone had ended here in about 112 minutes, 6,669 s of it in the spec check. The margin was gone: the
benches' CPU had grown with the supply and mismatch benches, and every ring, core and injection deck carried
the fine bank's 93 unit copies, 186 of the devices that each ngspice run integrates.

Fix: the benches include a merged view of the ring (`benches/merged_ring.py`), in which the copies of one
fine bit on one ring node run as one bank cell with m on its devices and its capacitors multiplied. The
product netlist keeps its copies, and the mismatch seeds keep every copy. One ring deck at tt ran in 28 s of
CPU against 48 s with crossings within 2e-6 ps of the whole ring. The six benches at tt then gave the same
figures as before, and the loop's run from lock took 1,076 s of CPU against 1,585 (`doc/benches.md`, Run
times).

## Longer again with the whole-period curve and the weak-side run

The clean-clone CI run of commit 1e3d383 took 81 minutes against 60 for 9c90ffe, with 1,016 u of bench CPU
against 689 u. The correction curve's far train adds about 230 s of CPU a corner to both the model and the
loop bench, and the loop bench at tt runs a second settling run from -60 ps in a third process (about 760 s).
That accounts for about 2,100 s of the 10,300 s added. The rest is spread over benches that did not change
(divider 173 u against 98, ring 81 against 52), and we have not found its cause. No other run shared the
machine. It is open under ci-time.
