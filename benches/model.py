#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

# Appended, not prepended, because this file's name is also the name of the model package.
if str(Path(__file__).resolve().parent) not in sys.path:
    sys.path.append(str(Path(__file__).resolve().parent))
import correction  # noqa: E402
from correction import Runs, cpu_seconds  # noqa: E402
import measure  # noqa: E402
import merged_ring  # noqa: E402
import modelfit  # noqa: E402
import ringcodes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "model_ring_template.sp"
CORE_TEMPLATE = ROOT / "benches" / "model_core_template.sp"

F_REF = 250e6
RATIO = 16
TARGET_HZ = RATIO * F_REF
T_REF = 1 / F_REF
BAND_HZ = (3.0e9, 4.5e9)
STEP = 1e-12

# BANK TABLES
TABLE_CODES = (0, 16, 32, 48, 63)
TABLE_CYCLES = 3.5
FINE_CYCLES = 5
SUPPLY_STEP_V = 0.01

# DETECTOR BALANCE ON THE CORE
# From the uic start, with every X node at ground, the core's period at ss fell from 264 to 250 ps over
# 6 ns while the bias and bank nodes rose, and a 4 ns probe planned the edges 2 ps a period short.
PROBE_STOP = 8.0e-9
FIRST_EDGE = 8.6e-9
SETTLE_FROM = 1.5e-9           # crossings of the core before this are start-up
# Phases after injection against the null, one a cycle. The first cycle gives no decision, because the
# divider's arming latch keeps DIVCLK low on the edge that SYNC lets through.
BALANCE_TARGETS = np.array([0, -6, 8, -3, 5, -1, 3, 1, 2]) * 1e-12
EARLY_READ = 1.0e-9            # after each reference edge, once the SR latch holds the decision
TAIL = 1.7e-9
SYNC_LEAD = 90e-12
REF_EDGE = 15e-12

# IMPULSE SENSITIVITY AND NOISE
KICKS = 21
KICK_CHARGE = 1e-15
KICK_START = 0.8e-9
KICK_SETTLE_PERIODS = 0.5
BIAS_POINTS = 16
NOISE_SWEEP = "dec 5 1e3 1e10"
WHITE_FROM = 1e9
OFFSETS = np.geomspace(1e4, 1e9, 16)

# BANK LAG AND DIVIDER
SYNC_RELEASE = 0.3e-9
CODE_STEP = 3.5e-9             # after the ring's settling time
LINGER_CYCLES = 3              # the bank settles within about 10 ns of a bit-9 carry
LAG_STOP = CODE_STEP + (LINGER_CYCLES + 1) * T_REF
LAG_FROM = (511, 512)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model: {name} is not set; run this bench through signoff")
    return value


def ring_text(coarse, fine, header, netlist, stop, wave, dvdd=0.0):
    """The loaded ring deck of the ring runs, with the fine bits given as code nets or 0 and 1."""
    fine_bits = fine if isinstance(fine, (list, tuple)) else ringcodes.bits(fine, ringcodes.FINE_BITS)
    fields = {f"coarse{k}": value for k, value in enumerate(ringcodes.bits(coarse, ringcodes.COARSE_BITS))}
    fields.update({f"fine{k}": value for k, value in enumerate(fine_bits)})
    fields.update(header=header, netlist=netlist, ring=merged_ring.write_view(), dvdd=dvdd, step=f"{STEP * 1e12:g}p",
                  stop=f"{stop * 1e9:.4f}n", settle=f"{ringcodes.SETTLE_NS}n", wave=wave)
    fields.update(ringcodes.start_fields())
    return Template(TEMPLATE.read_text()).substitute(fields)


def netlist_part(text):
    """The circuit of a ring deck without its start conditions and analysis."""
    return text[:text.index("* START")]


def nodes_table(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"model: {path} can't be read: {error}")
    if data.shape[1] != 4 or data.shape[0] < 10:
        raise SystemExit(f"model: {path} is not a table of time and three ring nodes")
    return data[:, 0], data[:, 1:]


# HELD-BIAS NOISE

