import os
import re
import resource
import subprocess
from contextlib import contextmanager
from pathlib import Path

import numpy as np

import inject
import measure
import merged_ring
import modelfit
import ringcodes

ROOT = Path(__file__).resolve().parent.parent
STEP = 1e-12

# PULSE TRAINS
PULSE_GAP_PERIODS = 16         # ring periods between pulses, one reference cycle as in the loop
LATE_PULSES = 5
DRIFT = 0.6e-12                # ring drift between pulses of the first run
FIRST_OFFSET = 35e-12          # first pulse this far late of the expected null, near the late peak
EARLY_TARGETS = np.array([-60, -32, -22, -16, -11, -7, -3, 1, 5]) * 1e-12   # against the first run's null
EARLY_FADE = 50e-12            # at one pulse a cycle the early side peaks about 22 ps early of the null
FILL_PULSES = 3
FILL_RUNS = 2
NULL_GUESS = 45e-12            # crossing after the reference edge where the pulse centre falls
RECOVER = 0.6e-9
GUARD = 0.05e-9
FREE_START = 0.35e-9
FREE_STOP = 6.0e-9               # 2.65 ns of crossings after the settling time
TAIL = 1.0e-9                  # ring crossings read after the last pulse
NULL_REACH = 10e-12
NULL_GRID = 5e-12
START = ringcodes.START         # the ring bench's start, shares of VDD
NUDGE = 0.5e-12
REF_HIGH = 2.0e-9              # half the reference period, as REF's own duty

# REST OF THE RING PERIOD
FAR_STEP = 13e-12              # planned spacing, under FAR_GAP so that a miss of 2 ps still fits
FAR_GAP = 15e-12
LATE_HOLD = 55e-12             # at ss the late side corrects 13 to 16 ps out to 54 ps, and 2.7 ps at 78 ps
LATE_REACH = 85e-12
EARLY_REACH = 90e-12


# RUNS

class TimestepAbort(SystemExit):
    """ngspice stopped with a time step too small."""


class Runs:
    """ngspice runs of one corner, one at a time, in the run folder."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)

    def __call__(self, name, text, marker="model_run_complete"):
        deck, log = self.folder / f"{name}.sp", self.folder / f"{name}.log"
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        output = done.stdout + done.stderr
        log.write_text(output)
        # An aborted ASAP7 run can exit with 0, so the marker echoed after the analyses is required.
        if re.search(r"(?i)timestep too small", output):
            raise TimestepAbort(f"ngspice stopped with a time step too small in {name}; see {log}")
        if done.returncode != 0 or marker not in output or re.search(r"(?im)^\s*(error|fatal)\b|aborted", output):
            raise SystemExit(f"ngspice failed in {name}; see {log}")
        return output


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@contextmanager
def signoff_paths(header, netlist, folder):
    """inject's deck reads its includes from signoff's variables, so they point at this run's files
    while a deck is built."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    saved = {name: os.environ.get(name) for name in names}
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder))
    try:
        yield
    finally:
        for name, value in saved.items():
            if value is None:
                os.environ.pop(name, None)
            else:
                os.environ[name] = value


# PULSE PLAN

def pulse_edges(grid, period, first_phase, drifts, gap_periods=PULSE_GAP_PERIODS, start=None):
    """Reference edges of a pulse train, the first one first_phase early of a free crossing on grid.

    The first edge falls near start. Each later edge comes gap_periods ring periods after the one
    before, plus that gap's drift.
    """
    target = FREE_START + ringcodes.SETTLE_NS * 1e-9 if start is None else start
    edges = [grid + period * np.round((target - grid) / period) - first_phase]
    for drift in drifts:
        edges.append(edges[-1] + gap_periods * period + drift)
    return np.array(edges)


def prior_correction(phase, null, slope, largest):
    """Correction expected before it is measured: linear about the null, fading on the early side.

    Early of the null the crossing has passed before the pulse and N1 closes the switch, so the pulse
    moves the ring little there.
    """
    error = phase - null
    if error >= 0:
        return min(slope * error, largest)
    return slope * error * max(0.0, 1 + error / EARLY_FADE)


