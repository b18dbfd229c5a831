# Starts in the gated half of the period settle slowly

## Cause

The N1 gate in the injection switch keeps the pulse weak while N1 is low, and a pulse that falls in that half of the period moves the ring by only about 0.1 ps. In the injection bench (schematic-level ngspice) starts in that half were still there after five pulses. They are not a second lock point, because the small correction there has one sign and carries them round to the single null, but a check of where the starts end cannot tell them apart from one.

The loop bench met the same effect. Its probe run, which finds the locked phase before the settling run, had not settled after 14 cycles when its start fell in the gated half, and a 60 ps request gave a 41 ps start (settling run, behavioural ring and divider).

## Fix

The DR1 check (Design review, Findings, DR1) counts the stable zeros of the first-pulse correction curve and requires a single one, besides checking the settle points of the starts that lie in the capture range.

The loop bench now runs two probes. The first (six cycles) finds the centre of the first injection pulse. The second starts the ring 30 ps late against that centre, where the pulse pulls hardest, runs 16 cycles, and the phase that it closes in on is extrapolated from its last three cycles. The settling run then starts 60 ps late against that phase, and reports the start error that it got against its own final phase.
