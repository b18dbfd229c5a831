# Unequal loads on the detector clocks

## Cause

DCLK clocks the detector (12-fin tail and four precharge devices), while DIVCLK and DIVCLKB drove only the 4-fin input pair and the divider's 2 + 4-fin dummy inverters. The dummies had been sized for an older detector, and every change to the detector moved the balance between the two paths again. Two identical reference replica paths (refbuf, pulse replica, flop replica) loaded as in that core put DIVCLK ahead of DCLK (skew bench wired with the old loads, schematic-level ngspice):

| Corner | Rising edge (ps) | Falling edge (ps) |
|---|---|---|
| tt | -0.86 | -0.97 |
| ss | -1.17 | -1.10 |
| ff | -0.73 | -0.88 |

DCLKB was not loaded at all.

## Fix

A second detector (Xdetdummy in ilcm_core) is clocked by DIVCLK and has DCLK and DCLKB on its input pair, and its output drives the same logic input load as EARLY. DCLK and DIVCLK now each carry one detector clock and one input gate, and DCLKB and DIVCLKB one input gate each, so the loads stay equal whatever the detector's sizes. The divider's dummy inverters are removed. The skew bench (`benches/skew.sp`) wires the two detectors as in the core, and its skew is zero to rounding at tt, ss and ff.

Both clocks are later than before. At tt DCLK moved from 90.9 to 91.3 ps after REF and DIVCLK from 90.1 to 91.3 ps, so the VREF trim of the flop replica, which was set against the old loads, must be checked again on the divider bench with both detectors.
