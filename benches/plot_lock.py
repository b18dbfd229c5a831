#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from loop import N_RATIO, wrapped  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Lock transient of the loop bench's settling run.")
    parser.add_argument("--wave", default="build/signoff/alginjectclock.sim.loop/spec/loop/tt/settle/settle.txt")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--out", default="doc/lock_transient.png")
    arguments = parser.parse_args()

    table = measure.read_table(arguments.wave)
    time, vdd = table["time"], arguments.vdd
    ref = measure.crossings(time, table["v(ref)"], vdd / 2, "rise")
    ring = measure.crossings(time, table["v(n3)"], vdd / 2, "rise")
    _, errors = measure.phase_errors(ref, ring, N_RATIO)
    # The code is read halfway through each reference period, clear of the bits' edges.
    middle = ref[:-1] + np.diff(ref) / 2
    fine = sum((np.interp(middle, time, table[f"v(fine{bit})"]) > vdd / 2).astype(int) << bit for bit in range(10))
    inj_en = measure.crossings(time, table["v(inj_en)"], vdd / 2, "rise")
    lock = measure.crossings(time, table["v(lock)"], vdd / 2, "rise")

    figure, (phase_axis, code_axis) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=100)
    # Against the final phase, within half a ring period either way, as the loop bench takes the start phase.
    phase_axis.plot(ref[:-1] * 1e9, wrapped(errors - errors[-32:].mean()) * 1e12, ".-", markersize=3)
    phase_axis.axhspan(-5, 5, color="0.9")
    phase_axis.set_ylabel("phase error (ps)")
    code_axis.step(middle * 1e9, fine, where="mid")
    code_axis.set_ylabel("fine code")
    code_axis.set_xlabel("time (ns)")
    for axis in (phase_axis, code_axis):
        for edge, style in ((inj_en, "--"), (lock, ":")):
            if edge.size:
                axis.axvline(edge[0] * 1e9, color="0.4", linestyle=style)
    figure.suptitle("Settling run at tt: behavioural ring and divider, transistor injection and detector path\n"
                    "(inj_en dashed, lock flag dotted; made by benches/plot_lock.py)", fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
