# Model on the measured tables

## Cause

Two faults of the model showed up only once it read the model bench's measured files.

- The lock-code search looked for a fine code only at the coarse codes that the bench had measured (seven
  of 64). Between two of them 3.0 GHz at tt lay beyond the fine reach, so the DR3 case of the logic bench
  stopped with "no code reaches 3.000 GHz" and recorded no result.
- The supply-ripple estimate raised an error when the ring slipped a cycle under 5 mV pp at 20 MHz. On the
  tt file after the injection bench's finer grid came in (`signoff sim ... model --corner tt`), it slipped,
  and the error stopped the model bench before it printed tracking bandwidth, random jitter and cold start.

## Fix

- The search runs over every coarse code, with the period interpolated in the measured table. DR3 then ran
  its 240 starts (logic bench on the measured files).
- A slip is printed as `ripple_slipped = 1` with the peak-to-peak figure as nan, and the other figures
  are printed as before. The slip itself is open: it is the model's estimate, and the supply bench on
  transistors is not built.
