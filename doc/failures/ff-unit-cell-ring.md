# ff decks after the unit-cell ring

## Cause

The unit-cell fine bank added 78 bank cells to the ring. The first model bench, loop bench and divider bench runs at ff on the merged blocks then failed in four places.

- The correction deck started the ring with N2 and N3 at 0.88 and 0.90 of VDD and had no operating point (`make model-params CORNER=ff`, deck correction_free). The ring bench had met the same failure with so small a gap.
- The model bench's whole-core balance deck starts with uic, and at ff PULSE crossed mid-supply once at 0.7 ps as the start settled, so it counted ten PULSE edges against nine REF edges.
- The loop bench's core probe found no operating point with KLU or with the sparse solver (CI run of the merged blocks).
- The divider bench's 2 ns free run at N = 12 left the core at 332.32 ps against 333.33 ps, more than the 64 LSB that the bench accepts in one step, and it stopped before its starts (same CI run).

## Fix

- The correction deck starts the ring as the ring bench does (0.86, 0.82 and 0.90 of VDD). The ff correction runs then converged.
- PULSE edges before the deck's settling time (1.5 ns) are left out, as its ring crossings already were.
- A loop deck whose operating point fails with both solvers is run once more from its .ic with uic. A 2 ns copy of the failed ff core probe then ran, with the ring at 250.2 ps a period. The full bench has not yet run at ff on this fix.
- The divider bench runs its free run again at the moved code, up to three times. At ff the second run gave 333.34 ps, and the bench then found 0 wrong starts of 3 (`signoff sim signoff/alginjectclock.toml divider --corner ff`).
