# Detector balance point after the CLK edge

## Cause

The detector does not flip at the CLK edge but 8.4 ps after it with a 6-fin tail at tt (detector bench, schematic-level ngspice). The tail conducts fully only late in the CLK edge, and the latch needs time to commit. This delay is systematic and the flop replica does not cancel it.

## Fix

The tail is 12 fins, which puts the balance point at 6.8 ps (tt), 8.5 ps (ss) and 5.1 ps (ff). A 20-fin tail gained only another 1 ps. The replica path must absorb the typical value, and the spread of about 1.7 ps either way over the corners is carried in the offset budget. The detector bench places its test offsets around the bisected balance point rather than around the CLK edge.
