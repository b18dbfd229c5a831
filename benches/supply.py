#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import correction  # noqa: E402
import inject  # noqa: E402
import measure  # noqa: E402
import merged_ring  # noqa: E402
import ringcodes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "supply_template.sp"

N_RATIO = 16
T_REF = 4e-9
TARGET_GHZ = 4.0
STEP = "1p"                      # a 2 ps step moves the ring's period
FREE_STOP = 4.5e-9               # free run that places the first reference edge
FIRST_REF_AFTER = 4.0e-9
SETTLE_CYCLES = 10               # reference cycles with injection before the ripple starts
CHECK_CYCLES = 4                 # of those, the last ones that must show a settled phase
SETTLE_LIMIT_PS = 1.0            # largest spread of the cycle phase over the check cycles
RIPPLE_S = 150e-9                # three periods at 20 MHz
RIPPLE_PP_V = 5e-3
TAIL = 0.3e-9
WAVE = ("v(ref)", "v(n2)", "v(n3)", "v(clkout)", "v(vdd)")

# The first edge is aimed this far late of the correction runs' null guess, on the curve's strong side,
# because a ring that starts early of the null pulls in slowly. The model bench's nulls lie 32 to 53 ps
# after REF at tt, ss and ff, so the ring starts at most about 18 ps late and has settled within the
# settling cycles, which the settle check shows.
LATE_AIM = 5e-12


# EDGES AGAINST THE REFERENCE GRID

def grid_errors(ref_edges, out_edges, n_ratio=N_RATIO):
    """Time error of every output edge against the grid of REF's period over n_ratio, locked to REF.

    The grid is the line through the REF edges. The first output edge takes the nearest grid point and every
    later edge the next one, so a missing or extra edge shows as a jump of a whole grid period.
    """
    ref = measure._increasing(ref_edges, "ref_edges", minimum=2)
    out = measure._increasing(out_edges, "out_edges", minimum=2)
    if n_ratio < 1 or int(n_ratio) != n_ratio:
        raise ValueError(f"n_ratio must be a positive integer, got {n_ratio}")
    slope, origin = np.polyfit(np.arange(ref.size), ref, 1)
    spacing = slope / n_ratio
    first = np.round((out[0] - origin) / spacing)
    return out - (origin + (first + np.arange(out.size)) * spacing)


def error_jumps(errors, spacing):
    """Steps between neighbouring errors larger than half the grid spacing, each an edge slipped or gained."""
    errors = measure._series(errors, "errors", minimum=1)
    return int(np.sum(np.abs(np.diff(errors)) > spacing / 2))


def window_starts(ref_edges, out_edges, offset, n_ratio=N_RATIO):
    """Index of the first output edge of each reference cycle's window. The windows sit half a grid
    spacing early of the settled offset, so that an edge near its own grid point never falls on a
    window's boundary."""
    ref = measure._increasing(ref_edges, "ref_edges", minimum=2)
    out = measure._increasing(out_edges, "out_edges", minimum=1)
    return np.searchsorted(out, ref + offset - np.diff(ref).mean() / n_ratio / 2)


def cycle_counts(ref_edges, out_edges, offset, n_ratio=N_RATIO):
    """Output edges in each reference cycle, windows placed as in window_starts."""
    return np.diff(window_starts(ref_edges, out_edges, offset, n_ratio))


def cycle_means(ref_edges, out_edges, errors, offset, n_ratio=N_RATIO):
    """Mean error of the output edges in each reference cycle, windows placed as in window_starts."""
    errors = measure._series(errors, "errors", minimum=1)
    if errors.size != np.size(out_edges):
        raise ValueError(f"{errors.size} errors for {np.size(out_edges)} edges")
    bounds = window_starts(ref_edges, out_edges, offset, n_ratio)
    means = []
    for low, high in zip(bounds[:-1], bounds[1:]):
        if high <= low:
            raise ValueError("a reference cycle holds no output edge")
        means.append(errors[low:high].mean())
    return np.array(means)


def spread(values):
    values = measure._series(values, "values", minimum=2)
    return float(values.max() - values.min())


