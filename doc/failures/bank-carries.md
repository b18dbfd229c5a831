# Wide carries in the coarse and fine banks

## Cause

The bank capacitors were first set from bit weights that did not hold at the carries. All figures below are from the ring bench, schematic-level ngspice.

- Coarse weights measured near the bare ring (11 to 18 GHz) suggested far worse steps than the band shows, because the switch RC hides most of a small cell there. After the ring change the in-band coarse steps (3.0 to 4.5 GHz) ranged from 0.93 of the average for bit 0 to 1.31 for the carry into bit 5.
- The fine capacitors were computed from C^2/(C + Cx) with estimated X-node capacitances (0.15 fF of wire plus junctions). The error differed for each bit, the weights fell to 0.88 to 0.92 of binary for bits 5 to 9, and the carry into bit 9 was 3.7 LSB (1.3 to 1.6 MHz against 1 MHz). Bit weights measured one at a time were also misleading by up to 0.7 LSB at the MSB, because the frequency is not linear in the added capacitance.
- Once the fine carries were trimmed to about 1 LSB at tt, the ss corner (125 C) gave a 1.99 MHz step at the carry into bit 9. Bits 0 to 3 were heavy by 2 to 4.5% and bit 5 light by 3%. The switch on-resistance rises at the slow, hot corner, and the cells with the most capacitance per switch fin (bit 5 at 0.71 fF a fin) lost the most effective capacitance to their RC.

## Fix

The trims are made from carries measured directly in the band rather than from bit weights.

- The coarse capacitors were trimmed from the in-band carries (codes 32 to 48 and 31 to 32), bottom bit first. Every in-band carry is now 1.00 to 1.03 of the average step.
- The effective X capacitance of each fine bit was solved from its measured weight, and the carries into bits 4 to 9 were trimmed from measured steps of 2^k - 1 to 2^k.
- The switch fins of bits 5 to 9 were raised so that every bit from 4 up carries 0.36 to 0.42 fF a fin, and the fine carries were trimmed again at tt. Every fine carry is 1.00 to 1.03 LSB at tt, and the widest fine step at ss was 0.83 MHz in the ring bench run that followed the trim. The ring bench in CI on the landed ring gives 0.93 MHz at ss, which is the figure in the README.
