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
2. The header ring of attempt 1 with its neighbours moved onto the ring node (branch ring-supply, note
   `ring-supply-sensitivity.md` there). The cell bias references became 560 kohm and 25 kohm, decoupled to the
   ring node, clkbuf's first stage moved onto the ring node, and the injection bench's pulse runs skip gmin
   stepping. The supply bench, with its deck fed through the header, gave 26.46 ps pp at the crossing (12.35 ps
   early, 14.11 ps late, no slip, 1.19 mV pp of ripple left on the ring node), which meets the row and its
   stretch. It was not taken, because the ring itself no longer holds:
   - With the pull-up currents restored, bits 0 to 4 weigh about 5 LSB more than a unit cell, and the ring
     bench at tt gives a negative step at every carry into the unit bits (-1.60 MHz at 31/32, -1.50 MHz at
     511/512). After the bit-9 carry the ring ran 23.9 LSB slow on the hold and 20.3 LSB slow in the cycle after
     the return.
   - The injection bench at tt gives beta 0.447 and a late lock side of 10.3 ps against 16.4 ps on the present
     ring, because the stage is 1.6 times wider and the N1-gated switch device sees 0.48 V at most.
   The fine bank would have to be trimmed again and the switch and the pulse replica sized again before the
   loop could take this ring.
3. A ring stage that compensates inside itself, kept on VDD (branch ring-varactor, note
   `ring-supply-compensation.md` there). Each node carries an 800-fin RVT NMOS capacitor to VSS and an 800-fin
   RVT PMOS capacitor to VDD in place of the 30 fF linear load, with the stage at 50/55 fins. Their inversion
   charge up to the trip point grows faster than the supply, which cancels part of the drive's own slope. In
   trial decks of the ring bench (schematic-level ngspice) the sensitivity at the 4.0 GHz codes fell to 0.102,
   0.104 and 0.092 %/mV at tt, ss and ff and to 0.132 %/mV at the crossing. The supply bench at the crossing
   gave 48.36 ps pp (27.91 ps early, 20.45 ps late, no slip, 1,417 s of CPU), which meets the row and misses
   the stretch. The ring bench at ss and ff met every row (highest frequency 5.47 GHz at ss, lowest 2.75 GHz
   at ff, largest fine step 0.61 and 0.27 MHz), with the lag after the bit-9 carry near the present ring's.
   Its costs are a temperature swing at fixed codes of 15.8% at ss against 10.6% (RV17), 1,600 fins of
   capacitor on each node, and about 10% more ring power at tt.

## Status

Open. Attempt 3 holds the row at the crossing and keeps the ring bench rows, so it is the one to take into the
design. That needs the model parameters measured again (`make model-params`), the injection bench's beta,
lock range and null and the per-corner nulls aimed on them (correction.NULL_GUESS and the divider bench's
NULL), the fine bits 0 to 4 checked on the carry into bit 5, the 32-seed mismatch and the tuning curves run
again, and a whole CI run to show the loop rows still hold. The crossing stays on the pending list with
68.55 ps on the present design until then.
