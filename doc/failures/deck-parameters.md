# Deck parameters after the header

## Cause

The detector bench defined vdd, cscale and rscale again after signoff's header. Signoff repeats the corner's values at the end of the deck, so the transients ran at the corner (supply_v 0.665 V at ss), but an operating-point run of the same deck could take the deck's 0.7 V. The divider bench has the same lines.

## Fix

The detector and clock buffer benches take supply, temperature and passive spread from the header alone. Both print supply_v, and the detector bench prints it from an operating point before the transients as well.
