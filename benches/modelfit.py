import numpy as np

from measure import _increasing, _series

FINE_BITS = 10


# INPUT CHECKS

def _positive(value, name):
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return float(value)


# BANK TABLES

def coarse_table(codes, periods, f_low, f_high):
    """Coarse codes in ascending order with their periods, checked to bracket f_low to f_high."""
    codes = np.asarray(codes)
    periods = _series(periods, "coarse periods", 2)
    if codes.shape != periods.shape:
        raise ValueError("coarse codes and periods differ in length")
    order = np.argsort(codes)
    codes, periods = codes[order], periods[order]
    if np.any(np.diff(codes) <= 0):
        raise ValueError("a coarse code is repeated")
    if np.any(periods <= 0):
        raise ValueError("a coarse period is not positive")
    if not (periods[0] <= 1 / f_high and periods[-1] >= 1 / f_low):
        raise ValueError(f"coarse periods {periods[0]:.4g} to {periods[-1]:.4g} s do not bracket "
                         f"{f_low / 1e9:g} to {f_high / 1e9:g} GHz")
    return [int(code) for code in codes], [float(period) for period in periods]


def bit_weights(base_code, base_period, toggled_periods):
    """Period change for setting each fine bit, from runs with that one bit of base_code flipped.

    toggled_periods[k] is the period at base_code ^ (1 << k). A positive weight slows the ring.
    """
    if not 0 <= base_code < 1 << FINE_BITS:
        raise ValueError(f"fine code {base_code} does not fit in {FINE_BITS} bits")
    toggled = _series(toggled_periods, "toggled periods", FINE_BITS)
    if toggled.size != FINE_BITS:
        raise ValueError(f"{toggled.size} toggled periods for {FINE_BITS} bits")
    base_period = _positive(base_period, "base period")
    weights = []
    for bit, period in enumerate(toggled):
        set_in_base = (base_code >> bit) & 1
        weights.append(float(base_period - period if set_in_base else period - base_period))
    return weights


def zero_drift_fine(base_code, base_period, weights, target_period):
    """Fine code whose period, from the base period and the bit weights, is nearest the target."""
    if not 0 <= base_code < 1 << FINE_BITS:
        raise ValueError(f"fine code {base_code} does not fit in {FINE_BITS} bits")
    weights = _series(weights, "bit weights", FINE_BITS)
    if weights.size != FINE_BITS:
        raise ValueError(f"{weights.size} bit weights for {FINE_BITS} bits")
    codes = np.arange(1 << FINE_BITS)
    bits = (codes[:, None] >> np.arange(FINE_BITS)) & 1
    base = (base_code >> np.arange(FINE_BITS)) & 1
    periods = _positive(base_period, "base period") + (bits - base) @ weights
    return int(codes[np.argmin(np.abs(periods - _positive(target_period, "target period")))])


# CORRECTION CURVE

def window_phase(crossings, period, lo, hi, least=4):
    """Line through the crossings between lo and hi, as (offset, period).

    A window with at least `least` crossings gets its own fitted period, so that a ring whose period
    differs a little from the given one is still extrapolated correctly over a long gap. A shorter window
    keeps the given period.
    """
    crossings = _series(crossings, "crossings", 1)
    inside = crossings[(crossings > lo) & (crossings < hi)]
    if inside.size == 0:
        raise ValueError(f"no ring crossing between {lo:.4g} and {hi:.4g} s")
    # relative to the first one, so that the rounding never splits the window
    reference = inside[0]
    count = np.round((inside - reference) / period)
    if inside.size >= least and np.unique(count).size == inside.size:
        local, offset = np.polyfit(count, inside - reference, 1)
        return reference + offset, float(local)
    return reference + np.mean((inside - reference) - period * count), period


def pulse_phases(ref_edges, crossings, period, aim, recover, guard):
    """Ring phase before and after each injection pulse, against its reference edge.

    Each gap between pulses is a line through its crossings, extrapolated forward to the pulse after it
    and back to the pulse before it. A crossing sooner than `recover` after a pulse, or later than `guard`
    before the next one, is left out. Positive phase means the ring is late. Returns (before, after) arrays.
    """
    ref_edges = _increasing(ref_edges, "reference edges", 1)
    crossings = _increasing(crossings, "ring crossings", 2)
    period = _positive(period, "period")
    starts = [crossings[0] - 1e-15] + list(ref_edges + recover)
    ends = list(ref_edges - guard) + [crossings[-1] + 1e-15]
    lines = [window_phase(crossings, period, lo, hi) for lo, hi in zip(starts, ends)]
    before, after = [], []
    for k, edge in enumerate(ref_edges):
        (offset, local), (next_offset, next_local) = lines[k], lines[k + 1]
        pre = offset + local * np.round((edge + aim - offset) / local)
        post = next_offset + next_local * np.round((pre - next_offset) / next_local)
        before.append(pre - edge)
        after.append(post - edge)
    return np.array(before), np.array(after)


