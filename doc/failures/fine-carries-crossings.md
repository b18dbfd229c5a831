# Fine carries with passives against transistors

## Cause

Each fine bit was one cell per ring node, and bits 5 to 9 held 2 to 22 switch fins on one X node with a capacitor trimmed on simulated carries at tt. The X node of every bit carries junctions of its switch and pull-up, which follow the transistors, and a wire load that follows cscale, in a mix that differs from bit to bit. When cscale moves against the transistors, every bit weight moves by its own fraction and the trimmed carries open. In the ring bench at ss, 125 C, 0.665 V with cscale = rscale = 0.9 the widest fine step was 1.68 MHz against the 1 MHz row, and at ff, 125 C, 0.665 V it was 0.98 MHz (schematic-level ngspice).

## Fix

Bits 5 to 9 are built from one unit cell (bankcell with 0.695 fF, two switch fins, one pull-up fin and its own X node and wire load), placed 1, 2, 4, 8 and 16 times on each ring node. Their weights are then binary by construction at every corner. Only bits 0 to 4 keep their trimmed capacitors. A carry into any bit from 5 up adds one unit and drops bits 0 to 4, so it is as wide as the carry into bit 5. The unit is the former bit 5 cell, so the trims of bits 0 to 4 stand.

We kept a pull-up in every unit. A unit's X node then recovers as fast as the former bit 5, where the single pull-up of the former bit 9 had to charge 8.3 fF.

The ring gains 78 bank cells, from 102 to 258 BSIM-CMG devices, and the whole core grows from about 540 to about 700 devices. With its new loads as well, the ring bench takes about 28 s of CPU a run at tt and 33 s at ss, against 9 to 16 s before. The whole bench took 1,024 s of CPU at tt, and 1,314 s at ss and 1,131 s at ff with the bank lag run, against 420 to 460 s before.

## Results

Ring bench, schematic-level ngspice. The corner runs are `signoff sim` of the ring bench. The crossing was run once outside CI with `python3 benches/ring.py --carries` on a copy of the ss header (ss models, 125 C, 0.665 V, cscale = rscale = 0.9). That mode reads the fine code off the period line and measures the same steps as the bench (20 runs, 631 s of CPU). The crossing at ff, 125 C, 0.665 V was not run.

| Corner | Widest fine step before (MHz) | Widest fine step after (MHz) | Fine LSB after (MHz) | Fine span after (coarse steps) |
|---|---|---|---|---|
| tt | 0.41 | 0.419 | 0.376 | 3.52 |
| ss | 0.93 | 0.731 | 0.599 | 3.75 |
| ff | 0.40 | 0.293 | 0.236 | 3.43 |
| ss, 125 C, 0.665 V, cscale = rscale = 0.9 | 1.68 | 0.752 | 0.482 | not measured |
