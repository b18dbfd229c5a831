# Replica path offset from the divider path

## Cause

The detector compares the replica path against DIVCLK, and four parts of the two paths did not match. The figures come from the injection and divider benches, schematic-level ngspice.

- The pulse replica was aimed at the undisturbed ring phase at the injection null. While the switch conducts it pulls N2 and N3 together, and the crossing that clocks the last flop of the divider comes 4 to 5 ps earlier than that phase.
- The flop replica compared against VREF = VDD/2 was 9 ps slower than the divider comparator, and with VREF at the ring crossing level (0.19 VDD) it was 8.6 ps faster. DREF has a much faster edge than the ring nodes, and no physical level makes the two stages alike.
- The replica drives the detector clock (6 + 4 x 1 fins) while DIVCLK drives one detector input (4 fins), which made the replica 2.6 ps slower from CKL onwards.
- DIVCLKB, made by inverting the source of DIVCLK once more, fell 5 to 7 ps after DIVCLK rose. This shifted the point where the detector sees its inputs cross.

## Fix

- The pulse replica is aimed at the actual crossing with the ring sitting on the null.
- VREF is 0.375 VDD, set by a 25k over 15k resistor divider, which brings the clock-to-Q difference to 0.2 ps at tt and 4 GHz. This is a trim and must be redone if the DREF edge changes.
- Dummy inverters (2 + 4 fins) load DIVCLK and DIVCLKB, and both outputs have 6-fin drivers. These assume the present detector sizes.
- A pass gate in the DIVCLK branch, against a 3-fin inverter in the DIVCLKB branch, brings the skew under 1 ps.

## Late balance with the dummy detector and the arming divider

### Cause

The trim above was made before the dummy detector (Xdetdummy in ilcm_core) and the divider's arming latch. With both in place, the model bench measured the detector offset in the whole transistor core, with the real detector on DCLK and the divider counting the injected crossing. The balance came out late of the null at every corner (schematic-level ngspice):

| Corner | Detector offset (ps) |
|---|---|
| tt | 3.57 |
| ss | 4.28 |
| ff | 3.46 |

The loop settles where it drifts D = offset beta / (1 - beta) a cycle, with beta near 0.53, so this offset alone gave 3.64 ps of residual drift at tt against the 4 ps row, and about 5 ps at ss. The cause is DCLK arriving late, so the fix stays in the pulse replica.

### Fix

We moved DCLK earlier inside the pulse replica and left the flop replica's VREF trim and every other block as they were.

- The gate's NMOS stack (N1 to N3) is 6 fins instead of 4, so PB falls sooner.
- The gate's PMOS devices (N4 to N6) are 1 fin instead of 3. Only the falling edge of PB is timed, and N5 and N6 are off, so they only loaded PB.
- The driver's PMOS (N8) is back to the pulse driver's 6 fins instead of 10. With the faster gate it gives back more delay at ss than at tt and ff, which is the direction the corner offsets ask for.

A deck built like path 1 of the skew bench (REF through 100 ohm with 15 ps edges, refbuf, pulse replica, flop replica, the detector and the dummy detector) gave the shift of DCLK's rising edge against REF. The model bench then gave the new offsets.

| Corner | REF to DCLK before (ps) | REF to DCLK after (ps) | Shift (ps) | Offset before (ps) | Offset after (ps) |
|---|---|---|---|---|---|
| tt | 91.27 | 87.72 | -3.55 | 3.57 | 1.29 |
| ss | 121.51 | 116.79 | -4.72 | 4.28 | 0.35 |
| ff | 70.81 | 67.92 | -2.89 | 3.46 | 1.39 |

Beta, the null and the lock range did not move, as expected, because the pulse path is untouched. The skew bench still reads rounding error.

Note that the model bench reads the offset as the midpoint of the gap between the latest phase after injection that gave EARLY and the earliest that did not. These phases are set by the ring and the planned reference edges, not by DCLK, so they are the same before and after the change. Near the null they fall at about -1.5, -0.2, +0.3 and +2.2 ps at tt, -0.8 and +1.5 ps at ss, and -1.6, -0.2, +0.6 and +2.2 ps at ff. The new offsets therefore only say that the balance lies between +0.3 and +2.2 ps at tt, between -0.8 and +1.5 ps at ss, and between +0.6 and +2.2 ps at ff. The old readings are the midpoints of the same phases one gap higher (+2.2 to +4.9, +3.5 to +5.1 and +2.2 to +4.8 ps).

Every size in the replica moves DCLK about 1.35 times as far at ss as at tt, and about 0.8 times as far at ff. The old offsets asked for 1.2 and 0.97, so a single trim leaves ss early of tt and ff late of it by about 0.5 ps.

A second trim with an 8-fin stack moved DCLK 4.18, 5.64 and 3.38 ps earlier than the original sizes on the same deck. The model bench read the same offsets as above at tt and ss (the same decisions in every cycle), so the balance at tt still lies above +0.3 ps. At ff the operating point of the bench's free-running correction deck did not converge with the 8-fin stack and the bench stopped, so that trim was dropped.

With the new parameter files the logic bench fails 4 of its 17 cases (cold_start_tt, cold_start_ff, dr6_ff_n12 and count_slip), against 3 with the old ones. cold_start_tt now misses N = 12 as well as N = 17. count_slip is new, because lol is no longer raised after the kick of 0.6 ring periods at tt. The cold starts were already open (`cold-start-stranded-code.md`).
