# Tracking bandwidth over 2 MHz at tt

## Cause

The model bench at tt (`make model-params CORNER=tt`) gave a tracking bandwidth of 2.14 MHz against the 2 MHz
limit, where the typed-in tt parameters had given 0.39 MHz and the measured ss parameters give 1.22 MHz. The
measured tt file differs most from the typed-in one in its bank lag (196 ps against 8 ns), its detector offset
(-10.6 ps against +2.7 ps) and its detector noise (10 fs against 300 fs rms). Which of these moves the
bandwidth has not been found yet.

## Fix

Open. The model is to be rerun on the tt file with each measured parameter replaced by its typed-in value in
turn, and the detector offset checked against the whole transistor core first.
