# False failures in tb_sequence

## Cause

The first Icarus run of tb_sequence reported more than a thousand unknown-output failures while every output was known. In Icarus 13.0, `$isunknown({b, a})` returns 1 for a fully known concatenation, though it is correct on a plain vector.

Two expectations were also wrong. A disable takes effect one edge after the control write, like a start, because the sequencer acts on the registered enable bit. In the late-reversal case the early pattern began one decision later than intended.

## Fix

Both testbenches use the reduction `^vector === 1'bx` instead of `$isunknown`, and it was checked on known, x and z inputs. The two expectations were corrected and the RTL was kept.

The testbenches catch these mutations of the RTL: HOLD_CYCLES 2, SYNC_DELAY 15, the sign of the step, LOCK_CYCLES 63, ONE_SIGN_LIMIT 127, GEAR_DWELL 7, RAIL_MARGIN 2 or 9, an off-by-one upper rail and an rdata register without reset.
