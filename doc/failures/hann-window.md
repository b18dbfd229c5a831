# Hann main lobe hiding the reference spur

## Cause

With one reference period in the window, the sidebands fall in the bin next to the carrier, where the Hann window leaves the carrier at -6 dB. spur_dbc would then read about -6 dBc whatever the modulation. This was worked out from the shape of the window, and no short-window run was measured.

## Fix

spur_dbc needs at least four whole reference periods and uses the periodic Hann window, so that on-bin tones leave no leakage two or more bins away.