def planned_drifts(targets, estimate):
    """Drift of each gap that brings the next pulse onto its target, from the estimated correction.

    A miss in one pulse shrinks by the slope of the curve at the next.
    """
    return [(now - estimate(now)) - following for now, following in zip(targets[:-1], targets[1:])]


def arc_targets(low, high, period, step=FAR_STEP):
    """Pulse targets evenly spaced over the arc from low back round to high - period, no gap wider than step.

    The targets fall, so a train through them walks the ring earlier, past half a period from the null.
    """
    if not (np.isfinite(low) and np.isfinite(high) and low <= high < low + period):
        raise ValueError(f"no arc from {low:.4g} back round to {high:.4g} on a period of {period:.4g}")
    length = low + period - high
    count = int(np.ceil(length / step)) - 1
    return low - length * np.arange(1, count + 1) / (count + 1)


def arc_fills(phase, low, high, period, widest=FAR_GAP):
    """Targets that split each gap wider than widest over the arc from low back round to high - period into
    equal gaps, the widest gaps first and FILL_PULSES targets at most, in falling order."""
    phase = np.asarray(phase, dtype=float)
    if not np.all(np.isfinite(phase)):
        raise ValueError("phases must be finite")
    arc = low - np.mod(low - phase, period)
    points = np.sort(np.concatenate(([high - period, low], arc[(arc > high - period) & (arc < low)])))
    gaps = np.diff(points)
    targets = []
    for k in np.argsort(-gaps, kind="stable"):
        if gaps[k] <= widest:
            break
        count = int(np.ceil(gaps[k] / widest)) - 1
        targets += list(points[k] + gaps[k] * np.arange(1, count + 1) / (count + 1))
    return sorted(targets[:FILL_PULSES], reverse=True)


def far_prior(phase, correction, null, period):
    """Correction expected over the whole ring period from the measured points.

    The late end's value holds to LATE_HOLD after the null and fades to none at LATE_REACH, and the early
    end's fades to none at EARLY_REACH. Anchors that fall within the measured span are left out. The
    returned estimate takes any phase and reads it modulo the period.
    """
    phase, correction = np.asarray(phase, dtype=float), np.asarray(correction, dtype=float)
    if phase.shape != correction.shape or phase.size < 2 or not np.all(np.isfinite(phase) & np.isfinite(correction)):
        raise ValueError("the measured curve needs two or more finite points")
    order = np.argsort(phase)
    phase, correction = phase[order], correction[order]
    anchors = [(null - EARLY_REACH, 0.0), (null + LATE_HOLD, correction[-1]), (null + LATE_REACH, 0.0)]
    anchors = [(x, y) for x, y in anchors if x < phase[0] or x > phase[-1]]
    known = np.concatenate((phase, [x for x, _ in anchors]))
    value = np.concatenate((correction, [y for _, y in anchors]))
    return lambda at: float(np.interp(at, known, value, period=period))


def wrapped(phase, null, period):
    """Phases moved by whole periods to within half a period of the null. Nearer ones keep their exact value."""
    phase = np.asarray(phase, dtype=float)
    return phase - period * np.round((phase - null) / period)


def gap_middles(phase, null):
    """First-pulse targets at the middles of the gaps wider than the grid within the reach of the null."""
    phase = np.asarray(phase)
    points = np.sort(np.concatenate((phase[np.abs(phase - null) < NULL_REACH], [null - NULL_REACH, null + NULL_REACH])))
    return [(a + b) / 2 for a, b in zip(points[:-1], points[1:]) if b - a > NULL_GRID][:FILL_PULSES]


# RUNS OF THE CURVE

def deck_start(vdd):
    return {node: share * vdd for node, share in START.items()}


