# Settling run does not lock

## Cause

The settling run of the loop bench replaces the ring with a behavioural model, and its lock depends on how
that model takes the injection pulse. Two forms of the model were run at tt, both schematic-level ngspice
with the transistor injection and detector path and ilcm_ctrl in d_cosim:

- Stages with a sharp threshold (gain 20) and a stiff drive (8) swing rail to rail and locked in phase within
  ten reference cycles. At a 2 ps time step, however, the model's period moved by 0.037 ps for 10 fine LSB
  where its fitted line asks 0.24 ps, so the phase hardly followed the code. The detector then gave one sign
  for 120 cycles at gear 5 and the logic never asserted lock in 180 cycles.
- Softer stages (gain 6, drive 4) follow the line to 0.01 ps at the same step, but swing only from 0.12 to
  0.64 V. With them the pulses drag the phase through the whole period instead of holding it, the detector
  calls late, the tracking lowers the code by 20 LSB and the ring slips by whole periods (CI run, and the five
  start phases of `make dr1`).

## Fix

The ring model has the sharp stages again, and every deck that holds it runs at a 1 ps step. The fit now
also corrects the model's slope at that step, from two free runs 64 LSB either side of the centre code, and
the bench stops when the period is off by more than 0.1% or the slope by more than 5%. At 1 ps the
uncorrected model gave 23.945 fs per LSB between codes 447 and 527, against 23.946 fs from the ring
bench, and at 2 ps 22.1 fs.

In a loop bench run at tt (`make loop`) the settling run then locked: the phase stayed within 5 ps of its
final value from 32 ns after the first injection, the logic asserted lock at 562 ns, and the fine code
settled at 446 and 447, 2 LSB below the code at which the free-running core meets 4.0 GHz. The run took
3,037 s of CPU. It came before the slope correction, which at 1 ps has almost nothing to correct. What the transistor run from lock then showed is in `settling-run-offset.md`.

A settling run at a 2 ps step, with the slope fitted at that step (23.94 fs against 23.95 fs), also locked,
in 16 ns and 1,595 s of CPU, but its fine code settled at 454 with the same locked phase. The transistor parts
of the run move with the step, so the bench keeps 1 ps.
