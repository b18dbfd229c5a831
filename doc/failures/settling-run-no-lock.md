# Settling run does not lock

## Cause

The settling run of the loop bench replaces the ring with a behavioural model, and its lock depends on how
that model takes the injection pulse. Two forms of the model have been run at tt, both schematic-level
ngspice with the transistor injection and detector path and ilcm_ctrl in d_cosim:

- Stages with a sharp threshold (gain 20) and a stiff drive (8) swing rail to rail and locked in phase within
  ten reference cycles, at 62.8 ps after the reference. At the 2 ps time step, however, the model's period
  moved by 0.037 ps for 10 fine LSB where its fitted line asks 0.24 ps, so the phase hardly followed the code.
  The detector then gave one sign for 120 cycles at gear 5 and the logic never asserted lock in 180 cycles.
- Softer stages (gain 6, drive 4) follow the line to 0.01 ps at the same step, but swing only from 0.12 to
  0.64 V. With them the pulses drag the phase through the whole period instead of holding it, the detector
  calls late, the tracking lowers the code by 20 LSB and the ring slips by whole periods (CI run, and the five
  start phases of `make dr1`).

## Fix

None yet. The model must take the injection as the transistor ring does (measured beta 0.44 to 0.56 and one
restoring null) and follow the fine code at the simulation step. Either the sharp model at a 1 ps step, at
twice the run time, or a model fitted to the injection bench's correction curve. Until then the loop rows
stay open.

One run outside CI tried the first: the sharp model, fitted the same way, with the settling run at a 1 ps
step (tt, schematic-level ngspice for the transistor parts). It locked in 148 ns from the first injection,
the logic asserted lock, and the fine code settled at 444. The settling run took 1,460 s of CPU against about
760 s at 2 ps. It is not yet the loop bench's setting, and the run from lock on transistors was not made
after it.
