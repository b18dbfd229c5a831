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
