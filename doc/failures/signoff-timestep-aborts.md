# Block benches voided by "timestep too small"

## Cause

Signoff voids a run that ngspice ends with "timestep too small", and two block benches did so. Both are schematic-level ngspice runs under signoff.

- The divider bench failed its operating point at ff on the ring node. The stand-in ring, the regenerative comparators and the latches have no operating point that converges reliably, and dummy devices with all terminals on one rail added singular internal nodes.
- With `.tran 0.5p 8.6n 0 1p`, about half of the detector runs stopped at the stop time itself, although the waveform was complete. Changing the stop time or delmin did not help.

## Fix

The divider bench starts with uic from a fixed ring state, and the dummies in the divider are small inverters. The dummy switch of the pulse replica (all terminals on VSS) still gives the same singular-matrix warning.

The detector bench uses a maximum step of 0.8 ps, which gave no abort in 60 trial runs over offsets, presets and both polarities.