def free_ring(runs, codes, vdd):
    """Period and one crossing of the free ring in the correction deck, with REF held low."""
    control = ["set wr_singlescale", "set wr_vecnames", "wrdata correction_free.txt v(n2) v(n3) v(pulse)"]
    text = inject.deck(codes, "0", 1, f".tran {STEP:.3e} {FREE_STOP:.6e} 0 {STEP:.3e}", control, deck_start(vdd))
    runs("correction_free", text, marker="analysis done")
    table = measure.read_table(runs.folder / "correction_free.txt")
    if table["time"][-1] < 0.999 * FREE_STOP:
        raise SystemExit("correction_free stopped early")
    if np.max(table["v(pulse)"]) > 0.1 * vdd:
        raise SystemExit("correction_free: PULSE rose with REF low")
    ring = measure.crossings(table["time"], table["v(n3)"] - table["v(n2)"], 0.0, "rise")
    ring = ring[ring > ringcodes.SETTLE_NS * 1e-9]
    if ring.size < 6:
        raise SystemExit(f"correction_free: {ring.size} ring crossings after the settling time")
    period = float(np.polyfit(np.arange(ring.size), ring, 1)[0])
    return period, float(ring[0])


def correction_run(runs, name, codes, period, grid, first_phase, drifts, vdd):
    """One pulse train. Returns the phases before and after each pulse, the pulse centre, REF's lag
    behind its source and the table."""
    edges = pulse_edges(grid, period, first_phase, drifts)
    stop = edges[-1] + RECOVER + TAIL
    nodes = ["ref", "pulse", "n1", "n2", "n3", "dclk", "refb", "xrefbuf.mid", "xpulse.pb", "xpulse.w1", "xpulse.w2",
             "xpulse.dlyb", "divck"]
    control = ["set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt " + " ".join(f"v({n})" for n in nodes)]

    def text():
        points = ["0 0"]
        for edge in edges:
            points += [f"{edge - inject.EDGE / 2:.6e} 0", f"{edge + inject.EDGE / 2:.6e} {{vdd}}",
                       f"{edge + REF_HIGH:.6e} {{vdd}}", f"{edge + REF_HIGH + inject.EDGE:.6e} 0"]
        return inject.deck(codes, f"pwl({' '.join(points)})", 1, f".tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
                           control, deck_start(vdd))

    # A run that stops with a time step too small at a REF corner is run once more with every REF edge
    # NUDGE later, which has cleared it. The phases are measured, so the shift only moves the targets.
    try:
        runs(name, text(), marker="analysis done")
    except TimestepAbort:
        edges = edges + NUDGE
        runs(name, text(), marker="analysis done")
    table = measure.read_table(runs.folder / f"{name}.txt")
    if table["time"][-1] < 0.999 * stop:
        raise SystemExit(f"{name} stopped early")

    time = table["time"]
    ref = measure.crossings(time, table["v(ref)"], vdd / 2, "rise")
    rise = measure.crossings(time, table["v(pulse)"], vdd / 2, "rise")
    fall = measure.crossings(time, table["v(pulse)"], vdd / 2, "fall")
    if not (ref.size == rise.size == fall.size == edges.size):
        raise SystemExit(f"{name}: expected {edges.size} edges on REF and PULSE")
    aim = float(np.mean((rise + fall) / 2 - ref))
    ring = measure.crossings(time, table["v(n3)"] - table["v(n2)"], 0.0, "rise")
    ring = ring[ring > ringcodes.SETTLE_NS * 1e-9]
    before, after = modelfit.pulse_phases(ref, ring, period, aim, RECOVER, GUARD)
    return before, after, aim, float(np.mean(ref - edges)), table


def summary(before, after, period):
    """Null, beta, lock range and largest gap near the null of the measured pairs, and the curve within half
    a period of the null."""
    null, beta = inject.correction_fit(before, after, period)
    phase = wrapped(before, null, period)
    order = np.argsort(phase)
    return dict(phase=phase[order], correction=(before - after)[order], null=float(null), beta=float(beta),
                lock_range=float(inject.lock_range(before, after - before, null)),
                gap=modelfit.largest_gap(before, null, NULL_REACH))


# CURVE