def held_noise(runs, name, circuit, holds, probes, input_source):
    """Noise current density and DC current into probe nodes, each bias set holding the given nodes.

    holds: list of dicts {node: volts}, one for each bias set, every dict with the same nodes. probes:
    the held nodes whose current is read. Returns (frequencies, psd[set][probe], current[set][probe]).
    """
    nodes = list(holds[0])
    lines = [circuit, "* HELD NODES"]
    for index, node in enumerate(nodes):
        lines.append(f"Vhold{index} {node} 0 dc {holds[0][node]:.6f}")
    for index, node in enumerate(probes):
        lines.append(f"Hsense{index} sense{index} 0 Vhold{nodes.index(node)} 1")
    lines += [".options sparse", ".control"]
    count = 0
    for number, bias in enumerate(holds):
        lines += [f"alter Vhold{index} dc = {bias[node]:.6f}" for index, node in enumerate(nodes)]
        lines += ["op", f"wrdata {name}_{number}_op.txt " + " ".join(
            f"i(Vhold{nodes.index(node)})" for node in probes)]
        for index in range(len(probes)):
            count += 1
            lines += [f"noise v(sense{index}) {input_source} {NOISE_SWEEP}",
                      f"wrdata {name}_{number}_{index}.txt noise{2 * count - 1}.onoise_spectrum"]
    lines += ["echo model_run_complete", ".endc", ".end"]
    runs(name, "\n".join(lines) + "\n")

    psd, current, frequencies = [], [], None
    for number in range(len(holds)):
        op = np.loadtxt(runs.folder / f"{name}_{number}_op.txt", ndmin=2)
        if op.shape != (1, 2 * len(probes)):
            raise SystemExit(f"model: {name}: operating point {number} is garbled")
        current.append(list(op[0, 1::2]))
        row = []
        for index in range(len(probes)):
            data = np.loadtxt(runs.folder / f"{name}_{number}_{index}.txt", ndmin=2)
            if data.shape[1] != 2 or data.shape[0] < 10:
                raise SystemExit(f"model: {name}: noise run {number}, {index} is garbled")
            if frequencies is None:
                frequencies = data[:, 0]
            row.append(data[:, 1] ** 2)   # V/sqrt(Hz) across 1 ohm, so A^2/Hz
        psd.append(row)
    return frequencies, np.array(psd), np.array(current)


def values_at(time, table, nodes, instant):
    return {node: float(np.interp(instant, time, table[f"v({node})"])) for node in nodes}


# BANK TABLES

def table_period(ring, code, expected_period):
    """Free period at one coarse code and mid-scale fine code, from a run of a few cycles.

    The run is sized from the expected period, and rerun twice as long if it holds too few crossings.
    """
    for attempt in range(2):
        stop_ns = ringcodes.SETTLE_NS + TABLE_CYCLES * expected_period * 1e9 * (2 if attempt else 1)
        times, values, _, vring = ringcodes.run_deck(code, ringcodes.FINE_MID, ring.header, ring.netlist, ring.folder,
                                                     stop_ns, 0.0, ringcodes.STEP_PS, ring.template)
        try:
            return 1e-9 / ringcodes.frequency_ghz(times, values, vring / 2, ringcodes.SETTLE_NS * 1e-9, 2)
        except ValueError:
            if attempt:
                raise


def bank_tables(ring, vdd):
    # COARSE TABLE
    # The period is close to linear in the coarse code, so each run is sized from the two before it.
    table = {}
    for code in TABLE_CODES:
        if not table:
            expected = 1 / 6e9
        elif len(table) == 1:
            expected = 2.5 * table[0]
        else:
            (c0, p0), (c1, p1) = sorted(table.items())[-2:]
            expected = p1 + (p1 - p0) * (code - c1) / (c1 - c0)
        table[code] = table_period(ring, code, 1.15 * expected)

    # COARSE CODE FOR 4.0 GHZ
    # Read off the table, then the neighbour on the far side of 4.0 GHz is run too and the nearer one kept.
    codes = sorted(table)
    estimate = np.interp(1 / TARGET_HZ, [table[c] for c in codes], codes)
    coarse = int(np.clip(round(estimate), 1, 62))
    # A table code is run again with as many cycles as the fine-weight runs.
    # Sized for a ring 10% slow, so that every run holds at least the cycles it asks for.
    ring.cycles, ring.expected_ghz = FINE_CYCLES, 0.9 * TARGET_HZ / 1e9
    ring.runs.pop((coarse, ringcodes.FINE_MID), None)
    table[coarse] = 1e-9 / ring(coarse, ringcodes.FINE_MID)
    other = coarse + 1 if table[coarse] < 1 / TARGET_HZ else coarse - 1
    ring.runs.pop((other, ringcodes.FINE_MID), None)
    table[other] = 1e-9 / ring(other, ringcodes.FINE_MID)
    coarse = min((coarse, other), key=lambda code: abs(table[code] * TARGET_HZ - 1))
    base = table[coarse]

    # FINE WEIGHTS
    time, nodes = nodes_table(ring.folder / f"ring_c{coarse:02d}_f{ringcodes.FINE_MID:04d}.txt.nodes")
    grid = measure.crossings(time, nodes[:, 2] - nodes[:, 1], 0.0, "rise")[-1]
    toggled = [1e-9 / ring(coarse, ringcodes.FINE_MID ^ (1 << bit)) for bit in range(ringcodes.FINE_BITS)]
    weights = modelfit.bit_weights(ringcodes.FINE_MID, base, toggled)
    codes, periods = modelfit.coarse_table(list(table), [table[c] for c in table], *BAND_HZ)

    # SUPPLY
    f_up = ring.at_supply(coarse, ringcodes.FINE_MID, SUPPLY_STEP_V)
    sensitivity = (f_up * 1e9 * base - 1) / SUPPLY_STEP_V
    return dict(coarse=coarse, period=base, grid=grid, codes=codes, periods=periods, weights=weights,
                supply=sensitivity)