def supply_figures(ref_edges, out_edges, ripple_start, ripple_stop, n_ratio=N_RATIO, check_cycles=CHECK_CYCLES):
    """Settle check before the ripple and jitter over it, from REF and CLKOUT rising edges in seconds.

    The settled offset is the mean error over the check cycles, the last before ripple_start. Returns
    figures in ps: settle_drift (spread of the cycle means over the check cycles), settled, jitter_pp
    (every edge from ripple_start to ripple_stop), early and late (the extreme errors against the settled
    offset, late positive), and slips (cycles without exactly n_ratio edges plus jumps of the error).
    """
    ref = measure._increasing(ref_edges, "ref_edges", minimum=2)
    out = measure._increasing(out_edges, "out_edges", minimum=2)
    out = out[out >= ref[0]]
    errors = grid_errors(ref, out, n_ratio)
    spacing = np.diff(ref).mean() / n_ratio

    before = ref[ref <= ripple_start]
    if before.size < check_cycles + 1:
        raise ValueError(f"{before.size - 1} reference cycles before the ripple, need {check_cycles}")
    check = before[-check_cycles - 1:]
    inside = errors[(out >= check[0]) & (out < check[-1])]
    if check_cycles < 2 or inside.size == 0:
        raise ValueError("no output edges in the check cycles")
    rough = float(np.median(inside))
    means = cycle_means(check, out, errors, rough, n_ratio)
    settled = float(means.mean())

    rippled = (out >= ripple_start) & (out <= ripple_stop)
    if np.count_nonzero(rippled) < n_ratio:
        raise ValueError("fewer than one reference cycle of output edges in the rippled window")
    during = ref[(ref >= ripple_start - T_REF) & (ref <= ripple_stop)]
    counts = cycle_counts(during, out, settled, n_ratio)
    error = errors[rippled] - settled
    return dict(settle_drift=spread(means) * 1e12, settled=settled * 1e12,
                jitter_pp=spread(errors[rippled]) * 1e12, early=float(error.min()) * 1e12,
                late=float(error.max()) * 1e12,
                slips=int(np.sum(counts != n_ratio)) + error_jumps(errors[rippled], spacing),
                cycles=int(counts.size))


# RUN FILES

def read_run(path, vdd):
    """Rising edges of REF, CLKOUT and the N2/N3 crossing, and the supply column, of one run's table."""
    table = measure.read_table(path)
    missing = [name for name in WAVE if name not in table]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    time = table["time"]
    return dict(time=time, supply=table["v(vdd)"],
                ref=measure.crossings(time, table["v(ref)"], vdd / 2, "rise"),
                clkout=measure.crossings(time, table["v(clkout)"], vdd / 2, "rise"),
                ring=measure.crossings(time, table["v(n3)"] - table["v(n2)"], 0.0, "rise"))


def header_conditions(path):
    """Supply and temperature that signoff's header sets."""
    text = Path(path).read_text()
    vdd = re.search(r"(?im)^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", text)
    temp = re.search(r"(?im)^\.temp\s+([-+0-9.eE]+)", text)
    if not vdd or not temp:
        raise ValueError(f"{path} sets no vdd or no temperature")
    return float(vdd.group(1)), float(temp.group(1))


# DECKS

def render(codes, name, ref_wave, ripple_start, stop, header, netlist):
    coarse, fine = codes
    fields = {f"coarse{k}": value for k, value in enumerate(ringcodes.bits(coarse, ringcodes.COARSE_BITS))}
    fields.update({f"fine{k}": value for k, value in enumerate(ringcodes.bits(fine, ringcodes.FINE_BITS))})
    fields.update(ringcodes.start_fields())
    fields.update(header=header, netlist=netlist, ring=merged_ring.write_view(), ref_wave=ref_wave,
                  ripple_start=f"{ripple_start * 1e9:.4f}n", step=STEP, stop=f"{stop * 1e9:.4f}n", wave=f"{name}.txt")
    return Template(TEMPLATE.read_text()).substitute(fields)


