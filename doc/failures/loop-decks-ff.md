# Loop decks at ff

## Cause

At ff the loop bench stopped in its divider-fit deck, because the operating point failed with "trouble with node ratio0". That deck clocks the transistor divider with the behavioural ring, and holds the ratio and fine codes through 1 kohm. The divider bench had met the same failure at ff (`signoff-timestep-aborts.md`), so every later loop deck had also gone unchecked at ff.

KLU brought two more failures:

- In the settling deck, a 20 ns run at tt stopped at 12.0 ns with "timestep too small" on a node of the kit code buffer that drives INJ_EN, on a falling edge of REF. The same deck with the sparse solver ran through.
- In the deck of the whole transistor core, KLU's operating point failed at ff for the core probe at coarse 43 and fine 582 (gmin and source stepping both failed). The sparse solver's operating point converged on the same deck. KLU's converged in the whole loop deck at coarse 43 and fine 517, and in the run-from-lock deck at coarse 31 and fine 512.

## Fix

The divider-fit deck now starts with `uic` from the ring's initial state, as the divider bench does. SYNC holds the divider until 3 ns and the delay is read after 6 ns, so the start-up is never measured. At ff it then ran and gave 43.14 ps of clock-to-output (loop bench at ff, `LOOP_SETTLE_ONLY`).

The settling deck keeps the sparse solver. The decks of the whole core use KLU, and a run whose operating point fails is repeated once with the sparse solver (the first log is kept as `NAME_klu.log`). `make loop-whole` does the same.

The other loop decks keep their operating points, which converged at ff in these runs:

| Deck | Run at ff | Result |
| --- | --- | --- |
| ring fit | loop bench at ff | 12 runs, period error 0.008%, slope error 0.089% |
| core probe, 20 ns, sparse solver | loop bench at ff | ran, core period 251.034 ps at fine 582 |
| core probe, 14 ns, KLU then sparse | `make loop-whole CORNER=ff WHOLE_NS=1` | KLU's operating point failed, the sparse run gave 251.031 ps |
| run from lock, KLU | 3 ns copy of the deck at coarse 31 and fine 512 | ran, with gmin stepping in the operating point |
| settling run | 12 ns copy of the deck | ran, with gmin stepping in the operating point |
| whole transistor loop, KLU | `make loop-whole CORNER=ff WHOLE_NS=1` (presets 43 and 517) | ran, with gmin stepping in the operating point |
