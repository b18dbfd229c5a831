# Ring bench codes off the whole core

## Cause

The ring bench loaded the ring with ideal capacitors of 1.5 fF on N1 and 1 fF on N2 and N3 in place of the clock buffer and the divider, and it had no injection switch. In the core the switch, the divider's crossing comparator and the clock buffer with its 100 fF spine load the ring nodes more than that. The ring bench found coarse 23 and fine 487 for 4.0 GHz at tt, while the loop bench's free run of the whole transistor core put the core's own code at fine 447 (both in CI, schematic-level ngspice). The 40 LSB are about 16 ps of drift a reference cycle, twice the lock range.

A second error came from the start of each short run. The off cells' X nodes settle through subthreshold pull-ups for tens of ns. Started with the ring nodes at 0.88 to 0.92 of VDD, the loaded ring at tt (coarse 23, fine 447, new fine bank) read 3.8721 GHz over its first ns and was still rising at 20 ns (3.8741 GHz). Started at 0.08 to 0.12 of VDD it fell from 3.9939 GHz to 3.8761 GHz over the same 20 ns, so the settled frequency lies near 3.875 GHz.

## Fix

The ring bench now drives and loads the ring as the core does:

- REF is held low through 100 ohm into the real refbuf, and INJ_EN is held low through its code buffer, so the real pulse generator holds PULSE low and the injection switch (N2 to N3, gated by N1) only loads the ring.
- The divider's crossing comparator sits on N2 and N3. It is all of the divider that the ring nodes see.
- The clock buffer drives the 100 fF spine ({100f*cscale}) from N1.
- Every code bit goes through its own code buffer from a 1 kohm source, as before.

The ring nodes first started at 0.84 to 0.88 of VDD. That start read 3.8744 to 3.8741 GHz from 0.5 to 4.5 ns at the same code, within about 2 LSB of the settled value and flat over the bench's window. With N2 and N3 only 2% of VDD apart the operating point failed at ff (coarse 42, fine 470), so they now start at 0.82 and 0.90 of VDD with N1 at 0.86, which keeps the mean. That run converged. The tt and ss runs of the ring bench and the check below were made with the first start.

## Check against the whole core

The whole core (spice/ilcm_core.sp, REF, INJ_EN and SYNC held low, N = 16) was run free for 20 ns at tt at the ring bench's codes for 4.0 GHz, with the same start as the loop bench's core probe (`python3 benches/ring.py --core 22 401`, schematic-level ngspice, 424 s of CPU for both runs). Its mean period over the last 10 periods is compared with the ring bench's period at the same code.

| Figure | Value |
|---|---|
| Ring bench codes for 4.0 GHz at tt | coarse 22, fine 401 (3.9998 GHz) |
| Ring bench period at those codes | 250.010 ps |
| Whole core period, 17.5 to 20 ns | 249.981 ps |
| Difference | 0.029 ps, about 1.2 LSB at 0.0235 ps a period for each LSB |