# DETECTOR BALANCE ON THE CORE

def injected_targets(post_targets, phase, correction):
    """Phases before injection whose measured corrections leave the ring at each phase after injection."""
    order = np.argsort(phase)
    phase, correction = np.asarray(phase)[order], np.asarray(correction)[order]
    grid = np.linspace(phase[0], phase[-1], 4001)
    # Neighbouring points of the measured curve can fold it by a fraction of a ps, which only blurs the
    # plan, so the phase after injection is made to rise before it is inverted.
    after = np.maximum.accumulate(grid - np.interp(grid, phase, correction))
    post_targets = np.asarray(post_targets)
    if np.any(post_targets < after[0]) or np.any(post_targets > after[-1]):
        raise SystemExit("model: a planned phase after injection lies outside the measured curve")
    return np.interp(post_targets, after, grid)


def balance_phase(after, early):
    """Phase after injection at which the detector's decisions turn from early to late.

    The threshold is the midpoint of the gap that misclassifies the fewest cycles, so a single odd
    decision moves it no further than its neighbours. More than one misclassified cycle fails, because
    the decisions then do not split at one phase. Returns (balance, low, high, misses).
    """
    after = np.asarray(after, dtype=float)
    early = np.asarray(early, dtype=bool)
    if after.shape != early.shape or after.size < 2 or not np.all(np.isfinite(after)):
        raise ValueError("phases and decisions are garbled")
    if early.all() or not early.any():
        raise ValueError("every decision is the same, so the balance lies outside the phases swept")
    order = np.argsort(after)
    after, early = after[order], early[order]
    misses = [int(np.count_nonzero(~early[:k]) + np.count_nonzero(early[k:])) for k in range(1, after.size)]
    best = int(np.argmin(misses)) + 1
    if misses[best - 1] > 1:
        raise ValueError(f"the decisions leave {misses[best - 1]} cycles on the wrong side of any one phase")
    return (after[best - 1] + after[best]) / 2, after[best - 1], after[best], misses[best - 1]


def core_controls(coarse, fine, vdd, sync_at):
    """Codes held from drivers of 1 kohm, INJ_EN high and SYNC released ahead of the first reference edge."""
    def held(name, value):
        return f"V{name} {name}_src 0 {vdd * value:.4f}\nR{name} {name}_src {name} {{1k*rscale}}"

    lines = [held("inj_en", 1),
             f"Vdiv_sync div_sync_src 0 pwl(0 {vdd:.4f} {sync_at * 1e9:.4f}n {vdd:.4f} {(sync_at + 15e-12) * 1e9:.4f}n 0)",
             "Rdiv_sync div_sync_src div_sync {1k*rscale}"]
    lines += [held(f"ratio{bit}", value) for bit, value in enumerate(ringcodes.bits(RATIO, 5))]
    lines += [held(f"coarse{bit}", value) for bit, value in enumerate(ringcodes.bits(coarse, ringcodes.COARSE_BITS))]
    lines += [held(f"fine{bit}", value) for bit, value in enumerate(ringcodes.bits(fine, ringcodes.FINE_BITS))]
    return "\n".join(lines)


def core_text(coarse, fine, header, netlist, vdd, edges, stop, wave):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - REF_EDGE / 2:.6e} 0", f"{edge + REF_EDGE / 2:.6e} {{vdd}}",
                   f"{edge + T_REF / 2 - REF_EDGE / 2:.6e} {{vdd}}", f"{edge + T_REF / 2 + REF_EDGE / 2:.6e} 0"]
    fields = dict(header=header, netlist=netlist, root=ROOT, ring=merged_ring.write_view(),
                  ref_wave=f"pwl({' '.join(points)})",
                  controls=core_controls(coarse, fine, vdd, FIRST_EDGE - SYNC_LEAD), step=f"{STEP * 1e12:g}p",
                  stop=f"{stop * 1e9:.4f}n", wave=wave)
    return Template(CORE_TEMPLATE.read_text()).substitute(fields)


