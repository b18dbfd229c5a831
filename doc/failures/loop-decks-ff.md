# Loop decks at ff

## Cause

At ff the loop bench stopped in its divider-fit deck, because the operating point failed with "trouble with node ratio0". That deck clocks the transistor divider with the behavioural ring, and holds the ratio and fine codes through 1 kohm. The divider bench had met the same failure at ff (`signoff-timestep-aborts.md`), so every later loop deck had also gone unchecked at ff.

We also tried `.options klu` in the settling deck. A 20 ns run at tt stopped at 12.0 ns with "timestep too small" on a node of the kit code buffer that drives INJ_EN, on a falling edge of REF. The same deck with the sparse solver ran through.

## Fix

The divider-fit deck now starts with `uic` from the ring's initial state, as the divider bench does. SYNC holds the divider until 3 ns and the delay is read after 6 ns, so the start-up is never measured. At ff it then ran and gave 43.14 ps of clock-to-output (loop bench at ff, `LOOP_SETTLE_ONLY`).

The other loop decks keep their operating points, which converged at ff in these runs:

| Deck | Run at ff | Result |
| --- | --- | --- |
| ring fit | loop bench at ff | 12 runs, period error 0.008%, slope error 0.089% |
| core probe (20 ns, sparse solver) | loop bench at ff | ran, core period 251.034 ps at fine 582 |
| run from lock, KLU | 3 ns copy of the deck | ran, with gmin stepping in the operating point |
| settling run | 12 ns copy of the deck | ran, with gmin stepping in the operating point |
| whole transistor loop, KLU | 1 ns copy of the deck | ran, with gmin stepping in the operating point |

The settling deck keeps the sparse solver. KLU is used only in the decks of the whole transistor core.
