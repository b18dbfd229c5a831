#!/usr/bin/env python3
import json
import os
import re
import shutil
import resource
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

if str(Path(__file__).resolve().parent) not in sys.path:
    sys.path.append(str(Path(__file__).resolve().parent))
import correction  # noqa: E402
import measure  # noqa: E402
import merged_ring  # noqa: E402
import modelfit  # noqa: E402
import ringcodes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

F_REF = 250e6
T_REF = 1 / F_REF
N_RATIO = 16
TARGET_GHZ = N_RATIO * F_REF / 1e9
PRESET_OFFSET_LSB = 4
WEAK_START_PS = -60           # a start on the injection's weak early side, run at tt beside the settling run
WEAK_START_CYCLES = 300
FINE_BITS, COARSE_BITS, RATIO_BITS = 10, 6, 5
FINAL_CYCLES = 32
HOLD_CYCLES = 8               # settling run kept going after the lock flag rose
STEP_PS = 1.0                 # transistor decks
# The settling deck's ring is a phase and does not move with the step. At ss it settled on the same code
# at 1 ps and 2 ps, with the phase after injection 0.34 ps apart, at 0.6 of the CPU.
SETTLE_STEP_PS = 2.0
LOGIC_DELAY = "1p"            # 5 ps here stalled ngspice on a reference breakpoint; the code buffers add the real delay
KLU = ".options method=trap klu"
SPARSE = ".options method=trap"

# RING AND DIVIDER MODELS
FIT_SPAN_LSB = 64
PROBE_CYCLES = 6              # the free ring, then the first injection pulse

# RING PHASE MODEL
WINDOW_S = 4e-12              # injection window, ahead of the correction domain
HOLD_MARGIN_S = 2e-12
SOURCE_EDGE_S = 15e-12        # REF source's edges, as in the curve's runs
CURVE_END_PS = 1000.0         # the table is flat beyond the measured phases
CURVE_ERROR_PS = 0.5
INJECTED_REACH_S = 10e-12

# RUN IN LOCK
PROBE_NS = 14.0              # free run of the core, for the bank nodes to settle
PROBE_REF_S = 4.5e-9          # the core probe's divider counts from here, two DIVCLK edges before its end
PERIODS_AVERAGED = 8
SYNC_LEAD_S = 90e-12          # SYNC released this far ahead of the first reference edge, mid-way between crossings
CODE_CHECK_LSB = 2
SIGN_STEP_S = 4e-12           # sign-check step as a drift a reference cycle, inside the lock range
SEARCH_LIMIT = 24             # reference cycles of the staircase before the bench gives up
START_CYCLES = 2              # cycles on the zero-drift code, while the injection takes up the placement
HOLD_CYCLES_BALANCE = 5       # cycles on the balance code, all but the first read
STEP_CYCLES = 4               # cycles after each sign-check step
READ_AFTER_S = 1.5e-9         # run kept going after the controller finishes, for the last decision

# Stages of the staircase controller (benches/balance_search.sv)
START, SEARCH, HOLD, UP, DOWN, DONE, FAILED = range(7)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"loop: {name} is not set; run this bench through signoff")
    return value


