# Clock buffer edges too slow at ss

## Cause

The first four-stage chain, with 68 N and 84 P fins in the final stage, gave 17 ps edges at tt but 27.9 ps rise and 25.7 ps fall at ss, against the 20 ps target (clock buffer bench, schematic-level ngspice).

## Fix

The final stage is now 108 N and 140 P fins, and the earlier stages are scaled to keep a taper of about 2.8. The ss edges are 17.8 ps rise and 17.1 ps fall. Supply power at tt rose only from 0.26 to 0.29 mW, because the 100 fF spine dominates.