def correction_curve(header, netlist, folder, codes, vdd, period=None, grid=None):
    """Correction curve of the ring at codes (coarse, fine), pulses one reference cycle apart.

    The ring runs in inject's deck (refbuf, pulse generator, switch, replicas and the ring's loads) from
    the ring runs' start. period and grid (a free crossing with that start) place the first pulse, and a
    free run of the same deck measures them when either is missing. Phases are REF's 50% crossing to the
    N2/N3 crossing and the correction is phase before minus phase after. The curve covers the whole ring
    period, from half a period early of the null to half a period late. Returns a dict with phase and
    correction (sorted by phase), null, beta, lock_range, gap, aim, period, table (the run through the
    null), ref_lag (REF's crossing after its source's edge) and cpu_s.
    """
    start_cpu = cpu_seconds()
    runs = Runs(folder)
    merged_ring.write_view(runs.folder, "ring.sp")
    with signoff_paths(header, netlist, runs.folder):
        if period is None or grid is None:
            period, grid = free_ring(runs, codes, vdd)

        # LATE SIDE
        # The first run comes in from the late side with a small drift, and its last two points give a
        # first null and slope.
        before, after, aim, ref_lag, _ = correction_run(runs, "correction_late", codes, period, grid,
                                               NULL_GUESS + FIRST_OFFSET, [DRIFT] * (LATE_PULSES - 1), vdd)
        removed = before - after
        slope = (removed[-2] - removed[-1]) / (before[-2] - before[-1])
        slope = float(np.clip(slope if np.isfinite(slope) else 0.5, 0.2, 1.0))
        null_estimate = before[-1] - removed[-1] / slope
        largest = float(np.max(np.abs(removed)))

        # EARLY SIDE AND NULL
        targets = null_estimate + EARLY_TARGETS
        drifts = planned_drifts(targets, lambda phase: prior_correction(phase, null_estimate, slope, largest))
        more_before, more_after, _, _, table = correction_run(runs, "correction_null", codes, period, grid, targets[0],
                                                           drifts, vdd)
        before, after = np.concatenate((before, more_before)), np.concatenate((after, more_after))

        # GAPS NEAR THE NULL
        # Up to twice more, aimed at the middles of the gaps wider than the grid, from the measured curve.
        for attempt in range(FILL_RUNS):
            null, _ = inject.correction_fit(before, after, period)
            if modelfit.largest_gap(before, null, NULL_REACH) <= NULL_GRID:
                break
            middles = gap_middles(before, null)
            order = np.argsort(before)
            measured = lambda phase: float(np.interp(phase, before[order], (before - after)[order]))  # noqa: E731
            more_before, more_after, _, _, _ = correction_run(runs, f"correction_fill{attempt}", codes, period, grid,
                                                           middles[0], planned_drifts(middles, measured), vdd)
            before, after = np.concatenate((before, more_before)), np.concatenate((after, more_after))

        # REST OF THE RING PERIOD
        # One train walks the ring earlier from the early end of the points so far, through half a period
        # from the null, round to their late end. A miss carries on to the later pulses and grows where the
        # correction falls with phase, so the late side's steep fall, which the estimate knows least, comes
        # last. Gaps still wider than FAR_GAP get one more run, planned from the measured points.
        null, _ = inject.correction_fit(before, after, period)
        low, high = float(np.min(before)), float(np.max(before))
        targets = arc_targets(low, high, period)
        estimate = far_prior(before, before - after, null, period)
        more_before, more_after, _, _, _ = correction_run(runs, "correction_far", codes, period, grid,
                                                       targets[0] + ref_lag, planned_drifts(targets, estimate), vdd)
        before, after = np.concatenate((before, more_before)), np.concatenate((after, more_after))
        fills = arc_fills(before, low, high, period)
        if fills:
            measured = lambda phase: float(np.interp(phase, before, before - after, period=period))  # noqa: E731
            more_before, more_after, _, _, _ = correction_run(runs, "correction_far_fill", codes, period, grid,
                                                           fills[0] + ref_lag, planned_drifts(fills, measured), vdd)
            before, after = np.concatenate((before, more_before)), np.concatenate((after, more_after))

    curve = summary(before, after, period)
    curve.update(aim=aim, period=period, table=table, ref_lag=ref_lag, cpu_s=cpu_seconds() - start_cpu)
    return curve
