# Ring and injection benches too slow

## Cause

Code buffers and a 0.5 ps step made the first block benches slow. The first ring bench deck ran 7.7 ns with a 0.5 ps step, kit BUFx2 code buffers (six devices each, 96 in all) and the 108 devices of the ring. A run took 99 s, and each Newton iteration cost about 1.2 ms, or about 6 us per BSIM-CMG device. A ring bench of some 40 runs would have taken over an hour.

The first injection bench took 13 min of CPU for 8 phases of 6 pulses with 0.5 ps steps. Each of the 16 code bits had a separate buffer, and those buffers held most of the devices. Both figures come from schematic-level ngspice runs.

## Fix

The ring bench uses a 1 ps step and a run length set from the expected frequency (0.5 ns of settling plus 8 cycles, run once more if the ring is slower). The code buffer is now the four-device HB1xp67 kit cell (codebuf). A ring run takes 9 to 16 s.

The codes are static in the injection bench, so one buffer drives every high bit and another every low bit. Its step is 1 ps and each run has three pulses.
