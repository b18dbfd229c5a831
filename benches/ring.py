#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

sys.path.insert(0, str(Path(__file__).resolve().parent))
import merged_ring  # noqa: E402
from ringcodes import (COARSE_BITS, FINE_BITS, FINE_MID, TEMPLATE, Ring, bits, crossing_times,  # noqa: E402
                       find_codes, find_coarse, fine_on_line, read_wave, run_deck, write_spiceinit)

ROOT = Path(__file__).resolve().parent.parent

TARGET_GHZ = 4.0
BAND_EDGES_GHZ = (3.0, 4.5)
SUPPLY_STEP_V = 0.01
FINE_TOP = (1 << FINE_BITS) - 1
COARSE_TOP = (1 << COARSE_BITS) - 1
FINE_UNIT_BIT = 5
LAG_CODES = (511, 512, 511, 511, 511)  # across the bit-9 carry and back, then three reference cycles held
LAG_HOLD_NS = 4.0
CORE_NS = 20.0
CORE_PERIODS = 10


def coarse_for(ring, target_ghz):
    """Coarse code whose mid-scale frequency is nearest the target, read off 1/f against the code
    from the runs already made at mid-scale (the capacitance, and so the period, is close to linear in the code)."""
    points = sorted((c, 1 / f) for (c, fine), (f, _) in ring.runs.items() if fine == FINE_MID)
    if len(points) < 2:
        raise RuntimeError("fewer than two mid-scale runs to place the coarse bands")
    (c0, p0), (c1, p1) = points[0], points[-1]
    code = c0 + (1 / target_ghz - p0) * (c1 - c0) / (p1 - p0)
    return min(max(round(code), 0), COARSE_TOP - 1)


def fine_span_steps(ring, coarse):
    fine_range = ring(coarse, 0) - ring(coarse, FINE_TOP)
    coarse_step = ring(coarse, FINE_MID) - ring(coarse + 1, FINE_MID)
    if coarse_step <= 0:
        raise RuntimeError(f"coarse step from {coarse} is not positive ({coarse_step * 1e3:.1f} MHz)")
    return fine_range / coarse_step


def fine_steps(ring, coarse, fine):
    """Fine steps around the preset code and at the carries into the unit bits, where the widest steps sit,
    and the mean LSB over the whole fine range."""
    codes = [code for code in (fine - 1, fine, fine + 1) if 0 < code <= FINE_TOP]
    codes += [1 << k for k in (FINE_UNIT_BIT, *range(FINE_BITS - 3, FINE_BITS))]
    steps = [ring(coarse, code - 1) - ring(coarse, code) for code in sorted(set(codes))]
    return steps, (ring(coarse, 0) - ring(coarse, FINE_TOP)) / FINE_TOP


