#!/usr/bin/env python3
import csv
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ring import SUPPLY_STEP_V, TARGET_GHZ, coarse_for  # noqa: E402
from ringcodes import FINE_BITS, FINE_MID, Ring, find_coarse, fine_on_line  # noqa: E402

# The 4.0 GHz band and the bands nearest 3.0 and 4.5 GHz, with 3.5 GHz added so that no two
# neighbouring bands on the plot are more than 0.5 GHz apart.
BAND_TARGETS_GHZ = (3.0, 3.5, 4.5)
FINE_CODES = (*range(0, 1 << FINE_BITS, 128), (1 << FINE_BITS) - 1)
COLUMNS = ("corner", "coarse", "fine", "frequency_ghz")


def choose_bands(ring):
    """Coarse codes to sweep: the 4.0 GHz band, bisected as the sequencer does, then the bands for
    BAND_TARGETS_GHZ read off the line through the mid-scale runs that the bisection made.
    Returns (bands in increasing order, the 4.0 GHz band)."""
    preset = find_coarse(TARGET_GHZ, ring)
    bands = {preset} | {coarse_for(ring, target) for target in BAND_TARGETS_GHZ}
    return sorted(bands), preset


def supply_sensitivity(ring, coarse):
    """Supply sensitivity in %/mV at the fine code for 4.0 GHz in one band, as the ring bench takes it.
    Returns (fine, f_ghz, %/mV)."""
    fine, f_ghz = fine_on_line(TARGET_GHZ, ring, coarse)
    f_up = ring.at_supply(coarse, fine, SUPPLY_STEP_V)
    return fine, f_ghz, (f_up - f_ghz) / f_ghz * 100 / (SUPPLY_STEP_V * 1e3)


# CURVE FILES

def write_curves(path, rows, first_line=None):
    with open(path, "w", newline="") as stream:
        if first_line:
            stream.write(f"# {first_line}\n")
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for corner, coarse, fine, f_ghz in rows:
            writer.writerow((corner, coarse, fine, f"{f_ghz:.6f}"))


def read_curves(path):
    """Rows (corner, coarse, fine, frequency in GHz) of a curve file. Lines starting with # are skipped.
    A missing file, a wrong header, an unreadable or out-of-range value, or no rows at all raise."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise ValueError(f"{path}: header is not {','.join(COLUMNS)}")
    rows = []
    for number, words in enumerate(csv.reader(lines[1:]), 2):
        if len(words) != len(COLUMNS):
            raise ValueError(f"{path}: row {number} has {len(words)} fields")
        try:
            corner, coarse, fine, f_ghz = words[0], int(words[1]), int(words[2]), float(words[3])
        except ValueError as error:
            raise ValueError(f"{path}: row {number}: {error}") from None
        if not corner or not 0 <= coarse < 64 or not 0 <= fine < 1 << FINE_BITS or not 0 < f_ghz < 100:
            raise ValueError(f"{path}: row {number} is out of range: {','.join(words)}")
        rows.append((corner, coarse, fine, f_ghz))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    ring = Ring(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder)

    # BANDS
    bands, preset = choose_bands(ring)
    figures = {"coarse_4g": preset}

    # SWEEP
    # TUNING_SUPPLY_ONLY skips the sweep for the crossings, where only the supply figure is wanted. Such a run
    # prints the supply and temperature it was given, to show that the crossing took effect.
    if os.environ.get("TUNING_SUPPLY_ONLY"):
        figures.update(vdd=float(os.environ["SIGNOFF_VDD"]), temp_c=float(os.environ["SIGNOFF_TEMP"]))
    else:
        rows = []
        for band in bands:
            ring.expected_ghz = ring(band, FINE_MID)
            rows += [(corner, band, fine, ring(band, fine)) for fine in FINE_CODES]
        write_curves(folder / "tuning.csv", rows)
        for band in bands:
            figures[f"f_c{band:02d}_f0000_ghz"] = ring(band, 0)
            figures[f"f_c{band:02d}_f1023_ghz"] = ring(band, FINE_CODES[-1])
        ring.expected_ghz = TARGET_GHZ

    # SUPPLY
    fine, f_ghz, sensitivity = supply_sensitivity(ring, preset)
    figures.update(fine_4g=fine, f_4g_ghz=f_ghz, supply_pct_per_mv=sensitivity, runs=len(ring.runs) + 1)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["ngspice_cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
