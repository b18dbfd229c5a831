import math
from pathlib import Path

import numpy as np


# INPUT CHECKS

def _series(values, name, minimum=2):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinity")
    return array


def _increasing(values, name, minimum=2):
    array = _series(values, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _waveform(time, values, name):
    time = _increasing(time, "time")
    values = _series(values, name)
    if values.size != time.size:
        raise ValueError(f"{name} has {values.size} points but time has {time.size}")
    return time, values


def _ratio(n_ratio):
    if int(n_ratio) != n_ratio or n_ratio < 3:
        raise ValueError(f"n_ratio must be an integer of at least 3, got {n_ratio}")
    return int(n_ratio)


def _window(time, start, stop):
    if not start < stop:
        raise ValueError(f"window start {start} is not before stop {stop}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start} to {stop} lies outside the data ({time[0]} to {time[-1]})")


# WRDATA TABLE

def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")

    names = lines[0]
    if names[0] != "time":
        raise ValueError(f"{path} has no vector-name header starting with time (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path} repeats a column name (set wr_singlescale)")
    if len(lines) < 3:
        raise ValueError(f"{path} has fewer than two data rows")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(f"{path} line {number} has {len(fields)} columns, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path} line {number} holds a non-number") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} contains NaN or infinity")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path} time goes backwards")

    # XSPICE writes an event instant twice, before and after it: keep the later row.
    data = data[np.append(np.diff(data[:, 0]) > 0, True)]
    if len(data) < 2:
        raise ValueError(f"{path} has fewer than two distinct time points")
    return {name: data[:, column] for column, name in enumerate(names)}


# EDGES

def crossings(time, volts, level, edge):
    time, volts = _waveform(time, volts, "volts")
    if edge == "rise":
        hits = np.nonzero((volts[:-1] < level) & (volts[1:] >= level))[0]
    elif edge == "fall":
        hits = np.nonzero((volts[:-1] > level) & (volts[1:] <= level))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    fraction = (level - volts[hits]) / (volts[hits + 1] - volts[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


# PHASE AND LOCK

def phase_errors(ref_edges, ring_edges, n_ratio):
    ref = _increasing(ref_edges, "ref_edges")
    ring = _increasing(ring_edges, "ring_edges")
    n = _ratio(n_ratio)

    counts = np.diff(np.searchsorted(ring, ref, side="left"))
    first = np.searchsorted(ring, ref[:-1], side="left")
    if first[-1] >= ring.size:
        raise ValueError("ring edges end before the last reference cycle starts")

    # A ring edge a little before the reference edge shows up as the first edge at or after
    # it minus almost one ring period, so wrap the delay to the nearest multiple of T_ref/n.
    delay = ring[first] - ref[:-1]
    ring_period = np.diff(ref) / n
    errors = delay - ring_period * np.round(delay / ring_period)
    return counts, errors


def lock_time(ref_edges, ring_edges, n_ratio, tolerance_s=5e-12, final_cycles=32):
    counts, errors = phase_errors(ref_edges, ring_edges, n_ratio)
    if counts.size < final_cycles + 4:
        raise ValueError(f"{counts.size} reference cycles, need at least {final_cycles + 4}")

    settled = errors[-final_cycles:].mean()
    good = (counts == n_ratio) & (np.abs(errors - settled) <= tolerance_s)
    if not np.all(good[-final_cycles:]):
        raise ValueError("the ring does not settle within the run")

    unlocked = np.nonzero(~good)[0]
    first_locked = unlocked[-1] + 1 if unlocked.size else 0
    return float(np.asarray(ref_edges, dtype=float)[first_locked])


# DRIFT AND RESIDUAL

def drift_per_period(ref_edges, ring_edges, n_ratio):
    ref = _increasing(ref_edges, "ref_edges")
    ring = _increasing(ring_edges, "ring_edges")
    n = _ratio(n_ratio)

    first = np.searchsorted(ring, ref[:-1], side="left")
    if first[-1] + n - 1 >= ring.size:
        raise ValueError("ring edges end before the last reference cycle is complete")

    # Skip the periods on both sides of the injected edge, which the pulse pulls.
    free_period = (ring[first + n - 1] - ring[first + 1]) / (n - 2)
    return n * free_period - np.diff(ref)


def residual(ref_edges, ring_edges, n_ratio, final_cycles=32):
    counts, _ = phase_errors(ref_edges, ring_edges, n_ratio)
    if counts.size < final_cycles:
        raise ValueError(f"{counts.size} reference cycles, need at least {final_cycles}")
    if np.any(counts[-final_cycles:] != n_ratio):
        raise ValueError(f"a final cycle does not hold exactly {n_ratio} ring edges")

    drift = drift_per_period(ref_edges, ring_edges, n_ratio)
    return float(np.max(np.abs(drift[-final_cycles:])))


# REFERENCE SPUR

def spur_dbc(time, volts, f_ref, f_carrier, start, stop):
    time, volts = _waveform(time, volts, "volts")
    _window(time, start, stop)
    if not 0 < f_ref < f_carrier:
        raise ValueError(f"need 0 < f_ref < f_carrier, got {f_ref} and {f_carrier}")

    # Hann leaks a tone into its two neighbouring bins, so use at least four reference
    # periods to keep the sidebands clear of the carrier's main lobe. Windows between measured
    # reference edges come out a few femtoseconds short of whole periods, hence the tolerance.
    periods = math.floor((stop - start) * f_ref + 1e-3)
    if periods < 4:
        raise ValueError(f"window holds {periods} whole reference periods, needs at least 4")

    step = float(np.median(np.diff(time)))
    if step > 1 / (8 * f_carrier):
        raise ValueError(f"time step {step} s is too coarse for a {f_carrier} Hz carrier")

    per_period = max(math.ceil(1 / (f_ref * step)), 16 * math.ceil(f_carrier / f_ref))
    samples = start + np.arange(periods * per_period) / (per_period * f_ref)
    uniform = np.interp(samples, time, volts)
    spectrum = np.abs(np.fft.rfft((uniform - uniform.mean()) * np.hanning(samples.size + 1)[:-1]))

    bin_width = f_ref / periods
    carrier = spectrum[_peak_bin(spectrum, f_carrier / bin_width)]
    lower = spectrum[_peak_bin(spectrum, (f_carrier - f_ref) / bin_width)]
    upper = spectrum[_peak_bin(spectrum, (f_carrier + f_ref) / bin_width)]
    if carrier <= 0:
        raise ValueError("no carrier in the window")
    return float(20 * np.log10(max(lower, upper) / carrier))


def _peak_bin(spectrum, position):
    centre = int(round(position))
    if centre < 1 or centre + 1 >= spectrum.size:
        raise ValueError("tone lies outside the resampled spectrum")
    return centre - 1 + int(np.argmax(spectrum[centre - 1:centre + 2]))


# SUPPLY POWER

def power_mw(time, current, vdd, start, stop):
    time, current = _waveform(time, current, "current")
    _window(time, start, stop)

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, current)
    charge = np.sum(np.diff(grid) * (samples[:-1] + samples[1:]) / 2)
    return float(-charge / (stop - start) * vdd * 1e3)
