# Model detector offset from three separate runs

## Cause

The model bench built the detector offset from three runs that each left out part of the real path. DCLK came from a correction run with no detector on it, the divider's delay from a free-running crossing with no injection (the switch pulls the counted crossing 4 to 5 ps earlier), and the detector's balance from ideal ramps through 100 ohm. The sum put the balance 10.6, 1.5 and 14.2 ps early of the null at tt, ss and ff, while the whole transistor loop at tt settles late of it. On that offset the model asked for more correction than the early side of the curve gives, and it stranded its cold starts.

The null had a second ambiguity. It came from pulses four ring periods apart at fine code 512, where the loop sends one pulse every 16 periods at its settled code, and single pulses put it 2 to 4 ps elsewhere.

Three hazards were met while moving the measurement onto the whole core (model bench, schematic-level ngspice at tt).

- With pulses 16 periods apart, the correction run stopped with a time step too small at the REF falling corner 0.4 ns after the third edge, in the refbuf supply. Moving that corner by 0.5 ps cleared it once, but not when every edge moved.
- Started from its operating point with one ring node at mid-swing, the core's period rose from 244 to 249 ps over the first 3 ns and kept rising for tens of ns. Reference edges planned on the early period left the ring drifting about 20 ps a cycle late, out of lock.
- With the ring nodes near the top of their swing, the core has no operating point at tt either (gmin, source stepping and the transient operating point all fail).

## Fix

- The correction curve is measured with one pulse a reference cycle (16 ring periods), at the fine code that the measured bit weights give for 4.0 GHz. REF is high for half a reference period, as the real clock, and a run that still stops on a time step is run once more with every edge 0.5 ps later.
- The offset is measured in one deck of the whole transistor core (refbuf, pulse replica, flop replica and detector on DCLK, the divider counting the injected crossing) with the codes held through the code buffers. The reference edges are planned so that the phase after injection steps over the null, and the balance lies between the latest phase that gave EARLY and the earliest that did not.
- The core starts from uic with the ring nodes near the top of their swing, and the planned reference period is the one that the free core's last periods converge to.