def carries_only():
    """Fine steps alone, for corners outside CI. The fine code is read off the period line."""
    ring = Ring(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
    coarse = find_coarse(TARGET_GHZ, ring)
    fine, f_ghz = fine_on_line(TARGET_GHZ, ring, coarse)
    steps, fine_lsb = fine_steps(ring, coarse, fine)
    figures = {"fine_step_mhz": max(steps) * 1e3, "fine_step_min_mhz": min(steps) * 1e3, "fine_lsb_mhz": fine_lsb * 1e3,
               "coarse_4g": coarse, "fine_4g": fine, "f_4g_ghz": f_ghz, "runs": len(ring.runs)}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def stepped_template(codes, hold_ns, vdd, folder):
    """The ring deck with the fine code stepped through `codes`, one every hold_ns, as gear 0 steps it."""
    text = TEMPLATE.read_text()
    for k in range(FINE_BITS):
        levels = [(code >> k) & 1 for code in codes]
        points = [f"0 {vdd * levels[0]:.4f}"]
        for index, (before, after) in enumerate(zip(levels, levels[1:]), 1):
            points += [f"{index * hold_ns:.4f}n {vdd * before:.4f}", f"{index * hold_ns + 0.015:.4f}n {vdd * after:.4f}"]
        line = "Vfine%d fine%d_src 0 {vdd*$fine%d}" % (k, k, k)
        if line not in text:
            raise RuntimeError(f"no source for fine bit {k} in {TEMPLATE}")
        text = text.replace(line, f"Vfine{k} fine{k}_src 0 pwl({' '.join(points)})")
    path = Path(folder) / "ring_stepped_template.sp"
    path.write_text(text)
    return path


def lag_lsb(crossings, codes, hold_s, static_ghz, lsb_ghz):
    """Mean frequency error against the static ring at each held code, in LSB, one for every hold after
    the first (negative while the ring is slow)."""
    errors = []
    for index in range(1, len(codes)):
        low, high = index * hold_s, (index + 1) * hold_s
        inside = [t for t in crossings if low <= t < high]
        if len(inside) < 3:
            raise ValueError(f"{len(inside)} crossings from {low:.4g} to {high:.4g} s")
        f_ghz = (len(inside) - 1) / (inside[-1] - inside[0]) / 1e9
        errors.append((f_ghz - static_ghz[codes[index]]) / lsb_ghz)
    return errors


def core_period_ps(coarse, fine, header, netlist, folder, vdd):
    """Mean period of the whole core running free at one code, over its last periods."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"core_c{coarse:02d}_f{fine:04d}"
    deck, log, wave = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.txt"
    levels = {"ref": 0, "inj_en": 0, "sync": 0}
    levels.update({f"ratio{k}": value for k, value in enumerate(bits(16, 5))})
    levels.update({f"coarse{k}": value for k, value in enumerate(bits(coarse, COARSE_BITS))})
    levels.update({f"fine{k}": value for k, value in enumerate(bits(fine, FINE_BITS))})
    controls = "\n".join(f"V{net} {net}_src 0 {vdd * level:.4f}\nR{net} {net}_src {net} {{{100 if net == 'ref' else 1000}*rscale}}"
                         for net, level in levels.items())
    fields = dict(header=header, netlist=netlist, root=ROOT, ring=merged_ring.write_view(folder), controls=controls,
                  step="1p", stop=f"{CORE_NS}n", wave=wave.name)
    deck.write_text(Template((ROOT / "benches" / "ring_core_template.sp").read_text()).substitute(fields))
    wave.unlink(missing_ok=True)
    write_spiceinit(folder)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or "core_run_complete" not in text or re.search(
            r"(?im)^\s*(error|fatal)\b|timestep too small|aborted", text):
        raise RuntimeError(f"ngspice failed in the core run; see {log}")
    times, values = read_wave(wave)
    if times[-1] < 0.999 * CORE_NS * 1e-9:
        raise RuntimeError(f"core run ended at {times[-1]:.4g} s; see {log}")
    return mean_period_ps(crossing_times(times, values, vdd / 2), CORE_PERIODS)


def mean_period_ps(crossings, periods):
    """Mean period over the last `periods` periods of a list of rising crossings in seconds."""
    if periods < 1 or len(crossings) < periods + 1:
        raise ValueError(f"{len(crossings)} rising crossings, need {periods + 1}")
    if any(later <= earlier for earlier, later in zip(crossings, crossings[1:])):
        raise ValueError("crossings do not increase")
    return (crossings[-1] - crossings[-periods - 1]) / periods * 1e12


def compare_core(coarse, fine):
    """Whole core against the ring bench at one code, run by hand outside CI."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    ring_ps = 1e3 / Ring(header, netlist, folder)(coarse, fine)
    core_ps = core_period_ps(coarse, fine, header, netlist, folder, vdd)
    print(f"ring_period_ps = {ring_ps:.6g}")
    print(f"core_period_ps = {core_ps:.6g}")


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    ring = Ring(header, netlist, os.environ["SIGNOFF_DIR"])

    # TUNING RANGE
    ring.expected_ghz = 8.0
    f_high = ring(0, 0)
    ring.expected_ghz = 2.0
    f_low = ring(COARSE_TOP, FINE_TOP)

    # PRESET CODES
    ring.expected_ghz = TARGET_GHZ
    coarse, fine, f_4g = find_codes(TARGET_GHZ, header, netlist, ring.folder, ring)

    # FINE STEP
    steps, fine_lsb = fine_steps(ring, coarse, fine)

    # FINE SPAN
    # Measured at the preset band and at the bands nearest 3.0 and 4.5 GHz, not at every band in between.
    bands = {coarse} | {coarse_for(ring, f) for f in BAND_EDGES_GHZ}
    span = min(fine_span_steps(ring, band) for band in sorted(bands))
    coarse_step = ring(coarse, FINE_MID) - ring(coarse + 1, FINE_MID)

    # SUPPLY AND POWER
    f_up = ring.at_supply(coarse, fine, SUPPLY_STEP_V)
    supply_sensitivity = (f_up - f_4g) / f_4g * 100 / (SUPPLY_STEP_V * 1e3)

    # BANK LAG
    vdd = float(os.environ["SIGNOFF_VDD"])
    static = {code: ring(coarse, code) for code in LAG_CODES}
    lag_folder = ring.folder / "lag"
    lag_folder.mkdir(parents=True, exist_ok=True)
    template = stepped_template(LAG_CODES, LAG_HOLD_NS, vdd, lag_folder)
    stop_ns = LAG_HOLD_NS * len(LAG_CODES)
    times, values, _, _ = run_deck(coarse, LAG_CODES[0], header, netlist, lag_folder, stop_ns, 0.0, 1.0, template)
    lag = lag_lsb(crossing_times(times, values, vdd / 2), LAG_CODES, LAG_HOLD_NS * 1e-9, static, fine_lsb)

    figures = {
        "f_high_ghz": f_high,
        "f_low_ghz": f_low,
        "fine_step_mhz": max(steps) * 1e3,
        "fine_step_min_mhz": min(steps) * 1e3,
        "fine_lsb_mhz": fine_lsb * 1e3,
        "fine_span_steps": span,
        "coarse_step_mhz": coarse_step * 1e3,
        "coarse_4g": coarse,
        "fine_4g": fine,
        "f_4g_ghz": f_4g,
        "power_mw": ring.power_mw(coarse, fine),
        "supply_pct_per_mv": supply_sensitivity,
        "lag_toggle_lsb": lag[0],
        "lag_cycle1_lsb": lag[1],
        "lag_cycle2_lsb": lag[2],
        "lag_cycle3_lsb": lag[3],
        "runs": len(ring.runs),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--core"]:
        compare_core(int(sys.argv[2]), int(sys.argv[3]))
    elif sys.argv[1:2] == ["--carries"]:
        carries_only()
    else:
        main()
