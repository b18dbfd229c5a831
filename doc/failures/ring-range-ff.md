# All-on frequency above the range at ff

## Cause

The bank was first sized for 2.3 GHz with every cell on at tt, on the assumption that ff runs about 1.26 times faster. The ring bench at ff (-40 C, 0.735 V, capacitors -10%, schematic-level ngspice) gave 3.51 GHz with every cell on, against the required 3.0 GHz. This ring runs 1.58 times faster at ff than at tt at the same code.

## Fix

The coarse capacitors and switch fins were scaled up by about 25%. All-on is now 1.88 GHz at tt and below 3.0 GHz at ff. The coarse step at 4.0 GHz grew from 85 to about 105 MHz, and the fine range now spans fewer coarse steps.
