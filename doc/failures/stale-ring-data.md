# Benches running on a different ring version

## Cause

Two benches used ring data that no longer matched the ring under test.

- The injection bench included the ring parent netlist straight from the source tree, while its leaves came from the cell netlist copied when the bench starts. The bank sizes were rewritten while an ss run was in progress, so the first two phase runs saw a 254 ps ring and the other six a 290 ps ring, and the correction curve made no sense.
- A trial settling run of the loop bench took its codes from an earlier ring version. The behavioural ring was left 9.7 ps of drift a period off, at the edge of the lock range, and it slipped until tracking brought the code back.

## Fix

The injection bench copies the ring netlist into its run folder once at the start and includes that copy in every run. The loop bench finds its codes from the blocks at the corner on every run.