def bits(code, width):
    if not 0 <= code < 1 << width:
        raise SystemExit(f"loop: code {code} does not fit in {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]


# SIMULATION

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(folder, name, template, fields, stop_s, step_ps=STEP_PS, end_s=None, from_ic=False):
    """One ngspice run. end_s, when given, is read off the table and is the earliest time at which the
    run may have ended; the run must otherwise reach stop_s. from_ic starts the run from the deck's .ic
    with uic at once."""
    deck, log, wave = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.txt"
    fields = dict(fields, root=ROOT, ring=merged_ring.write_view(folder), step=f"{step_ps}p",
                  stop=f"{stop_s * 1e9:.4f}n", wave=wave.name, logic_delay=LOGIC_DELAY)
    source = Template((BENCHES / template).read_text()).substitute(fields)
    wave.unlink(missing_ok=True)

    def simulate(text):
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        return done, done.stdout + done.stderr

    def from_deck_ic(text):
        return re.sub(r"(?m)^(\.tran [^\n]*)$", r"\1 uic", text)

    before = cpu_seconds()
    if from_ic:
        source = from_deck_ic(source)
    done, text = simulate(source)

    # KLU's operating point of the whole core failed at ff (core probe at coarse 43, fine 582) where the
    # sparse solver's converges, so such a run is repeated once without KLU.
    if KLU in source and "Transient op failed" in text:
        (folder / f"{name}_klu.log").write_text(text)
        done, text = simulate(source.replace(KLU, SPARSE))

    # With the unit-cell ring neither solver found the core's operating point at ff, so the run then starts
    # from the deck's .ic with uic. The decks run the core free for PROBE_NS before anything is read.
    if "Transient op failed" in text and re.search(r"(?m)^\.ic ", source):
        (folder / f"{name}_op.log").write_text(text)
        done, text = simulate(from_deck_ic(source))
    cpu_s = cpu_seconds() - before
    log.write_text(text)

    # ngspice exits 0 when d_cosim cannot load its image, and an aborted ASAP7 run can too.
    if done.returncode != 0 or "loop_run_complete" not in text or re.search(
            r"(?im)^\s*(error|fatal)\b|timestep too small|aborted|mismatched XSPICE|Unable to open", text):
        raise SystemExit(f"loop: ngspice failed in {name}; see {log}")
    table = measure.read_table(wave)
    least_s = stop_s if end_s is None else min(end_s(table), stop_s)
    if table["time"][-1] < least_s - 0.001 * T_REF:
        raise SystemExit(f"loop: {name} stopped at {table['time'][-1]:.4g} s of {least_s:.4g} s")
    return table, cpu_s


def compile_image(folder, name, sources, defines):
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", *(f"-D{key}={value}" for key, value in defines.items()),
               "-o", str(image), *(str(ROOT / source) for source in sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise SystemExit(f"loop: iverilog failed:\n{done.stdout}{done.stderr}")


def edges(table, vdd, ring_node):
    ref = measure.crossings(table["time"], table["v(ref)"], vdd / 2, "rise")
    ring = measure.crossings(table["time"], table[ring_node], vdd / 2, "rise")
    return ref, ring


def fine_code(table, vdd):
    return sum((table[f"v(fine{bit})"] > vdd / 2).astype(int) << bit for bit in range(FINE_BITS))


def injection_start(table, vdd, ref):
    """Index of the first reference edge after inj_en rose."""
    rise = measure.crossings(table["time"], table["v(inj_en)"], vdd / 2, "rise")
    later = np.nonzero(ref > rise[0])[0] if rise.size else []
    if not len(later):
        raise SystemExit("loop: inj_en never rose ahead of a reference edge")
    return int(later[0])


# MODEL FIT

def period_line(ring, coarse, fine, header, netlist, folder, vdd):
    """Line through the transistor ring's period against the fine code.

    The slope comes from the ring bench. The period itself is the whole core's, free running, because the
    ring bench's short runs still differ from the core by several LSB at ss.
    """
    low, high = max(fine - FIT_SPAN_LSB, 0), min(fine + FIT_SPAN_LSB, (1 << FINE_BITS) - 1)
    period_per_lsb = (1 / ring(coarse, high) - 1 / ring(coarse, low)) / 1e9 / (high - low)
    probe = core_probe(coarse, fine, header, netlist, folder, vdd, "core_probe")
    crossings = probe["crossings"]
    return dict(period_center=np.diff(crossings[-PERIODS_AVERAGED - 1:]).mean(), period_per_lsb=period_per_lsb,
                fine_center=fine, low=low, high=high, probe_crossings=crossings, probe_cpu_s=probe["cpu_s"],
                divider_s=probe["divider_s"], ref_lag=probe["ref_lag"], probe_from_ic=probe["from_ic"])


def divider_delay(table, vdd, after, name, ring=("v(n2)", "v(n3)"), complement=None):
    """Median delay from the crossing that the divider counts to DIVCLK rising at the detector.

    With complement, DIVCLK's crossing with DIVCLKB, which is what the detector's input pair compares.
    """
    time = table["time"]
    crossing = measure.crossings(time, table[ring[1]] - table[ring[0]], 0.0, "rise")
    if complement is None:
        divclk = measure.crossings(time, table["v(divclk)"], vdd / 2, "rise")
    else:
        divclk = measure.crossings(time, table["v(divclk)"] - table[complement], 0.0, "rise")
    divclk = divclk[divclk > max(after, crossing[0] if crossing.size else np.inf)]
    if divclk.size < 2:
        raise SystemExit(f"loop: {name} gave no DIVCLK edges")
    before = crossing[np.searchsorted(crossing, divclk) - 1]
    return float(np.median(divclk - before))


# SETTLING RUN

def wrapped(phase):
    """A phase difference brought within half a ring period."""
    ring_period = T_REF / N_RATIO
    return phase - ring_period * np.round(phase / ring_period)


def off_grid(delay):
    """The delay moved 0.4 ps off the logic's 1 ps time grid.

    A reference breakpoint that falls on the same instant as an output event of the co-simulated
    logic stalls ngspice (time step too small), so the reference edges are kept off that grid.
    """
    return (np.round(delay * 1e12) + 0.4) * 1e-12


def delay_for(phase_s, probe, vdd, probe_delay, locked_at):
    """Reference delay that puts the free ring phase_s late against a locked phase at the first injection.

    Moving the reference leaves the free ring where it is, so the start error moves by minus that delay.
    """
    ref, ring = edges(probe, vdd, "v(n3)")
    first = injection_start(probe, vdd, ref)
    _, errors = measure.phase_errors(ref, ring, N_RATIO)
    shift = (errors[first - 1] - locked_at) - phase_s
    ring_period = T_REF / N_RATIO
    return off_grid(probe_delay + shift - ring_period * np.floor(shift / ring_period))


def stop_after(node, vdd, extra_s, stop_s):
    """Control lines that end the run extra_s after the node first rises, or at stop_s.

    A resume after the analysis has finished starts it again, hence the test on the end time.
    """
    return "\n".join([f"stop when v({node}) > {vdd / 2:.4f}", "run",
                      f"let hold_end = time[length(time)-1] + {extra_s:.6e}",
                      f"if time[length(time)-1] < {stop_s - 1e-12:.6e}", "delete all",
                      "stop when time > $&hold_end", "resume", "end"])


def hold_lines(vdd, stop_s):
    """Control lines that end the run HOLD_CYCLES reference cycles after the lock flag rises."""
    return stop_after("lock", vdd, HOLD_CYCLES * T_REF, stop_s)


def hold_end(table, vdd):
    """Earliest end of a run held after the lock flag: HOLD_CYCLES cycles after it rose, or never."""
    rise = measure.crossings(table["time"], table["v(lock)"], vdd / 2, "rise")
    return rise[0] + HOLD_CYCLES * T_REF if rise.size else np.inf


def reference_edges(table, vdd, first, last):
    ref = measure.crossings(table["time"], table["v(ref)"], vdd / 2, "rise")
    edges = ref[first:last + 1]
    if edges.size != last + 1 - first:
        raise SystemExit(f"loop: {edges.size} reference edges where pulses {first} to {last} were expected")
    return edges


def pulse_aim(table, vdd, pulse, edges):
    """Mean centre of the injection pulses after the reference edges, against those edges."""
    time = table["time"]
    rise = measure.crossings(time, table[pulse], vdd / 2, "rise")
    fall = measure.crossings(time, table[pulse], vdd / 2, "fall")
    centres = []
    for edge in edges:
        after_rise, after_fall = rise[rise > edge], fall[fall > edge]
        if not after_rise.size or not after_fall.size or after_fall[0] < after_rise[0]:
            raise SystemExit(f"loop: no injection pulse after the reference edge at {edge:.4g} s")
        centres.append((after_rise[0] + after_fall[0]) / 2 - edge)
    return float(np.mean(centres))


def pulse_phases(table, vdd, crossing, edges, aim, guard=correction.GUARD):
    """Phase before and after the injections on the given reference edges, from the N2/N3 crossing.

    Each is extrapolated from the free crossings on its side of the injection, as in the correction curve,
    with the crossings within guard ahead of a reference edge left out.
    """
    ring = measure.crossings(table["time"], table[crossing[1]] - table[crossing[0]], 0.0, "rise")
    # Only the gaps next to these pulses, because a line across an earlier pulse would bend.
    ring = ring[(ring > edges[0] - T_REF + correction.RECOVER) & (ring < edges[-1] + T_REF - guard)]
    return modelfit.pulse_phases(edges, ring, T_REF / N_RATIO, aim, correction.RECOVER, guard)


def lock_offset(before, after, drift, null, beta):
    """Detector offset in lock, read two ways.

    In lock the detector sits at its balance, so the phase after the pulse less the null is the offset.
    The linear curve also gives it from the drift D a cycle as D (1 - beta) / beta.
    """
    offset = float(np.mean(after)) - null
    from_drift = float(np.mean(drift)) * (1 - beta) / beta
    return dict(offset=offset, phase_before=float(np.mean(before)) - null, from_drift=from_drift,
                difference=offset - from_drift)


def code_for_offset(fine_core, offset, beta, period_per_lsb):
    """Fine code that drifts D = offset beta / (1 - beta) a reference cycle, from the zero-drift code."""
    return fine_core + offset * beta / (1 - beta) / (N_RATIO * period_per_lsb)


def ring_phase_fields(line, curve, ref_delay):
    """The settling deck's ring phase model: the period line, the transistor curve and its window.

    The window closes where the correction domain opens, at the null less half a nominal period after
    REF's crossing. REF crosses half its source's edge and the curve runs' lag after the source's delay.
    """
    nominal = T_REF / N_RATIO
    domain_start = curve["null"] - nominal / 2
    window_end = ref_delay + SOURCE_EDGE_S / 2 + curve["ref_lag"] + domain_start
    window_phase = (window_end / nominal) % 1.0
    # pwl needs rising phases, so repeated phases take their mean correction
    phase, index = np.unique(np.asarray(curve["phase"]) * 1e12, return_inverse=True)
    removed = np.bincount(index, np.asarray(curve["correction"]) * 1e12) / np.bincount(index)
    points = [(-CURVE_END_PS, removed[0])] + list(zip(phase, removed)) + [(CURVE_END_PS, removed[-1])]
    return dict(nominal_ps=f"{nominal * 1e12:.6f}", period_center_ps=f"{line['period_center'] * 1e12:.6f}",
                period_per_lsb_ps=f"{line['period_per_lsb'] * 1e12:.8f}", fine_center=line["fine_center"],
                domain_start_ps=f"{domain_start * 1e12:.6f}", window_phase=f"{window_phase:.9f}",
                correction_table=", ".join(f"{x:.4f},{y:.4f}" for x, y in points),
                window_ps=f"{WINDOW_S * 1e12:g}", window_start=f"{(window_end - WINDOW_S) * 1e12:.4f}p",
                window_flat=f"{(WINDOW_S - 1e-12) * 1e12:g}p",
                hold_start=f"{(window_end - WINDOW_S - HOLD_MARGIN_S) * 1e12:.4f}p",
                hold_flat=f"{(WINDOW_S + 2 * HOLD_MARGIN_S - 1e-12) * 1e12:g}p")


def injected_divider_shift(curve, vdd, reach=INJECTED_REACH_S):
    """How much sooner the divider's input stage fires on an injected crossing than on a free one, at the null.

    The switch pulls N2 and N3 together, so the injected crossing does not fall where the free line after
    the pulse puts it. Read in the curve's run through the null (divck is the divider's input stage), from
    its pulses within reach of the null on either side, against the free crossings of the same run.
    """
    table = curve["table"]
    time, period = table["time"], curve["period"]
    ref = measure.crossings(time, table["v(ref)"], vdd / 2, "rise")
    ring = measure.crossings(time, table["v(n3)"] - table["v(n2)"], 0.0, "rise")
    ring = ring[ring > ringcodes.SETTLE_NS * 1e-9]
    fired = measure.crossings(time, table["v(divck)"], vdd / 2, "rise")
    _, after = modelfit.pulse_phases(ref, ring, period, curve["aim"], correction.RECOVER, correction.GUARD)
    injected = np.array([fired[np.searchsorted(fired, edge + phase - period / 2)] - (edge + phase)
                         for edge, phase in zip(ref, after)])
    near = np.abs(after - curve["null"]) < reach
    if not (np.any(near & (after <= curve["null"])) and np.any(near & (after >= curve["null"]))):
        raise SystemExit("loop: the curve's run through the null has no pulse near the null on one side")
    order = np.argsort(after[near])
    at_null = float(np.interp(curve["null"], after[near][order], injected[near][order]))
    free = [fired[np.searchsorted(fired, crossing)] - crossing for crossing in ring
            if np.all(np.abs(crossing - ref) > correction.RECOVER) and crossing < fired[-1]]
    if not free:
        raise SystemExit("loop: the curve's run through the null has no free crossing")
    return float(np.median(free)) - at_null


def model_curve_error(before, after, curve):
    """Largest distance of the phases after injection from what the curve gives at the phases before."""
    order = np.argsort(curve["phase"])
    expected = before - np.interp(before, curve["phase"][order], curve["correction"][order])
    return float(np.max(np.abs(np.asarray(after) - expected)))


def settle(line, curve, tcq_s, coarse, preset, phase_ps, cycles, header, netlist, folder):
    def image(model_tcq_s):
        compile_image(folder, "settle_cosim", ["benches/settle_cosim.sv", "benches/ilcm_cosim.sv",
                                               "benches/divider_model.sv", "rtl/ilcm_ctrl.sv"],
                      dict(COARSE_PRESET=coarse, FINE_PRESET=preset, RATIO=N_RATIO,
                           DIVIDER_TCQ_PS=f"{model_tcq_s * 1e12:.2f}"))

    def fields(delay, run_lines="run"):
        return dict(header=header, netlist=netlist, ref_delay=f"{delay * 1e12:.4f}p", run_lines=run_lines,
                    **ring_phase_fields(line, curve, delay))

    image(tcq_s)
    vdd = float(environment("SIGNOFF_VDD"))

    # DIVIDER PATH
    # The bridges out of the logic and the series resistor add their own delay to DIVCLK at the detector,
    # which the transistor divider does not have, so the model's clock-to-output gives it back.
    probe_delay = off_grid(2e-9)
    probe, probe_cpu_s = run(folder, "settle_probe", "settle_template.sp", fields(probe_delay),
                             probe_delay + PROBE_CYCLES * T_REF, SETTLE_STEP_PS)
    # Both are read at DIVCLK's crossing with DIVCLKB, as the core's delay is.
    bridges_s = divider_delay(probe, vdd, probe_delay + 2.5 * T_REF, "the probe", complement="v(divclkb)") - tcq_s
    image(tcq_s - bridges_s)

    # START PHASE
    # The free ring is placed phase_ps late of the null at the first injection.
    delay = delay_for(phase_ps * 1e-12, probe, vdd, probe_delay, curve["null"])

    # RUN TO LOCK
    # The run ends HOLD_CYCLES cycles after the lock flag rises. The flag needs 64 cycles within 4 LSB,
    # so the final cycles that set the phase and the settled code lie in that window. Without the flag the
    # run goes on to its full length and fails below.
    stop_s = delay + cycles * T_REF
    table, cpu_s = run(folder, "settle", "settle_template.sp", fields(delay, hold_lines(vdd, stop_s)),
                       stop_s, SETTLE_STEP_PS, end_s=lambda table: hold_end(table, vdd))

    ref, ring = edges(table, vdd, "v(n3)")
    first = injection_start(table, vdd, ref)
    _, errors = measure.phase_errors(ref, ring, N_RATIO)
    final_phase = errors[-FINAL_CYCLES:].mean()
    # The model moves the ring ahead of each reference edge, so the crossings there are left out.
    window_lead = T_REF / N_RATIO / 2 - curve["null"] + WINDOW_S + HOLD_MARGIN_S
    guard = window_lead + correction.GUARD
    before, after = pulse_phases(table, vdd, ("v(n2)", "v(n3)"),
                                 reference_edges(table, vdd, ref.size - FINAL_CYCLES - 1, ref.size - 2),
                                 curve["null"], guard)

    # MODEL AGAINST THE CURVE
    # Every injected cycle after the first, against the transistor curve at its phase before injection.
    every_before, every_after = pulse_phases(table, vdd, ("v(n2)", "v(n3)"),
                                             reference_edges(table, vdd, first + 1, ref.size - 2), curve["null"],
                                             guard)
    curve_error = model_curve_error(every_before, every_after, curve)
    try:
        lock_ns = (measure.lock_time(ref, ring, N_RATIO, 5e-12, FINAL_CYCLES) - ref[first]) * 1e9
    except ValueError:
        lock_ns = None  # the ring never stays within 5 ps of its final phase
    reference_lag = ref[0] - delay
    residual = np.max(np.abs(measure.drift_per_period(ref, ring, N_RATIO)[-FINAL_CYCLES:]))
    return dict(lock_ns=lock_ns, bridges_ps=bridges_s * 1e12, residual_ps=residual * 1e12,
                divider_fit_ps=(divider_delay(table, vdd, 0.0, "the settling run", complement="v(divclkb)") - tcq_s)
                * 1e12,
                start_phase_ps=wrapped(errors[first - 1] - final_phase) * 1e12,
                lock_flag=float(table["v(lock)"][-1] > vdd / 2),
                fine_settled=int(np.round(np.median(fine_code(table, vdd)[table["time"] > ref[-FINAL_CYCLES]]))),
                curve_error_ps=curve_error * 1e12, window_error_ps=(reference_lag - SOURCE_EDGE_S / 2 - curve["ref_lag"]) * 1e12,
                phase_before=float(np.mean(before)), phase_after=float(np.mean(after)), cycles=ref.size - 1,
                settle_cpu_s=cpu_s, settle_probes_cpu_s=probe_cpu_s), table


def settle_figures(*args):
    """The settling run's figures alone, for a second process (its table stays there)."""
    return settle(*args)[0]


# TEN CYCLES ON TRANSISTORS

def controls(coarse, fine, vdd, ref_delay, inject=True):
    """Held codes, INJ_EN and SYNC released ahead of the first reference edge. fine None leaves the fine
    code to the staircase controller."""
    def held(name, value):
        return f"V{name} {name}_src 0 {vdd * value:.4f}\nR{name} {name}_src {name} {{1k*rscale}}"

    lines = [held("inj_en", int(inject)),
             f"Vdiv_sync div_sync_src 0 pwl(0 {vdd:.4f} {(ref_delay - SYNC_LEAD_S) * 1e9:.4f}n {vdd:.4f} "
             f"{(ref_delay - SYNC_LEAD_S + 15e-12) * 1e9:.4f}n 0)\nRdiv_sync div_sync_src div_sync {{1k*rscale}}"]
    lines += [held(f"ratio{bit}", value) for bit, value in enumerate(bits(N_RATIO, RATIO_BITS))]
    lines += [held(f"coarse{bit}", value) for bit, value in enumerate(bits(coarse, COARSE_BITS))]
    if fine is not None:
        lines += [held(f"fine{bit}", value) for bit, value in enumerate(bits(fine, FINE_BITS))]
    return "\n".join(lines)


def search_logic():
    """The staircase controller in d_cosim, reading REFB and EARLY and driving the fine code through 1 kohm."""
    fine = " ".join(f"d_fine{bit}" for bit in reversed(range(FINE_BITS)))
    analog = " ".join(f"fine{bit}_logic" for bit in reversed(range(FINE_BITS)))
    resistors = "\n".join(f"Rfine{bit} fine{bit}_logic fine{bit} {{1k*rscale}}" for bit in range(FINE_BITS))
    return "\n".join([
        "* STAIRCASE CONTROLLER",
        "Ain [refb early] [d_refb d_early] in_bridge",
        ".model in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f"Asearch [d_early d_refb] [d_finished d_stage2 d_stage1 d_stage0 {fine}] search",
        '.model search d_cosim simulation="ivlng" sim_args=["balance_search.vvp"] delay=' + LOGIC_DELAY,
        f"Aout [d_finished d_stage2 d_stage1 d_stage0 {fine}] [finished stage2 stage1 stage0 {analog}] out_bridge",
        ".model out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p",
        resistors])


def core_probe(coarse, fine, header, netlist, folder, vdd, name):
    """The whole transistor core running free at one code, its N2/N3 crossings and its divider's delay.

    REF runs from PROBE_REF_S with INJ_EN low, so the divider counts the free ring in its real loads
    and the ring is left alone.
    """
    probe, cpu_s = run(folder, name, "inlock_template.sp",
                       dict(header=header, netlist=netlist, ref_delay=f"{PROBE_REF_S * 1e9:g}n",
                            controls=controls(coarse, fine, vdd, PROBE_REF_S, inject=False), logic="",
                            saved="v(fine0)", run_lines="run"),
                       PROBE_NS * 1e-9)
    ring = measure.crossings(probe["time"], probe["v(xcore.n3)"] - probe["v(xcore.n2)"], 0.0, "rise")
    if ring.size < PERIODS_AVERAGED + 2:
        raise SystemExit(f"loop: the transistor ring did not start in {name}")
    # At ss the core's DIVCLKB falls about 2 ps ahead of DIVCLK's rise. The model's two outputs switch
    # together, so its delay is the one to their crossing.
    divider_s = divider_delay(probe, vdd, PROBE_REF_S, f"the {name} run", ("v(xcore.n2)", "v(xcore.n3)"),
                              "v(xcore.divclkb)")
    # REF's crossing after its source's delay, through the same source and into the same core as the run
    # from lock.
    ref = measure.crossings(probe["time"], probe["v(ref)"], vdd / 2, "rise")
    if not ref.size:
        raise SystemExit(f"loop: REF never rose in {name}")
    return dict(crossings=ring, divider_s=divider_s, ref_lag=float(ref[0] - PROBE_REF_S), cpu_s=cpu_s,
                from_ic=(folder / f"{name}_op.log").is_file())


def walk(codes, calls, stages):
    """The staircase read back from the run, one entry a reference cycle.

    codes and stages hold in each cycle, calls are the detector's decision on that cycle's edge. The
    controller moves one LSB toward the call and, on the second reversal of the call, holds the mean of the
    codes at the two reversals, rounded up. Returns that mean, the held code and the cycles of each stage.
    """
    codes, calls, stages = (np.asarray(values) for values in (codes, calls, stages))
    if not codes.size == calls.size == stages.size:
        raise SystemExit("loop: the staircase's codes, calls and stages differ in length")
    if np.any(stages == FAILED):
        raise SystemExit(f"loop: the detector's call did not reverse twice within {SEARCH_LIMIT} cycles; "
                         f"codes {codes.tolist()}")
    searched = np.nonzero(stages == SEARCH)[0]
    held = np.nonzero(stages == HOLD)[0]
    if not searched.size or not held.size:
        raise SystemExit("loop: the run from lock ended before the staircase found the balance")

    # The first decision is the last cycle of START, and every decision to the first HOLD cycle is a step.
    decisions = np.arange(searched[0] - 1, held[0])
    reversals = [cycle for cycle in decisions[1:] if calls[cycle] != calls[cycle - 1]]
    if len(reversals) != 2 or reversals[-1] != decisions[-1]:
        raise SystemExit(f"loop: the staircase's calls {calls[decisions].astype(int).tolist()} do not end on "
                         "their second reversal")
    for cycle in decisions[:-1]:
        if codes[cycle + 1] != codes[cycle] + (1 if calls[cycle] else -1):
            raise SystemExit(f"loop: the staircase did not step toward the call after cycle {cycle}")
    balance = float(np.mean(codes[reversals]))
    if codes[held[0]] != int(np.floor(balance + 0.5)):
        raise SystemExit(f"loop: the staircase held {codes[held[0]]} for a balance at {balance}")
    return dict(balance=balance, held_code=int(codes[held[0]]), search_cycles=int(decisions.size),
                start=np.nonzero(stages == START)[0], hold=held, up=np.nonzero(stages == UP)[0],
                down=np.nonzero(stages == DOWN)[0])


def after_first(cycles):
    """The cycles of a stage but its first, in which the bank still settles from the code's move."""
    return cycles[1:]


def in_lock(coarse, fine, step_lsb, line, curve, header, netlist, folder, vdd):
    # REFERENCE PLACEMENT
    # The run needs nothing from the settling run, so the two run side by side. The reference is aimed at
    # the curve's null, where the injection leaves the ring alone. The ring still met the first edge 1.5 to
    # 8 ps early of it in CI (inlock_phase_ps), which the injection pulls in during the first cycles. The
    # core probe ran at the ring bench's code from the same start, and at another code every period is
    # longer by the slope for each LSB, so its n-th crossing moves by n periods' worth. Against a second
    # probe 40 LSB away this was 0.4 ps off after 80 periods at tt (the slope from the ring bench is 0.5%
    # below the core's). The phase is taken at the REF crossing, which lags the source's delay by the lag
    # measured in the core probe, through the same source into the same core.
    probe = line["probe_crossings"]
    crossing = probe[-1] + (fine - line["fine_center"]) * line["period_per_lsb"] * probe.size
    ref_delay = crossing - curve["null"] - line["ref_lag"]

    # STAIRCASE, THEN THE SIGN-CHECK STEPS
    # The run stops once the controller has read the second step, or has given up.
    compile_image(folder, "balance_search", ["benches/balance_search.sv"],
                  dict(FINE_START=fine, STEP_LSB=step_lsb, SEARCH_LIMIT=SEARCH_LIMIT, START_CYCLES=START_CYCLES,
                       HOLD_CYCLES=HOLD_CYCLES_BALANCE, STEP_CYCLES=STEP_CYCLES,
                       ARM_NS=f"{(ref_delay - T_REF / 8) * 1e9:.4f}"))
    most = START_CYCLES + SEARCH_LIMIT + HOLD_CYCLES_BALANCE + 2 * STEP_CYCLES + 1
    saved = " ".join([f"v(fine{bit})" for bit in range(FINE_BITS)] + ["v(stage0) v(stage1) v(stage2) v(finished)"])
    fields = dict(header=header, netlist=netlist, controls=controls(coarse, None, vdd, ref_delay),
                  logic=search_logic(), saved=saved,
                  run_lines=stop_after("finished", vdd, READ_AFTER_S, ref_delay + most * T_REF))

    def finished_at(table):
        rise = measure.crossings(table["time"], table["v(finished)"], vdd / 2, "rise")
        return rise[0] + READ_AFTER_S if rise.size else np.inf

    # A probe that started from .ic leaves its bank nodes elsewhere at the reference's start than one from
    # an operating point (0.4 ps of period at ff), so this run starts as the probe did.
    table, cpu_s = run(folder, "inlock", "inlock_template.sp", dict(fields, ref_delay=f"{ref_delay * 1e12:.3f}p"),
                       ref_delay + most * T_REF, end_s=finished_at, from_ic=line["probe_from_ic"])
    if not np.isfinite(finished_at(table)):
        raise SystemExit(f"loop: the staircase controller had not finished after {most} reference cycles")

    time = table["time"]
    ref, ring = edges(table, vdd, "v(xcore.n3)")
    counts, _ = measure.phase_errors(ref, ring, N_RATIO)
    divclk = measure.crossings(time, table["v(divclk)"], vdd / 2, "rise")
    per_divided = np.diff(np.searchsorted(ring, divclk))
    drift = measure.drift_per_period(ref, ring, N_RATIO)

    # Codes and stages move just after each edge, and the detector's decision on the edge is latched soon
    # after it. The run goes on for READ_AFTER_S after its last edge, so that edge's decision is read too.
    sample = ref[ref + T_REF / 4 < time[-1]] + T_REF / 4
    codes = sum((np.interp(sample, time, table[f"v(fine{bit})"]) > vdd / 2).astype(int) << bit
                for bit in range(FINE_BITS))
    stages = sum((np.interp(sample, time, table[f"v(stage{bit})"]) > vdd / 2).astype(int) << bit for bit in range(3))
    calls = np.interp(sample, time, table["v(early)"]) > vdd / 2
    found = walk(codes, calls, stages)
    if found["up"].size != STEP_CYCLES or found["down"].size != STEP_CYCLES or calls.size < found["down"][-1] + 2:
        raise SystemExit("loop: the run from lock ended before both sign-check steps were read")

    # AT THE BALANCE
    window = after_first(found["hold"])
    first, last = window[0], window[-1] + 1
    pulses = reference_edges(table, vdd, first, last - 1)
    before, after = pulse_phases(table, vdd, ("v(xcore.n2)", "v(xcore.n3)"), pulses,
                                 pulse_aim(table, vdd, "v(xcore.pulse)", pulses))
    offset = lock_offset(before, after, drift[window], curve["null"], curve["beta"])

    # SIGN CHECK
    # The decisions on the third and fourth edges after each step. The decision on the edge that moves the
    # code belongs to the cycle before it.
    up, down = found["up"][-1] + np.arange(2), found["down"][-1] + np.arange(2)
    crossing = measure.crossings(time, table["v(xcore.n3)"] - table["v(xcore.n2)"], 0.0, "rise")
    return dict(
        fine_balance=found["balance"],
        fine_held=found["held_code"],
        search_cycles=found["search_cycles"],
        residual_ps=float(np.max(np.abs(drift[window]))) * 1e12,
        spur_dbc=measure.spur_dbc(time, table["v(clkout)"], F_REF, TARGET_GHZ * 1e9, ref[first], ref[last]),
        power_mw=measure.power_mw(time, table["i(vdd)"], vdd, ref[first], ref[last]),
        count_ok=float(np.all(counts[1:] == N_RATIO) and per_divided.size >= ref.size - 4
                       and np.all(per_divided[1:] == N_RATIO)),
        sign_ok=float(not np.any(calls[up]) and np.all(calls[down])),
        drift_up_ps=float(np.mean(drift[after_first(found["up"])])) * 1e12,
        drift_down_ps=float(np.mean(drift[after_first(found["down"])])) * 1e12,
        inlock_phase_ps=float(wrapped(measure.phase_errors(ref, crossing, N_RATIO)[1][0] - curve["null"])) * 1e12,
        offset_ps=offset["offset"] * 1e12,
        phase_before_ps=offset["phase_before"] * 1e12,
        offset_from_drift_ps=offset["from_drift"] * 1e12,
        offset_difference_ps=offset["difference"] * 1e12,
        inlock_cycles=ref.size - 1,
        inlock_cpu_s=cpu_s)


# WHOLE TRANSISTOR LOOP

def write_whole(coarse, preset, stop_s, header, netlist, folder, vdd):
    """The whole transistor loop deck from the bench's presets, to be run outside signoff's time-out."""
    whole = folder / "whole"
    whole.mkdir(exist_ok=True)
    compile_image(whole, "ilcm_cosim", ["benches/ilcm_cosim.sv", "rtl/ilcm_ctrl.sv"],
                  dict(COARSE_PRESET=coarse, FINE_PRESET=preset, RATIO=N_RATIO))
    fields = dict(header=header, netlist=netlist, ref_delay="2n", root=ROOT, ring=merged_ring.write_view(whole),
                  step=f"{STEP_PS}p", stop=f"{stop_s * 1e9:.4f}n", wave="whole.txt", logic_delay=LOGIC_DELAY)
    (whole / "whole.sp").write_text(Template((BENCHES / "loop_template.sp").read_text()).substitute(fields))
    shutil.copyfile(Path(environment("SPICE_USERINIT_DIR")) / ".spiceinit", whole / ".spiceinit")
    (whole / "whole.json").write_text(json.dumps(dict(vdd=vdd, stop_s=stop_s, coarse=coarse, preset=preset)))
    print(f"whole_stop_ns = {stop_s * 1e9:g}")


def whole_figures(table, vdd):
    """Lock time, settled code, residual, spur and power of a whole transistor loop run.

    Residual, settled code and lock time use the final FINAL_CYCLES cycles, spur and power the last four.
    """
    time = table["time"]
    ref, ring = edges(table, vdd, "v(xcore.n3)")
    first = injection_start(table, vdd, ref)
    try:
        lock_ns = (measure.lock_time(ref, ring, N_RATIO, 5e-12, FINAL_CYCLES) - ref[first]) * 1e9
    except ValueError as error:
        raise SystemExit(f"loop: the whole loop gives no lock time ({error})") from None
    final = time > ref[-FINAL_CYCLES - 1]
    start, stop = ref[-5], ref[-1]
    return dict(lock_ns=lock_ns,
                fine_settled=float(np.median(fine_code(table, vdd)[final])),
                residual_ps=measure.residual(ref, ring, N_RATIO, FINAL_CYCLES) * 1e12,
                spur_dbc=measure.spur_dbc(time, table["v(clkout)"], F_REF, TARGET_GHZ * 1e9, start, stop),
                power_mw=measure.power_mw(time, table["i(vdd)"], vdd, start, stop),
                lock_flag=float(table["v(lock)"][-1] > vdd / 2))


def read_whole(folder):
    folder = Path(folder)
    settings = json.loads((folder / "whole.json").read_text())
    text = (folder / "whole.log").read_text()
    if "loop_run_complete" not in text or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|aborted", text):
        raise SystemExit(f"loop: the whole loop run failed; see {folder / 'whole.log'}")
    table = measure.read_table(folder / "whole.txt")
    if table["time"][-1] < settings["stop_s"] - 0.001 * T_REF:
        raise SystemExit(f"loop: the whole loop run stopped at {table['time'][-1]:.4g} s")
    for name, value in whole_figures(table, settings["vdd"]).items():
        print(f"whole_{name} = {value:.4f}")


def main():
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    folder, vdd = Path(environment("SIGNOFF_DIR")), float(environment("SIGNOFF_VDD"))
    phase_ps = float(os.environ.get("LOOP_PHASE_PS", 60))
    cycles = int(os.environ.get("LOOP_CYCLES", 180))

    # PRESET CODES
    # The coarse code is bisected as the sequencer does. The fine code only centres the model and the core
    # probe, which then gives the whole core's own code for 4.0 GHz, so it is read off the period line.
    started = cpu_seconds()
    ring = ringcodes.Ring(header, netlist, folder / "codes")
    coarse = ringcodes.find_coarse(TARGET_GHZ, ring)
    fine, f_ghz = ringcodes.fine_on_line(TARGET_GHZ, ring, coarse)
    print(f"coarse_4g = {coarse}\nfine_4g = {fine}\nf_4g_ghz = {f_ghz:.6f}")
    print(f"codes_cpu_s = {cpu_seconds() - started:.1f}")

    # SLICE OF THE WHOLE TRANSISTOR LOOP, FOR RUN TIME
    if os.environ.get("LOOP_SLICE_NS"):
        slice_s = float(os.environ["LOOP_SLICE_NS"]) * 1e-9
        compile_image(folder, "ilcm_cosim", ["benches/ilcm_cosim.sv", "rtl/ilcm_ctrl.sv"],
                      dict(COARSE_PRESET=coarse, FINE_PRESET=fine + PRESET_OFFSET_LSB, RATIO=N_RATIO))
        _, cpu_s = run(folder, "slice", "loop_template.sp", dict(header=header, netlist=netlist, ref_delay="2n"), slice_s)
        print(f"slice_ns = {slice_s * 1e9:g}\nslice_cpu_s = {cpu_s:.1f}")
        return

    # CORRECTION CURVE, IN A SECOND PROCESS
    # One pulse a reference cycle, at the ring bench's code for 4.0 GHz, where the curve deck's own ring
    # runs 16 periods a reference cycle as the core does at its settled code. The curve needs no model, so it
    # runs alongside the core probe and the fits, and the bench uses two cores meanwhile. The settling run's
    # ring takes its injection from this curve.
    whole_ns = os.environ.get("LOOP_WHOLE_NS")
    with ProcessPoolExecutor(max_workers=1) as pool:
        pending = None if whole_ns else pool.submit(correction.correction_curve, header, netlist,
                                                    folder / "correction", (coarse, fine), vdd)

        # CORE PERIOD AND ZERO-DRIFT CODE
        line = period_line(ring, coarse, fine, header, netlist, folder, vdd)
        fine_core = fine + int(np.round((T_REF / N_RATIO - line["period_center"]) / line["period_per_lsb"]))
        preset = fine_core + PRESET_OFFSET_LSB
        print(f"core_period_ps = {line['period_center'] * 1e12:.3f}\nfine_core_4g = {fine_core}\n"
              f"fine_preset = {preset}")
        print(f"probe_cpu_s = {line['probe_cpu_s']:.1f}")
        if whole_ns:
            write_whole(coarse, preset, float(whole_ns) * 1e-9, header, netlist, folder, vdd)
            return

        print(f"period_per_lsb_fs = {line['period_per_lsb'] * 1e15:.3f}\n"
              f"divider_free_ps = {line['divider_s'] * 1e12:.2f}\nref_lag_ps = {line['ref_lag'] * 1e12:.3f}")
        curve = pending.result()

        # DIVIDER MODEL
        # The model's crossing is the free line after the pulse, so its delay is the core's on a free crossing
        # less what the injected crossing gains at the divider's input stage.
        shift_s = injected_divider_shift(curve, vdd)
        tcq_s = line["divider_s"] - shift_s
        print(f"divider_injected_shift_ps = {shift_s * 1e12:.2f}\ndivider_tcq_ps = {tcq_s * 1e12:.2f}")

        # SETTLING RUN, IN THE SECOND PROCESS, IN ITS OWN FOLDER
        settle_folder = folder / "settle"
        settle_folder.mkdir(exist_ok=True)
        settling = pool.submit(settle_figures, line, curve, tcq_s, coarse, preset, phase_ps, cycles, header, netlist,
                               settle_folder)

        # SETTLING RUN FROM THE WEAK SIDE, AT TT, IN A THIRD PROCESS
        weak = None
        if environment("SIGNOFF_CORNER") == "tt" and not os.environ.get("LOOP_SETTLE_ONLY"):
            weak_folder = folder / "settle_weak"
            weak_folder.mkdir(exist_ok=True)
            weak_pool = ProcessPoolExecutor(max_workers=1)
            weak = weak_pool.submit(settle_figures, line, curve, tcq_s, coarse, preset, WEAK_START_PS,
                                    WEAK_START_CYCLES, header, netlist, weak_folder)

        # RUN FROM LOCK ON TRANSISTORS, ALONGSIDE
        # The staircase starts from the core probe's zero-drift code, finds the code at which the whole
        # core's own detector changes its call, and the rows are read there. The sign-check step is a drift
        # of SIGN_STEP_S a cycle at the ring bench's slope.
        if not os.environ.get("LOOP_SETTLE_ONLY"):
            step_lsb = int(np.round(SIGN_STEP_S / (N_RATIO * line["period_per_lsb"])))
            print(f"sign_step_lsb = {step_lsb}\nsign_step_drift_ps = "
                  f"{step_lsb * N_RATIO * line['period_per_lsb'] * 1e12:.3f}")
            found = in_lock(coarse, fine_core, step_lsb, line, curve, header, netlist, folder, vdd)
        settled = settling.result()
        weak_settled = None
        if weak is not None:
            try:
                weak_settled = weak.result()
            except (Exception, SystemExit) as error:
                print(f"loop: the settling run from {WEAK_START_PS} ps failed: {error}", file=sys.stderr)
            weak_pool.shutdown()
        if weak_settled is not None:
            print(f"weak_start_phase_ps = {weak_settled['start_phase_ps']:.2f}\n"
                  f"weak_lock_flag = {weak_settled['lock_flag']:.0f}\nweak_fine_settled = {weak_settled['fine_settled']}\n"
                  f"weak_cpu_s = {weak_settled['settle_cpu_s']:.1f}")
            # Without the lock flag, or with a phase that never settles, the row gets no figure and fails.
            if weak_settled["lock_ns"] is not None and weak_settled["lock_flag"] == 1:
                print(f"weak_lock_ns = {weak_settled['lock_ns']:.2f}")

    print(f"null_ps = {curve['null'] * 1e12:.3f}\nbeta_16 = {curve['beta']:.4f}")
    print(f"lock_range_ps = {curve['lock_range'] * 1e12:.3f}\ncorrection_cpu_s = {curve['cpu_s']:.1f}")
    print(f"settle_lock_flag = {settled['lock_flag']:.0f}\nfine_settled = {settled['fine_settled']}")
    print(f"start_phase_ps = {settled['start_phase_ps']:.2f}\nsettle_cycles = {settled['cycles']}")
    print(f"settle_cpu_s = {settled['settle_cpu_s']:.1f}\nsettle_probes_cpu_s = {settled['settle_probes_cpu_s']:.1f}")
    print(f"divider_bridges_ps = {settled['bridges_ps']:.2f}\ndivider_fit_ps = {settled['divider_fit_ps']:.2f}")
    print(f"settle_window_error_ps = {settled['window_error_ps']:.3f}\n"
          f"settle_curve_error_ps = {settled['curve_error_ps']:.3f}")
    if settled["curve_error_ps"] > CURVE_ERROR_PS:
        raise SystemExit("loop: the settling run's ring does not take the injection as the transistor curve gives it")
    if settled["lock_ns"] is None:
        raise SystemExit("loop: the ring's phase never settled in the settling run")
    if settled["lock_flag"] != 1:
        raise SystemExit("loop: the logic's lock flag was not asserted by the end of the settling run")
    print(f"settle_lock_ns = {settled['lock_ns']:.2f}")

    # SETTLED CODE AGAINST THE CORE
    # The offset is taken from the settling run's own phase after the pulse over its final cycles
    # (transistor detector, fitted divider model) less the transistor curve's null. The drift it implies
    # uses the curve's beta, the zero-drift code is the core probe's and the LSB is the ring bench's slope.
    settle_offset = settled["phase_after"] - curve["null"]
    expected = code_for_offset(fine_core, settle_offset, curve["beta"], line["period_per_lsb"])
    print(f"settle_offset_ps = {settle_offset * 1e12:.3f}\nsettle_phase_before_ps = "
          f"{(settled['phase_before'] - curve['null']) * 1e12:.3f}")
    print(f"fine_expected = {expected:.2f}\nfine_settled_error_lsb = {settled['fine_settled'] - expected:.2f}")
    if abs(settled["fine_settled"] - expected) > CODE_CHECK_LSB:
        raise SystemExit(f"loop: the settling run settled at {settled['fine_settled']}, more than {CODE_CHECK_LSB} "
                         f"LSB from the {expected:.1f} that the core's zero-drift code and the offset give")
    if os.environ.get("LOOP_SETTLE_ONLY"):
        return

    # THE ROWS AT THE CORE'S BALANCE
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    off_lsb = settled["fine_settled"] - found["fine_balance"]
    print(f"settle_residual_ps = {settled['residual_ps']:.4f}\nfine_settled_off_balance_lsb = {off_lsb:.2f}")
    if abs(off_lsb) > CODE_CHECK_LSB:
        # The settling run's detector path is transistors, but its ring and divider are models, so its balance
        # can lie at another phase than the whole core's.
        print(f"loop: the settling run settled {off_lsb:+.1f} LSB from the whole core's balance, because its detector "
              f"balanced {settle_offset * 1e12:.2f} ps after the null and the core's {found['offset_ps']:.2f} ps",
              file=sys.stderr)
    if found["count_ok"] != 1 or found["sign_ok"] != 1:
        raise SystemExit("loop: the transistor run from lock missed the count or the sign of the correction")
    print(f"lock_ns = {settled['lock_ns']:.2f}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--read-whole"]:
        read_whole(sys.argv[2])
    else:
        main()
