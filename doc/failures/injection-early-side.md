# Injection weak on the early side

## Cause

The injection holds much less drift when the ring is early than when it is late. The injection bench (schematic-level ngspice, 5 ps grid near the null, one pulse a run, fine 512 and the coarse code of its own search) gave these figures on the present circuit (24-fin switch pair, three-cell width chain):

| Figure | tt | ss | ff |
|---|---|---|---|
| beta | 0.543 | 0.535 | 0.490 |
| Lock range, ring early | 8.21 ps | 9.80 ps | 6.15 ps |
| Lock range, ring late | 16.42 ps | 16.16 ps | 14.44 ps |
| Null (crossing against REF) | 38.16 ps | 50.25 ps | 30.11 ps |
| Replica minus null | -0.48 ps | -0.42 ps | -0.25 ps |
| Restoring zeros over one ring period | 1 | 2 | 1 |

At tt the early peak lies 25 ps before the null, and from 50 ps early the correction has the wrong sign (down to -1.29 ps at 65 ps early). At ss the wrong-sign stretch ends in a second restoring zero about 83 ps early, where the correction stays within 0.43 ps, so it cannot hold more than about 0.4 ps of drift a cycle.

The budget is 15 ps on both sides with beta from 0.4 to 0.6, so at ff the late side also falls short.

The N1 gate does not seem to be what limits the early side. At tt the ring nodes swing from 0.03 to 0.66 V and the N2/N3 crossing sits at 0.17 V, and N1 is at 0.65 V at the crossing and still at 0.54 V 40 ps later, so the series device conducts through the whole early lobe. The limit is the ring's own phase sensitivity. A short across stage 3 that lands before the crossing helps both transitions along, while one that lands after it must pull N3 down against a fully driven PMOS and N2 up against a fully driven NMOS, and from about 50 ps after the crossing it advances the next pair of transitions instead. Scaling the switch raises both lobes and beta together, so with beta at most 0.6 the early lobe stays near 9 ps (hand estimate from the tt curve).

## Attempts

Each attempt was run at tt (coarse 23) with the injection bench's own code on a shorter grid (4 or 8 even phases, then 9 to 12 phases 6 to 15 ps apart), so its early lobe is read more coarsely than in the full bench.

| Change | beta | Early | Late | Replica minus null | Lock points |
|---|---|---|---|---|---|
| None (full bench) | 0.543 | 8.21 ps | 16.42 ps | -0.48 ps | 1 |
| Five-cell width chain (72 ps pulse) | 0.450 | 7.68 ps | 16.75 ps | -6.88 ps | 1 |
| Second branch in parallel, 40 fins, conducting only from N3 to N2 | 0.532 | 10.73 ps | 15.36 ps | -5.19 ps | 2 |
| Both together | 0.543 | 11.51 ps | 14.66 ps | -15.33 ps | 1 zero, 2 settle points |

- The wider pulse lowers beta but not the early lobe. Restoring beta to 0.6 with more fins would give about 10 ps early (hand estimate from the ratio of lobe to beta).
- The one-way branch (N3-gated, pulse-gated and N1-gated devices in series from N3 to N2) adds only retarding charge and only after the crossing, so it leaves beta nearly unchanged. It raised the early lobe by 2.5 ps but weakened the late one by 1 ps and gave a retarding correction of 0.34 ps about 100 ps late, where the ring should see none. That makes a second restoring zero near the other crossing, which DR1 forbids.
- Together they gave the best early side (11.5 ps) at the same beta, still short of 15 ps, with the late side under 15 ps and two settle points.
- Every change moved the null by 5 to 15 ps against the pulse replica, which would have to be aimed again at every corner.

No circuit change was kept. The weak side remains at 8.2 ps at tt, 9.8 ps at ss and 6.15 ps at ff, against 15 ps.

## Open

Reaching 15 ps on the early side needs a change of shape, not of strength. The directions left are a one-way branch with its N3 device cut off near the other crossing (for example gated through a small buffer of N3 and N1 together), combined with the wider pulse, or a ring whose nodes stay in their sensitive range longer after the crossing. Either must be checked for a single lock point and for the replica's aim at tt, ss and ff.