def settled_period(crossings):
    """Period that a ring settling geometrically converges to, from its last three periods."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < 4 or not np.all(np.isfinite(crossings)) or np.any(np.diff(crossings) <= 0):
        raise ValueError("a settled period needs at least four increasing crossings")
    periods = np.diff(crossings)[-3:]
    steps = np.diff(periods)
    ratio = steps[1] / steps[0] if steps[0] != 0 else 0.0
    if not 0 < ratio < 0.9:
        return float(periods[-1])
    return float(periods[-1] + steps[1] * ratio / (1 - ratio))


def core_crossings(table, since):
    crossing = measure.crossings(table["time"], table["v(xcore.n3)"] - table["v(xcore.n2)"], 0.0, "rise")
    return crossing[crossing > since]


def detector_offset(runs, coarse, fine, curve, header, netlist, vdd):
    """Detector offset against the null: the phase after injection at which the core's detector balances.

    The whole core runs with its codes held. A probe of the same deck, stopped before the first reference
    edge, gives the free ring's crossings, and the reference edges are then planned so that the phases
    after injection sweep BALANCE_TARGETS about the null. Each cycle gives its phase after injection and
    its EARLY decision.
    """
    # PROBE OF THE FREE CORE
    # The period still creeps up for a few nanoseconds after the start, so the gaps are planned on the
    # period that the last three periods of the probe converge to.
    runs("core_probe", core_text(coarse, fine, header, netlist, vdd, [], PROBE_STOP, "core_probe.txt"))
    probe = measure.read_table(runs.folder / "core_probe.txt")
    free = core_crossings(probe, SETTLE_FROM)
    if free.size < 5 or probe["time"][-1] < 0.999 * PROBE_STOP:
        raise SystemExit("model: the core's ring did not run in the probe")
    period, grid = settled_period(free), float(free[-1])

    # PLANNED REFERENCE EDGES
    targets = injected_targets(curve["null"] + BALANCE_TARGETS, curve["phase"], curve["correction"])
    order = np.argsort(curve["phase"])
    measured = lambda phase: float(np.interp(phase, curve["phase"][order], curve["correction"][order]))  # noqa: E731
    drifts = correction.planned_drifts(targets, measured)
    # The REF pin lags its source by the edge and the source resistance, as in the correction runs.
    edges = correction.pulse_edges(grid, period, targets[0] + curve["ref_lag"], drifts, start=FIRST_EDGE)
    stop = edges[-1] + TAIL
    # A time step too small at a REF corner is cleared by moving every edge a little, as in the correction runs.
    try:
        runs("core_balance", core_text(coarse, fine, header, netlist, vdd, edges, stop, "core_balance.txt"))
    except correction.TimestepAbort:
        edges = edges + correction.NUDGE
        runs("core_balance", core_text(coarse, fine, header, netlist, vdd, edges, stop, "core_balance.txt"))
    table = measure.read_table(runs.folder / "core_balance.txt")
    if table["time"][-1] < 0.999 * stop:
        raise SystemExit("model: core_balance stopped early")

    # PHASES AND DECISIONS
    time = table["time"]
    ref = measure.crossings(time, table["v(ref)"], vdd / 2, "rise")
    # At ff PULSE crosses mid-supply once as the uic start settles, so only later edges count.
    rise = measure.crossings(time, table["v(xcore.pulse)"], vdd / 2, "rise")
    fall = measure.crossings(time, table["v(xcore.pulse)"], vdd / 2, "fall")
    rise, fall = rise[rise > SETTLE_FROM], fall[fall > SETTLE_FROM]
    divclk = measure.crossings(time, table["v(divclk)"], vdd / 2, "rise")
    if not (ref.size == rise.size == fall.size == edges.size):
        raise SystemExit(f"model: core_balance: expected {edges.size} edges on REF and PULSE")
    aim = float(np.mean((rise + fall) / 2 - ref))
    ring = core_crossings(table, SETTLE_FROM)
    before, after = modelfit.pulse_phases(ref, ring, period, aim, correction.RECOVER, correction.GUARD)
    early = np.interp(ref + EARLY_READ, time, table["v(early)"]) > vdd / 2

    # The divider must count the injected crossing, which SYNC sets, so from the second cycle on each
    # DIVCLK edge follows one within a ring period.
    injected = ring[np.argmin(np.abs(ring[None, :] - (ref + aim)[:, None]), axis=1)]
    if divclk.size < ref.size - 1:
        raise SystemExit(f"model: core_balance: {divclk.size} DIVCLK edges in {ref.size} cycles")
    counted = divclk[np.minimum(np.searchsorted(divclk, injected), divclk.size - 1)]
    decided = (counted > injected) & (counted - injected < period)
    if not np.all(decided[1:]):
        raise SystemExit("model: core_balance: DIVCLK does not follow the injected crossing in every cycle")
    counted[~decided] = np.nan

    with open(runs.folder / "core_balance.csv", "w") as out:
        out.write("cycle,before_ps,after_ps,early,divclk_ps\n")
        for k in range(ref.size):
            out.write(f"{k},{before[k] * 1e12:.3f},{after[k] * 1e12:.3f},{int(early[k]) if decided[k] else ''},"
                      f"{(counted[k] - ref[k]) * 1e12:.3f}\n")

    try:
        balance, low, high, misses = balance_phase(after[decided], early[decided])
    except ValueError as error:
        raise SystemExit(f"model: core_balance: {error}")
    return dict(offset=float(balance - curve["null"]), balance=float(balance), bracket=float(high - low),
                misses=misses, period=float(period))


# RING NOISE

def ring_noise(runs, coarse, period, header, netlist, vdd):
    # Each kick lands 1/(KICKS + 1) of a cycle later than the one before, and the nodes take turns, so the
    # kicks on the three nodes fall at different phases of each node's own cycle.
    gap = period * (1 + 1 / (KICKS + 1))
    kicks = np.round((KICK_START + gap * np.arange(KICKS)) / STEP) * STEP
    stop = kicks[-1] + 1.5 * period
    nodes = ("n1", "n2", "n3")

    def kicked(scale):
        # Kicks sit on the time grid, so both runs take the same steps and differ only by the charge.
        lines = []
        for index, node in enumerate(nodes):
            mine = kicks[index::3]
            points = ["0 0"] + [f"{t - STEP:.6e} 0 {t:.6e} {{{scale}*{KICK_CHARGE / STEP:.6e}}} {t + STEP:.6e} 0"
                                for t in mine]
            lines.append(f"Ikick{index} 0 {node} pwl({' '.join(points)})")
        wave = f"isf_{scale}.txt"
        text = ring_text(coarse, ringcodes.FINE_MID, header, netlist, stop, wave)
        text = text.replace("* START", "* KICKS\n" + "\n".join(lines) + "\n\n* START")
        runs(f"isf_{scale}", text)
        return nodes_table(runs.folder / f"{wave}.nodes")

    time, base = kicked(0)
    time_kicked, moved = kicked(1)
    series_base, series_kicked, rising = [], [], []
    for column in range(3):
        for edge in ("rise", "fall"):
            # a kick can push the run's last crossing past its end, so both runs stop a little early
            plain = measure.crossings(time, base[:, column], vdd / 2, edge)
            plain = plain[plain < stop - 0.2 * period]
            shifted = measure.crossings(time_kicked, moved[:, column], vdd / 2, edge)[:plain.size]
            series_base.append(plain)
            series_kicked.append(shifted)
        rising.append(series_base[-2])
    shifts = modelfit.kick_shifts(kicks, series_base, series_kicked, KICK_SETTLE_PERIODS * period)
    isf = shifts / KICK_CHARGE
    isf_phase = np.concatenate([modelfit.phase_of(kicks[index::3], rising[index], period) for index in range(3)])
    isf = np.concatenate([isf[index::3] for index in range(3)])

    # BIAS POINTS OF ONE CYCLE
    # The last whole cycle of the unkicked run, read in each node's own phase.
    start = rising[0][-3]
    instants = start + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    holds = [{node: float(np.interp(t, time, base[:, column])) for column, node in enumerate(nodes)}
             for t in instants]
    circuit = netlist_part(ring_text(coarse, ringcodes.FINE_MID, header, netlist, 1e-9, "unused.txt"))
    circuit += "Vnoise noise_in 0 dc 0 ac 1\nRnoise noise_in 0 {1k*rscale}\n"
    frequencies, psd, _ = held_noise(runs, "ring_noise", circuit, holds, list(nodes), "Vnoise")

    bias_phase, white, flicker = [], [], []
    for column in range(3):
        bias_phase.append(modelfit.phase_of(instants, rising[column], period))
        for point in range(BIAS_POINTS):
            level = modelfit.white_level(frequencies, psd[point, column], WHITE_FROM)
            white.append(level)
            slow = np.interp(np.log(OFFSETS), np.log(frequencies), psd[point, column]) - level
            flicker.append(np.clip(slow, 0, None))
    bias_phase = np.concatenate(bias_phase)

    # The three stages are alike, so their samples are pooled in each node's own phase and counted thrice.
    dbc = modelfit.phase_noise(OFFSETS, 1 / period, isf_phase, isf, bias_phase, np.array(white), np.array(flicker),
                               copies=3)
    return dict(dbc=dbc, isf_rms=float(np.sqrt(np.mean(isf ** 2))), white=float(np.mean(white)))


# BANK LAG AND DIVIDER

def lag_and_divider(runs, coarse, weights, header, netlist, vdd):
    old, new = LAG_FROM
    changed = old ^ new
    fine = [("up" if (new >> bit) & 1 else "down") if (changed >> bit) & 1 else (old >> bit) & 1
            for bit in range(ringcodes.FINE_BITS)]
    text = ring_text(coarse, fine, header, netlist, LAG_STOP, "lag.txt")
    ratio = ringcodes.bits(RATIO, 5)
    step = f"{CODE_STEP * 1e9:.4f}n"
    extra = [
        "* FINE CODE STEP AND DIVIDER",
        f"Vup up_src 0 pwl(0 0 {step} 0 {CODE_STEP * 1e9 + 0.015:.4f}n {{vdd}})",
        "Rup up_src up_in {1k*rscale}",
        "Xup up_in code_up vlogic 0 codebuf",
        f"Vdown down_src 0 pwl(0 {{vdd}} {step} {{vdd}} {CODE_STEP * 1e9 + 0.015:.4f}n 0)",
        "Rdown down_src down_in {1k*rscale}",
        "Xdown down_in code_down vlogic 0 codebuf",
        f"Vsync sync_src 0 pwl(0 {{vdd}} {SYNC_RELEASE * 1e9:.4f}n {{vdd}} {SYNC_RELEASE * 1e9 + 0.015:.4f}n 0)",
        "Rsync sync_src sync_in {1k*rscale}",
        "Xsync sync_in sync vlogic 0 codebuf",
        "Xdiv n2 n3 " + " ".join(f"code_{bit}" for bit in ratio) + " sync divclk divclkb vlogic 0 0 divider",
        "Xdet 0 divclk divclkb early vlogic 0 detector",
        "",
    ]
    # The whole divider replaces its input comparator.
    text = re.sub(r"(?m)^Xcross .*$", "", text)
    text = text.replace("* START", "\n".join(extra) + "\n* START")
    text = re.sub(r"(?m)^wrdata lag\.txt\.nodes .*$",
                  "set wr_vecnames\nwrdata lag_all.txt v(n2) v(n3) v(divclk) v(divclkb)", text)
    # At ff the operating point of this deck fails every DC method, and a short transient operating
    # point is tried next.
    try:
        runs("lag", text)
    except SystemExit:
        runs("lag_optran", text.replace("\nrun\n", "\noptran 1 1 1 1p 300p 0\nrun\n"))
    table = measure.read_table(runs.folder / "lag_all.txt")
    time = table["time"]

    crossing = measure.crossings(time, table["v(n3)"] - table["v(n2)"], 0.0, "rise")
    crossing = crossing[crossing > ringcodes.SETTLE_NS * 1e-9]
    off_weight = sum(weights[bit] for bit in range(ringcodes.FINE_BITS) if (old >> bit) & 1 and not (new >> bit) & 1)
    linger = modelfit.linger(crossing, CODE_STEP, T_REF, off_weight, LINGER_CYCLES)

    divclk = measure.crossings(time, table["v(divclk)"], vdd / 2, "rise")
    divclk = divclk[divclk > SYNC_RELEASE]
    if divclk.size < 1:
        raise SystemExit("model: the divider gave no DIVCLK edge")
    counted = crossing[np.searchsorted(crossing, divclk[0]) - 1]
    differential = table["v(divclk)"] - table["v(divclkb)"]
    at = measure.crossings(time, differential, 0.0, "rise")
    at = at[at > SYNC_RELEASE][0]
    slew = float(np.interp(at + 0.5e-12, time, differential) - np.interp(at - 0.5e-12, time, differential)) / 1e-12
    level = float(np.interp(at, time, table["v(divclk)"]))
    return dict(linger=linger, divider=float(divclk[0] - counted),
                divclk_slew=slew, divclk_level=level)


# DETECTOR AND REFERENCE PATH NOISE

def detector_noise(runs, header, netlist, level, slew, vdd):
    circuit = "\n".join([
        "detector at the balance point", f".include {header}", f".include {netlist}",
        "Vdd vdd 0 {vdd}",
        "Vclk clk_src 0 pulse(0 {vdd} 20p 15p 15p 200p 400p)",
        "Rclk clk_src clk {100*rscale}",
        f"Vinp inp 0 dc {level:.6f} ac 1",
        f"Vinn inn 0 dc {level:.6f}",
        "Xdet clk inp inn early vdd 0 detector", ""])
    nodes = ["xdet.xp", "xdet.xn", "xdet.outa", "xdet.outb"]
    text = circuit + "\n".join([".options method=trap", ".tran 0.2p 120p 0 0.2p", ".control", "run",
                                "set wr_singlescale", "set wr_vecnames",
                                "wrdata detector_tran.txt v(clk) " + " ".join(f"v({n})" for n in nodes),
                                "echo model_run_complete", ".endc", ".end"]) + "\n"
    runs("detector_tran", text)
    table = measure.read_table(runs.folder / "detector_tran.txt")
    time = table["time"]
    clk = measure.crossings(time, table["v(clk)"], vdd / 2, "rise")
    xp = measure.crossings(time, table["v(xdet.xp)"], vdd / 2, "fall")
    if clk.size < 1 or xp.size < 1 or xp[0] <= clk[0]:
        raise SystemExit("model: the detector's integrating nodes never fell after CLK")
    window = float(xp[0] - clk[0])
    middle = clk[0] + window / 2
    bias = values_at(time, table, nodes, middle)

    # transconductance of the pair from the currents into the held nodes, with INP moved by 1 mV
    circuit_dc = circuit.replace("pulse(0 {vdd} 20p 15p 15p 200p 400p)", "dc {vdd}")
    frequencies, psd, current = held_noise(runs, "detector_noise", circuit_dc, [bias], nodes[:2], "Vinp")
    shifted = circuit_dc.replace(f"Vinp inp 0 dc {level:.6f}", f"Vinp inp 0 dc {level + 1e-3:.6f}")
    _, _, current_up = held_noise(runs, "detector_gm", shifted, [bias], nodes[:2], "Vinp")
    gm = ((current_up[0, 0] - current_up[0, 1]) - (current[0, 0] - current[0, 1])) / 1e-3
    white = [modelfit.white_level(frequencies, psd[0, k], WHITE_FROM) for k in range(2)]
    return dict(noise=modelfit.sampler_jitter(white, gm, window, slew), window=window, gm=gm)


def reference_noise(runs, header, netlist, table, vdd):
    """Timing noise of the injection pulse's centre from refbuf and the pulse generator."""
    time = table["time"]
    first = measure.crossings(time, table["v(ref)"], vdd / 2, "rise")[0]
    path = ["xrefbuf.mid", "refb", "xpulse.w1", "xpulse.w2", "xpulse.dlyb", "xpulse.pb", "pulse"]
    # (node, edge, share): the refbuf nodes move both pulse edges, the others one edge of the centre
    edges = [("xrefbuf.mid", "fall", 1.0), ("refb", "rise", 1.0), ("xpulse.pb", "fall", 0.5),
             ("pulse", "rise", 0.5), ("xpulse.w1", "fall", 0.5), ("xpulse.w2", "rise", 0.5),
             ("xpulse.dlyb", "fall", 0.5), ("xpulse.pb", "rise", 0.5), ("pulse", "fall", 0.5)]
    holds, transitions = [], []
    for node, edge, _ in edges:
        wave = table[f"v({node})"]
        cross = measure.crossings(time, wave, vdd / 2, edge)
        cross = cross[(cross > first) & (cross < first + 0.3e-9)]
        if not cross.size:
            raise SystemExit(f"model: no {edge} of {node} after the first reference edge")
        slope = abs(np.interp(cross[0] + 0.5e-12, time, wave) - np.interp(cross[0] - 0.5e-12, time, wave)) / 1e-12
        transitions.append(vdd / slope)
        bias = values_at(time, table, path, cross[0])
        bias["ref"] = float(np.interp(cross[0], time, table["v(ref)"]))
        bias.update(values_at(time, table, ["n1", "n2", "n3"], cross[0]))
        holds.append(bias)
    circuit = "\n".join([
        "reference path at its switching points", f".include {header}", f".include {netlist}",
        "Vdd vdd 0 {vdd}", "Ven en 0 dc {vdd}", "Vnoise noise_in 0 dc 0 ac 1", "Rnoise noise_in 0 {1k*rscale}",
        "Xrefbuf ref refb vdd 0 refbuf", "Xpulse refb en pulse vdd 0 pulsegen",
        "Xsw n2 n3 pulse n1 0 injsw",
        "Xrep refb dref vdd 0 pulsereplica", "Xflop dref dclk dclkb vdd 0 flopreplica", ""])
    total = 0.0
    for number, ((node, _, share), bias, transition) in enumerate(zip(edges, holds, transitions)):
        frequencies, psd, current = held_noise(runs, f"reference_noise{number}", circuit, [bias], [node], "Vnoise")
        white = modelfit.white_level(frequencies, psd[0, 0], WHITE_FROM)
        total += (share * modelfit.edge_jitter(white, current[0, 0], transition)) ** 2
    return float(np.sqrt(total))


