# Edge counts shifted in the measurements

## Cause

Three measurements counted edges from the wrong start.

- At ss the flop replica gave one pulse during start-up with uic, and its rising edges counted from time zero were shifted by one. The clock-to-Q came out near -3.9 ns (divider bench, schematic-level ngspice).
- A crossing beyond the end of the run returned -1 and shifted the edge count in the same way.
- While the sign-flipped settling test of the measurement helpers was being built, a lock phase crossing zero against the reference edge gave one cycle with n - 1 ring edges. One injected edge fell just before the reference edge and the next one just after, and that cycle counted as unlocked although the phase was small.

## Fix

Each replica edge is taken after its own DREF edge, Q is checked to stay low between pulses, and every failed measure is counted in measure_failures.

The settling test uses a 40 ps settled offset, so the crossing happens early, before the lock cycle. In the loop run the reference edges passed to lock_time and residual must lead the injected ring edge by a clear margin (REF and DREF do, through the buffer and pulse delay). Otherwise both report a false loss of lock.
