# Control write clearing the gear limit

## Cause

The first cosim wrapper wrote 0x0007 (enable, start, manual) to the control register. That write also sets the gear limit field (bits 6:4) to 0, and the loop would have stayed at gear 0 and not reached lock. This was found by reading the wrapper before the first cosim run, not in a simulation.

## Fix

The wrapper writes 0x0057. Every control write must carry the intended gear limit, because the field is not kept separately.