def largest_gap(phases, centre, reach):
    """Largest spacing of the measured phases, with the centre, over centre - reach to centre + reach.

    The ends of the span count as gaps too, so a side without points gives a gap as wide as the reach.
    """
    phases = _series(phases, "phases", 1)
    inside = np.sort(np.concatenate((phases[np.abs(phases - centre) < reach], [centre])))
    edges = np.concatenate(([centre - reach], inside, [centre + reach]))
    return float(np.max(np.diff(edges)))


# IMPULSE SENSITIVITY

def kick_shifts(kick_times, base, kicked, settle):
    """Time shift of the ring caused by each charge kick.

    base and kicked are lists of crossing arrays (one per node and edge) of the same deck without and
    with the kicks. The shift accumulated up to a time is the mean crossing difference between the
    kick that came before it plus `settle` and the next kick. Positive means the kick delayed the ring.
    """
    kicks = _increasing(kick_times, "kick times", 1)
    if len(base) != len(kicked) or not base:
        raise ValueError("base and kicked runs give different sets of crossings")
    times, differences = [], []
    for plain, moved in zip(base, kicked):
        plain, moved = _series(plain, "base crossings", 1), _series(moved, "kicked crossings", 1)
        if plain.size != moved.size:
            raise ValueError(f"{plain.size} base crossings against {moved.size} kicked ones")
        times.append(plain)
        differences.append(moved - plain)
    times, differences = np.concatenate(times), np.concatenate(differences)

    starts = np.concatenate(([-np.inf], kicks + settle))
    ends = np.concatenate((kicks, [np.inf]))
    accumulated = []
    for lo, hi in zip(starts, ends):
        inside = (times > lo) & (times < hi)
        if not np.any(inside):
            raise ValueError(f"no crossing between {lo:.4g} and {hi:.4g} s to read a kick from")
        accumulated.append(np.mean(differences[inside]))
    return np.diff(accumulated)


def phase_of(times, rising, period):
    """Phase in [0, 1) of each time after the last rising crossing before it."""
    times = _series(times, "times", 1)
    rising = _increasing(rising, "rising crossings", 1)
    index = np.searchsorted(rising, times, side="right") - 1
    if np.any(index < 0):
        raise ValueError("a time comes before the first rising crossing")
    return np.mod((times - rising[index]) / _positive(period, "period"), 1.0)


# NOISE

def white_level(frequencies, psd, floor_from):
    """White part of a noise density: its mean over the frequencies from floor_from up."""
    frequencies = _increasing(frequencies, "frequencies", 2)
    psd = _series(psd, "noise density", frequencies.size)
    if psd.size != frequencies.size or np.any(psd < 0):
        raise ValueError("noise density is negative or does not match its frequencies")
    top = frequencies >= floor_from
    if np.count_nonzero(top) < 2:
        raise ValueError(f"fewer than two noise points from {floor_from:g} Hz up")
    return float(np.mean(psd[top]))