def simulate(runs, name, text, stop, vdd):
    """One run, once more with a transient operating point if the first fails, as the ring decks do."""
    (runs.folder / f"{name}.txt").unlink(missing_ok=True)
    try:
        runs(name, text, marker="supply_run_complete")
    except correction.TimestepAbort:
        raise
    except SystemExit:
        runs(name, text.replace("\nrun\n", "\noptran 1 1 1 1p 300p 0\nrun\n", 1), marker="supply_run_complete")
    edges = read_run(runs.folder / f"{name}.txt", vdd)
    if edges["time"][-1] < stop - 1e-12:
        raise SystemExit(f"supply: {name} ended at {edges['time'][-1]:.4g} s")
    return edges


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = header_conditions(header)
    print(f"supply_v = {vdd:g}\ntemp_c = {temp:g}")
    null = correction.NULL_GUESS

    # CODES FOR 4.0 GHZ
    started = correction.cpu_seconds()
    ring = ringcodes.Ring(header, netlist, folder / "codes")
    coarse = ringcodes.find_coarse(TARGET_GHZ, ring)
    fine, f_ghz = ringcodes.fine_on_line(TARGET_GHZ, ring, coarse)
    print(f"coarse = {coarse}\nfine = {fine}\nf_free_ghz = {f_ghz:.5f}")
    print(f"codes_cpu_s = {correction.cpu_seconds() - started:.1f}")

    # REFERENCE PLACEMENT
    # A free run of this deck, REF held low, is the run with injection up to the first REF edge. The edge
    # goes one null, and the late aim, before its last N2/N3 crossing.
    runs = correction.Runs(folder)
    ringcodes.write_spiceinit(folder)
    free = simulate(runs, "supply_free", render((coarse, fine), "supply_free", "0", 1.0, FREE_STOP,
                                                header, netlist), FREE_STOP, vdd)
    crossing = free["ring"][free["ring"] > ringcodes.SETTLE_NS * 1e-9]
    if crossing.size < 4 or crossing[-1] < FIRST_REF_AFTER + null + LATE_AIM:
        raise SystemExit(f"supply: {crossing.size} free crossings after the settling time")
    first_ref = crossing[-1] - null - LATE_AIM
    print(f"aim_ps = {(null + LATE_AIM) * 1e12:.2f}\nfree_period_ps = {np.polyfit(np.arange(crossing.size), crossing, 1)[0] * 1e12:.3f}")

    # RIPPLE RUN
    ripple_start = first_ref + SETTLE_CYCLES * T_REF
    ripple_stop = ripple_start + RIPPLE_S
    stop = ripple_stop + TAIL
    text = render((coarse, fine), "supply", inject.ref_pulses(first_ref, T_REF), ripple_start, stop,
                  header, netlist)
    try:
        edges = simulate(runs, "supply", text, stop, vdd)
    except correction.TimestepAbort:
        # ngspice can stop at a REF corner, and moving every REF edge by half a ps has cleared it.
        first_ref += correction.NUDGE
        text = render((coarse, fine), "supply", inject.ref_pulses(first_ref, T_REF),
                      ripple_start, stop, header, netlist)
        edges = simulate(runs, "supply", text, stop, vdd)
    print(f"ripple_start_ns = {ripple_start * 1e9:.3f}\nripple_stop_ns = {ripple_stop * 1e9:.3f}")

    # SUPPLY AS RUN
    time, supply = edges["time"], edges["supply"]
    flat = supply[time < ripple_start]
    rippled = supply[(time >= ripple_start) & (time <= ripple_stop)]
    ripple_pp = float(rippled.max() - rippled.min())
    print(f"supply_flat_v = {flat.mean():.4f}\nripple_pp_mv = {ripple_pp * 1e3:.3f}")
    if abs(flat.mean() - vdd) > 1e-4 or abs(ripple_pp - RIPPLE_PP_V) > 0.05 * RIPPLE_PP_V:
        raise SystemExit("supply: the supply in the run is not the header's vdd with 5 mV pp of ripple")

    # FIGURES
    figures = supply_figures(edges["ref"], edges["clkout"], ripple_start, ripple_stop)
    check = edges["ref"][edges["ref"] <= ripple_start][-CHECK_CYCLES - 1:-1]
    after = np.array([edges["ring"][edges["ring"] > ref][0] - ref for ref in check])
    print(f"locked_crossing_ps = {after.mean() * 1e12:.2f}")
    print(f"settle_drift_ps = {figures['settle_drift']:.3f}\nsettled_ps = {figures['settled']:.2f}")
    print(f"jitter_pp_ps = {figures['jitter_pp']:.2f}\nexcursion_early_ps = {figures['early']:.2f}\n"
          f"excursion_late_ps = {figures['late']:.2f}")
    print(f"slips = {figures['slips']}\nrippled_cycles = {figures['cycles']}")
    print(f"cpu_s = {correction.cpu_seconds() - started:.1f}")
    if figures["settle_drift"] > SETTLE_LIMIT_PS:
        raise SystemExit(f"supply: the phase still moved {figures['settle_drift']:.2f} ps over the last "
                         f"{CHECK_CYCLES} cycles before the ripple, more than {SETTLE_LIMIT_PS} ps")


# CROSSING RECORD

def record(out, target, status, temp, vdd):
    """Write the figures of a crossing run found under out to target, after checking that the run's header
    carries the crossing's temperature and supply. signoff's row lines come from out.log when it exists."""
    logs = sorted(Path(out).glob("**/spec/supply/*/command.log"))
    if len(logs) != 1:
        raise SystemExit(f"supply: {len(logs)} supply runs under {out}, expected one")
    folder = logs[0].parent
    header_vdd, header_temp = header_conditions(folder / "header.spice")
    if abs(header_vdd - vdd) > 1e-9 or abs(header_temp - temp) > 1e-9:
        raise SystemExit(f"supply: the header in {folder} sets {header_vdd} V and {header_temp} C, "
                         f"not {vdd} V and {temp} C")
    lines = logs[0].read_text().splitlines()
    figures = [line for line in lines if re.match(r"^[a-z_0-9]+ = \S+$", line)]
    messages = [line for line in lines if line.startswith("supply:")]
    signoff_log = Path(f"{out}.log")
    rows = [line for line in signoff_log.read_text().splitlines() if line.startswith("row ")] \
        if signoff_log.is_file() else []
    shown = folder.resolve().relative_to(ROOT) if folder.resolve().is_relative_to(ROOT) else folder
    text = ["Generated by make supply-crossing (benches/supply.py --record). Do not edit.", "",
            f"Supply bench at corner ss, {header_temp:g} C and {header_vdd:g} V as the run's header sets them,",
            "on transistors (schematic netlists, ring and injection deck).",
            f"Run folder: {shown}",
            f"signoff sim exit status: {status}", "", *rows, *([""] if rows else []), *figures, *messages]
    Path(target).write_text("\n".join(text) + "\n")
    print(f"wrote {target}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--record"]:
        record(sys.argv[2], sys.argv[3], int(sys.argv[4]), float(sys.argv[5]), float(sys.argv[6]))
    else:
        main()
