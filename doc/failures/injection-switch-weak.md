# Injection switch too weak

## Cause

The first cut had 16-fin SLVT devices for both series switches and a width chain of five cells (71 ps pulse). In the injection bench against the stand-in ring (schematic-level ngspice) it gave beta = 0.27. The series pair conducts poorly at the N2/N3 crossing because both sources sit near mid-supply, which leaves an overdrive of only about 0.35 V less a 0.23 V threshold.

## Fix

The pulse was narrowed to three cells (about 44 ps) and the switch was raised to 28 fins, which gave beta = 0.52 on the stand-in ring. The real ring needed fewer fins, and the switch is now 24 fins.