def integrate_psd(frequencies, psd, f_low, f_high):
    """Integral of a one-sided density (units squared per Hz) from f_low to f_high.

    Each interval is integrated as a power law between its end points, which is exact for white and 1/f
    segments on a logarithmic grid.
    """
    frequencies = _increasing(frequencies, "frequencies", 2)
    psd = _series(psd, "noise density", frequencies.size)
    if psd.size != frequencies.size or np.any(psd <= 0):
        raise ValueError("noise density is not positive or does not match its frequencies")
    if not frequencies[0] <= f_low < f_high <= frequencies[-1]:
        raise ValueError(f"band {f_low:g} to {f_high:g} Hz lies outside the data")
    grid = np.concatenate(([f_low], frequencies[(frequencies > f_low) & (frequencies < f_high)], [f_high]))
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(psd)))
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        slope = np.log(s2 / s1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * np.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(total)


def edge_jitter(current_psd, current, transition):
    """Timing noise of one edge from the white noise current of its driver.

    The noise charge gathered over the transition, divided by the drive current, moves the crossing.
    """
    current_psd = float(current_psd)
    if not np.isfinite(current_psd) or current_psd < 0:
        raise ValueError(f"noise current density must be zero or more, got {current_psd}")
    current = _positive(abs(current), "drive current")
    transition = _positive(transition, "transition time")
    return float(np.sqrt(current_psd / 2 * transition) / current)


def sampler_jitter(current_psds, gm, window, slew):
    """Input-referred timing noise of a clocked comparator.

    The two integrating nodes gather noise charge over the window, which is referred to the input through
    the pair's differential transconductance and to time through the input's slew.
    """
    charge = np.sqrt(sum(float(s) for s in current_psds) / 2 * _positive(window, "window"))
    volts = charge / (_positive(abs(gm), "transconductance") * window)
    return float(volts / _positive(abs(slew), "slew"))


def phase_noise(offsets, f0, isf_phase, isf, bias_phase, white, flicker, copies=1):
    """Single-sideband phase noise L(f) in dBc/Hz of a free-running oscillator.

    isf: time shift per unit charge (s/C) at isf_phase (fractions of a cycle). white: one-sided white
    noise current density (A^2/Hz) into the node at bias_phase. flicker: array of (bias points, offsets)
    with the 1/f part at each offset. The white noise adds over the cycle through the square of the
    sensitivity, and the slow noise through the cycle mean of sensitivity times noise amplitude, as it
    moves every cycle alike. copies counts alike nodes (the stages of a ring).
    """
    offsets = _increasing(offsets, "offsets", 1)
    f0 = _positive(f0, "carrier frequency")
    isf_phase, isf = _series(isf_phase, "ISF phases", 4), _series(isf, "ISF", 4)
    bias_phase, white = _series(bias_phase, "bias phases", 4), _series(white, "white noise", 4)
    flicker = np.asarray(flicker, dtype=float)
    if isf.size != isf_phase.size or white.size != bias_phase.size:
        raise ValueError("ISF or noise values do not match their phases")
    if flicker.shape != (bias_phase.size, offsets.size) or not np.all(np.isfinite(flicker)):
        raise ValueError(f"flicker must be {bias_phase.size} by {offsets.size} and finite")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("a noise density is negative")
    if np.any((isf_phase < 0) | (isf_phase >= 1)) or np.any((bias_phase < 0) | (bias_phase >= 1)):
        raise ValueError("phases must lie in [0, 1)")

    grid = (np.arange(512) + 0.5) / 512
    sensitivity = _periodic(grid, isf_phase, isf)
    diffusion = np.mean(sensitivity ** 2 * _periodic(grid, bias_phase, white))
    slow = np.array([np.mean(sensitivity * _periodic(grid, bias_phase, np.sqrt(column))) ** 2
                     for column in flicker.T])
    rate = copies * (diffusion + slow)
    return 10 * np.log10(f0 ** 2 * rate / (2 * offsets ** 2))


def _periodic(grid, phase, values):
    order = np.argsort(phase)
    return np.interp(grid, phase[order], values[order], period=1.0)


# BANK LAG

def linger(crossings, t_step, t_ref, off_weight, cycles=3):
    """Share of the fine weight switched off at t_step that still holds the ring back, in each of the
    reference cycles after the step.

    A cycle's mean ring period is read from the crossings inside it and set against the mean period of
    the next reference cycle after them, by which time the bank has settled. Returns `cycles` shares
    (positive when the ring is still slow).
    """
    crossings = _increasing(crossings, "ring crossings", 4)
    off_weight = float(off_weight)
    if not np.isfinite(off_weight) or off_weight <= 0:
        raise ValueError(f"the weight switched off must be positive, got {off_weight}")
    means = []
    for cycle in range(cycles + 1):
        low = t_step + cycle * t_ref
        inside = crossings[(crossings >= low) & (crossings < low + t_ref)]
        if inside.size < 4:
            raise ValueError(f"{inside.size} ring crossings in reference cycle {cycle + 1} after the step")
        means.append((inside[-1] - inside[0]) / (inside.size - 1))
    return [float((mean - means[-1]) / off_weight) for mean in means[:-1]]
