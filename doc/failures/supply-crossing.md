# Supply row missed at the slow and cold crossing

## Cause

The supply bench at ss, -40 C and 0.665 V (`make supply-crossing`, schematic-level ngspice, codes 13 and 434)
gives 68.55 ps pp of CLKOUT jitter for 5 mV pp of ripple at 20 MHz, against the 60 ps row. No edge slips. The
error swings from 43.8 ps early to 24.7 ps late of the settled phase, so the early side sets the figure.

Two things add up there. The ring's supply sensitivity is 0.181 %/mV at the crossing (tuning bench,
`make tuning-crossings`), against 0.145, 0.149 and 0.131 %/mV at tt, ss and ff, because the cold ring at the
low rail sits closest to f proportional to VDD. The ripple then drifts the ring by up to 18 ps a reference
cycle, and the correction curve's early side holds only about 6 to 8 ps (`injection-early-side.md`), so the
phase runs far onto the weak side before the ripple turns.

## Attempts

1. A ring fed from its own node through PMOS headers, biased by a beta multiplier and a threshold reference
   of equal weight so that the current follows neither the supply nor the temperature, with the stage grown
   from 44/48 to 72/78 fins to keep 4.0 GHz near coarse 23 at tt. Trial decks and the ring bench on that
   netlist (schematic-level ngspice, outside CI) gave 0.060, 0.096 and 0.060 %/mV at tt, ss and ff and
   0.076 %/mV at the crossing. Every ring bench row held at tt, ss and ff, with the fine step at ss down
   from 0.78 to 0.54 MHz, and the temperature swing at the ss codes fell from 10.6% to 1.1%. It was not
   taken into the design, because it broke three neighbours that the loop needs:
   - The fine pull-up bias now hangs from the 0.5 V ring node. It carries about 0.29 uA instead of 0.47 uA and
     drifts for 10 ns, and the lag after the bit-9 carry grew from 7.2 to 24.2 LSB at tt.
   - clkbuf's first stage, still on VDD, sees a 0.5 V swing, and CLKOUT is high for 36% of the period.
   - The injection bench's pulse runs start with uic. The header gates jump at the first step, the ring node
     falls to 0.26 V and the ring nearly stops, so beta and the lock range were not measured.
   The supply bench itself was not run on that ring.

## Status

Open. The row holds at tt, ss and ff in CI. The crossing stays on the pending list with 68.55 ps and the
attempt above. The next attempt takes the header ring with the cell bias referenced to the ring node,
clkbuf's first stage on that node, and an injection bench start that solves the operating point, and then
runs the supply bench at the crossing.