# BENCH

def main():
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    folder, vdd = Path(environment("SIGNOFF_DIR")), float(environment("SIGNOFF_VDD"))
    corner, temp = environment("SIGNOFF_CORNER"), float(environment("SIGNOFF_TEMP"))
    runs = Runs(folder)
    cpu = {}

    def lap(name, since):
        cpu[name] = cpu_seconds() - since
        return cpu_seconds()

    mark = cpu_seconds()
    ring = ringcodes.Ring(header, netlist, folder / "ring", template=TEMPLATE)
    banks = bank_tables(ring, vdd)
    mark = lap("banks", mark)
    print(f"coarse_4g = {banks['coarse']}\nperiod_4g_ps = {banks['period'] * 1e12:.4f}")

    fine = modelfit.zero_drift_fine(ringcodes.FINE_MID, banks["period"], banks["weights"], 1 / TARGET_HZ)
    print(f"fine_4g = {fine}")
    curve = correction.correction_curve(header, netlist, folder, (banks["coarse"], fine), vdd)
    mark = lap("correction", mark)
    print(f"null_ps = {curve['null'] * 1e12:.4f}\nbeta = {curve['beta']:.4f}")
    if curve["gap"] > correction.NULL_GRID:
        raise SystemExit(f"model: the correction curve has a gap of {curve['gap'] * 1e12:.1f} ps near the null")
    offset = detector_offset(runs, banks["coarse"], fine, curve, header, netlist, vdd)
    mark = lap("detector_offset", mark)
    print(f"detector_offset_ps = {offset['offset'] * 1e12:.4f}")
    noise = ring_noise(runs, banks["coarse"], banks["period"], header, netlist, vdd)
    mark = lap("ring_noise", mark)
    lag = lag_and_divider(runs, banks["coarse"], banks["weights"], header, netlist, vdd)
    mark = lap("lag", mark)
    detector = detector_noise(runs, header, netlist, lag["divclk_level"], lag["divclk_slew"], vdd)
    reference = reference_noise(runs, header, netlist, curve["table"], vdd)
    mark = lap("path_noise", mark)

    params = {
        "corner": corner, "vdd": vdd, "temp": temp,
        "generated_by": f"benches/model.py, signoff sim signoff/alginjectclock.toml model --corner {corner}",
        "f_ref_hz": F_REF,
        "coarse_codes": banks["codes"], "coarse_periods_s": banks["periods"],
        "fine_weights": [{"coarse": banks["coarse"], "period_s": banks["period"], "bits_s": banks["weights"]}],
        "correction": {"phase_s": [float(x) for x in curve["phase"]],
                       "correction_s": [float(x) for x in curve["correction"]],
                       "period_s": float(curve["period"])},
        "beta": float(curve["beta"]), "null_s": float(curve["null"]), "lock_range_s": float(curve["lock_range"]),
        "supply_sensitivity_per_v": float(banks["supply"]),
        "detector": {"offset_s": offset["offset"], "noise_rms_s": detector["noise"]},
        "reference_noise_rms_s": reference,
        "ring_noise": {"offset_hz": [float(f) for f in OFFSETS], "dbc_hz": [float(x) for x in noise["dbc"]]},
        "bank_linger": lag["linger"],
        "divider_delay_s": lag["divider"],
    }
    (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")

    figures = {
        "beta": curve["beta"], "null_ps": curve["null"] * 1e12, "lock_range_ps": curve["lock_range"] * 1e12,
        "null_grid_ps": curve["gap"] * 1e12, "supply_pct_per_mv": banks["supply"] / 10,
        "fine_bit0_fs": banks["weights"][0] * 1e15, "fine_bit9_fs": banks["weights"][9] * 1e15,
        "isf_rms_s_per_c": noise["isf_rms"], "ring_white_a2_per_hz": noise["white"],
        "ring_noise_1mhz_dbc": float(np.interp(6.0, np.log10(OFFSETS), noise["dbc"])),
        "detector_noise_fs": detector["noise"] * 1e15, "detector_offset_ps": offset["offset"] * 1e12,
        "detector_balance_ps": offset["balance"] * 1e12, "detector_bracket_ps": offset["bracket"] * 1e12,
        "detector_misses": offset["misses"], "core_period_ps": offset["period"] * 1e12,
"detector_window_ps": detector["window"] * 1e12,
        "reference_noise_fs": reference * 1e15, "divider_delay_ps": lag["divider"] * 1e12,
    }
    figures.update({f"bank_linger{cycle}_pct": share * 100 for cycle, share in enumerate(lag["linger"], 1)})
    figures.update({f"cpu_{name}_s": value for name, value in cpu.items()})
    figures["cpu_s"] = sum(cpu.values())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # LOOP MODEL
    if not (ROOT / "model" / "__main__.py").is_file():
        raise SystemExit("model: the loop model (model/) is not in this tree, so its figures are missing")
    done = subprocess.run([sys.executable, "-m", "model", str(folder / "model_params.json")], cwd=ROOT,
                          capture_output=True, text=True)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    found = re.findall(r"(?m)^model\.(\w+) = (\S+)$", done.stdout)
    if done.returncode != 0 or not found:
        raise SystemExit(f"model: the loop model failed; see {folder / 'model.log'}")
    for name, value in found:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
