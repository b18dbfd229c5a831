#!/usr/bin/env python3
import argparse
import os
import resource
import subprocess
import sys

import numpy as np

import merged_ring

RATIO = 16
TARGET_HZ = 4.0e9
PHASES = 8              # first pass, evenly over one ring period
PULSES = 1
FINE_STEP = 5e-12       # grid step within FINE_SPAN of the null
FINE_SPAN = 45e-12
WIDE_STEP = 10e-12      # grid step out to WIDE_SPAN, past the peaks of the correction
WIDE_SPAN = 75e-12
T_SETTLE = 12e-9        # the bank nodes take about 10 ns to settle after the ring starts
T_KEEP = 1.6e-9         # end of the free run that is stored, fitted and taken as the start state
T_FIRST = 1.3e-9        # earliest first reference edge, after at least four free ring crossings
T_STEP = 1e-12
EDGE = 15e-12
RECOVER = 0.6e-9        # ring crossings this soon after a pulse are left out of the phase fit
SETTLE_TOL = 1e-12
SETTLE_PERIODS = 3000   # long enough to walk out of the half period in which N1 is low
NEAR = 0.05             # share of a ring period either side of the null that sets beta
DEAD = 0.3e-12
RING_NETS = ("n1", "n2", "n3", "vbpc", "vbpf", "clkout", "divck", "code_high", "code_low")
RING_PARTS = ("xring.", "xbias.", "xclk.", "xcross.", "xsw.", "xcode_high.", "xcode_low.")


# DECK

def deck(codes, ref_wave, enable, tran, control, start=None):
    coarse, fine = codes
    bits = [(coarse >> i) & 1 for i in range(6)] + [(fine >> i) & 1 for i in range(10)]
    # static codes, so one buffer holds every high bit and one every low bit
    code_nets = ["code_high" if bit else "code_low" for bit in bits]
    lines = [
        "inject run",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {os.path.join(os.environ['SIGNOFF_DIR'], 'ring.sp')}",
        ".options method=trap",
        "",
        "* SUPPLIES",
        "Vdd vdd 0 {vdd}",
        "Vdd_ref vdd_ref 0 {vdd}",
        "",
        "* REFERENCE PATH",
        f"Vref ref_src 0 {ref_wave}",
        "Rref ref_src ref {100*rscale}",
        "Xrefbuf ref refb vdd_ref 0 refbuf",
        f"Ven en_src 0 {{{enable}*vdd}}",
        "Ren en_src en_in {1k*rscale}",
        "Xen en_in inj_en vdd 0 codebuf",
        "Xpulse refb inj_en pulse vdd_ref 0 pulsegen",
        "Xreplica refb dref vdd_ref 0 pulsereplica",
        "Xflop dref dclk dclkb vdd 0 flopreplica",
        "",
        "* RING AND ITS LOADS",
        "Xsw n2 n3 pulse n1 0 injsw",
        "Xring n1 n2 n3 " + " ".join(code_nets) + " vbpc vbpf vdd 0 ring",
        "Xbias vbpc vbpf vdd 0 cellbias",
        "Xclk n1 clkout vdd 0 clkbuf",
        "Cspine clkout 0 {100f*cscale}",
        # the divider's own input comparator stands in for the whole counter, which only loads N2 and N3 through it
        "Xcross n3 n2 divck vdd 0 divider_cross",
        "",
        "* CODES",
        "Vcode_high code_high_src 0 {vdd}",
        "Rcode_high code_high_src code_high_in {1k*rscale}",
        "Xcode_high code_high_in code_high vdd 0 codebuf",
        "Vcode_low code_low_src 0 0",
        "Rcode_low code_low_src code_low_in {1k*rscale}",
        "Xcode_low code_low_in code_low vdd 0 codebuf",
        "",
    ]
    if start is None:
        lines.append(".ic v(n1)={vdd} v(n2)=0 v(n3)={vdd/2}")
    else:
        lines += [f".ic v({net})={value:.9g}" for net, value in start.items()]
    lines += [tran, ".control", "set num_threads=1", "run", *control, "echo analysis done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ref_pulses(t_first, t_ref):
    return (f"pulse(0 {{vdd}} {t_first - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{t_ref / 2 - EDGE:.6e} {t_ref:.6e})")


def run(name, text):
    path = os.path.join(os.environ["SIGNOFF_DIR"], name)
    with open(path + ".sp", "w") as f:
        f.write(text)
    result = subprocess.run(["ngspice", "-b", path + ".sp"], capture_output=True, text=True,
                            cwd=os.environ["SIGNOFF_DIR"])
    log = result.stdout + result.stderr
    with open(path + ".log", "w") as f:
        f.write(log)
    # ASAP7 runs can abort with exit code 0, so the marker echoed after the run is checked too
    if result.returncode != 0 or "analysis done" not in log or "Timestep too small" in log \
            or any(line.startswith(("Error", "ERROR")) for line in log.splitlines()):
        sys.exit(f"{name}: simulation failed, see {path}.log")
    return path


def read_raw(path):
    """Every vector of an ngspice binary rawfile of real data, by name."""
    with open(path, "rb") as f:
        blob = f.read()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise ValueError(f"{path}: not a binary rawfile")
    header = blob[:mark].decode().splitlines()
    count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
    first = header.index("Variables:") + 1
    names = [line.split()[1] for line in header[first:first + count]]
    data = np.frombuffer(blob[mark + 8:], dtype=np.float64)
    if data.size != count * points:
        raise ValueError(f"{path}: {data.size} values for {count} vectors of {points} points")
    data = data.reshape(points, count)
    return {name: data[:, i] for i, name in enumerate(names)}


def start_state(vectors):
    """Last value of every ring-side node, as initial conditions for the next run."""
    state = {}
    for name, values in vectors.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        net = name[2:-1]
        if "#" not in net and (net in RING_NETS or net.startswith(RING_PARTS)):
            state[net] = values[-1]
    if not {"n1", "n2", "n3", "vbpc", "vbpf"} <= state.keys():
        raise ValueError("ring nodes missing from the free run")
    return state


# MEASUREMENTS

def crossings(t, v, level, rising=True):
    s = v - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def line_fit(times, lo, hi):
    sel = times[(times > lo) & (times < hi)]
    if len(sel) < 4:
        raise ValueError(f"only {len(sel)} ring crossings between {lo:.3e} and {hi:.3e}")
    index = np.arange(len(sel))
    period, offset = np.polyfit(index, sel, 1)
    if np.max(np.abs(offset + period * index - sel)) > 0.02 * period:
        raise ValueError("ring crossings are not periodic inside a fit window")
    return offset, period


def nearest(fit, t):
    offset, period = fit
    return offset + period * np.round((t - offset) / period)


def phase_track(ref_edges, ring_cross, aim, t_first_gap):
    """Phase of the injected crossing before and after each pulse, relative to its reference edge.

    Each gap between pulses gets one straight-line fit of the ring crossings, which is
    extrapolated back to the pulse before it and forward to the pulse after it.
    """
    fits = []
    starts = [t_first_gap] + list(ref_edges + RECOVER)
    ends = list(ref_edges - 0.1e-9) + [ring_cross[-1] + 1e-15]
    for lo, hi in zip(starts, ends):
        fits.append(line_fit(ring_cross, lo, hi))
    before, after = [], []
    for k, t_ref in enumerate(ref_edges):
        pre = nearest(fits[k], t_ref + aim)
        post = nearest(fits[k + 1], pre)
        before.append(pre - t_ref)
        after.append(post - t_ref)
    return np.array(before), np.array(after)


def rough_null(phase, correction):
    """Steepest change of sign of the correction from retarding to advancing, interpolated."""
    order = np.argsort(phase)
    e, c = np.asarray(phase)[order], np.asarray(correction)[order]
    nulls = [i for i in range(len(e) - 1) if c[i] > 0 >= c[i + 1]]
    if not nulls:
        raise ValueError("correction never changes sign from positive to negative")
    i = max(nulls, key=lambda j: c[j] - c[j + 1])
    return e[i] - c[i] * (e[i + 1] - e[i]) / (c[i + 1] - c[i])


def phase_grid(null, period):
    """First-pulse phases of the second pass: fine near the null, wider out to the peaks of the correction."""
    fine = np.arange(-FINE_SPAN, FINE_SPAN + FINE_STEP / 2, FINE_STEP)
    wide = np.arange(FINE_SPAN + WIDE_STEP, WIDE_SPAN + WIDE_STEP / 2, WIDE_STEP)
    offsets = np.concatenate((-wide[::-1], fine, wide))
    if WIDE_SPAN >= period / 2:
        raise ValueError("phase grid wider than half a ring period")
    return null + offsets


def first_edge(phase, crossing, period):
    """Time of the first reference edge that puts the ring crossing at the given phase against it."""
    return T_FIRST + np.mod(crossing - phase - T_FIRST, period)


def correction_fit(before, after, period):
    """Injection null and strength from (phase before, phase after) pairs of all runs."""
    correction = after - before
    null = rough_null(before, correction)
    for _ in range(3):
        near = np.abs(before - null) < NEAR * period
        if np.count_nonzero(near) < 3:
            raise ValueError("too few phase points near the injection null")
        slope, intercept = np.polyfit(before[near] - null, correction[near], 1)
        null = null - intercept / slope
    return null, -slope


def stable_points(phase, correction):
    """Count the zeros of the correction, once round the ring period, at which it restores the phase."""
    # A pulse that lands while N1 is low moves the ring by a few tenths of a ps at most, so
    # smaller corrections count as none.
    order = np.argsort(phase)
    signs = [np.sign(correction[i]) for i in order if abs(correction[i]) > DEAD]
    return sum(1 for a, b in zip(signs, signs[1:] + signs[:1]) if a > 0 > b)


def lock_sides(phase, correction, null):
    """Largest drift per reference period that the injection can hold with the ring early, and late."""
    phase, correction = np.asarray(phase), np.asarray(correction)
    early, late = correction[phase < null], correction[phase > null]
    if not len(early) or not len(late):
        raise ValueError("phase points on one side of the null only")
    return np.max(early), -np.min(late)


def lock_range(phase, correction, null):
    """Lock range on the weaker side of the null."""
    return min(lock_sides(phase, correction, null))


def settle_points(phase, correction, period, starts):
    """Distinct end points of the measured correction curve iterated from each start, with no drift."""
    order = np.argsort(phase)
    x, y = np.asarray(phase)[order], np.asarray(correction)[order]
    ends = []
    for e in starts:
        for _ in range(SETTLE_PERIODS):
            e = (e + np.interp(e, x, y, period=period)) % period
        ends.append(e)
    ends = np.sort(ends)
    gaps = np.diff(np.append(ends, ends[0] + period))
    return max(1, int(np.count_nonzero(gaps > SETTLE_TOL)))


def self_test():
    period = 250e-12
    t_ref = RATIO * period
    pulses = 3
    for beta_true, null_true in ((0.5, 31e-12), (0.3, -12e-12)):
        ref_edges = T_FIRST + t_ref * np.arange(pulses)
        before, after = [], []
        for start in (null_true - 14e-12, null_true + 10e-12):
            phases = [start]
            for _ in range(pulses):
                phases.append(phases[-1] - beta_true * (phases[-1] - null_true))
            nominal = T_FIRST + period * np.arange(-4, RATIO * pulses + 8)
            gap = np.searchsorted(ref_edges, nominal)
            track = phase_track(ref_edges, nominal + np.array(phases)[gap], 0.0, 0.05e-9)
            before += list(track[0])
            after += list(track[1])
        null, beta = correction_fit(np.array(before), np.array(after), period)
        assert abs(beta - beta_true) < 0.01, (beta, beta_true)
        assert abs(null - null_true) < 0.2e-12, (null, null_true)
    phase = np.linspace(0, period, 8, endpoint=False)
    one = -6e-12 * np.sin(2 * np.pi * phase / period)
    two = -6e-12 * np.sin(4 * np.pi * phase / period)
    assert stable_points(phase, one) == 1 and stable_points(phase[::-1], one[::-1]) == 1
    assert stable_points(phase, two) == 2
    assert settle_points(phase, one, period, phase + 1e-12) == 1
    skew = np.array([-3e-12, 8e-12, 3e-12, -5e-12, -14e-12, -2e-12])
    points = np.array([-40e-12, -20e-12, -5e-12, 10e-12, 30e-12, 60e-12])
    assert abs(lock_range(points, skew, 0.0) - 8e-12) < 1e-15
    assert abs(lock_range(-points, -skew, 0.0) - 8e-12) < 1e-15
    assert settle_points(phase, two, period, phase + 1e-12) == 2
    try:
        line_fit(np.array([1e-9, 1.25e-9]), 0, 2e-9)
    except ValueError:
        pass
    else:
        raise AssertionError("a fit on two crossings must fail")
    try:
        correction_fit(np.array([0.0, 1e-12, 2e-12]), np.array([1e-12, 2e-12, 3e-12]), period)
    except ValueError:
        pass
    else:
        raise AssertionError("a correction without a null must fail")


# BENCH

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--coarse", type=int)
    parser.add_argument("--fine", type=int, default=512)
    parser.add_argument("--phases", type=int, default=PHASES)
    parser.add_argument("--self-test", action="store_true")
    args = parser.parse_args()
    self_test()
    if args.self_test:
        print("self test passed")
        return
    vdd = float(os.environ["SIGNOFF_VDD"])
    # Every run of the bench must see the same ring, even if spice/ring.sp is rewritten meanwhile: the merged
    # view of it (merged_ring), written once into the run folder.
    merged_ring.write_view(os.environ["SIGNOFF_DIR"], "ring.sp")
    tran = f".tran {T_STEP:.3e} {{stop:.6e}} {{keep:.6e}} {T_STEP:.3e}"

    # COARSE CODE NEAREST THE TARGET
    def short_period(coarse):
        name = f"search_c{coarse:02d}"
        path = run(name, deck((coarse, args.fine), "0", 0, tran.format(stop=2.2e-9, keep=0),
                              [f"wrdata {name}.dat v(n2) v(n3)"]))
        data = np.loadtxt(path + ".dat")
        cross = crossings(data[:, 0], data[:, 3] - data[:, 1], 0.0)
        if np.count_nonzero(cross > 0.6e-9) < 4:
            return np.inf           # below 2.5 GHz, far under the target
        return line_fit(cross, 0.6e-9, 2.2e-9)[1]

    if args.coarse is None:
        low, high, periods = 0, 63, {}
        while low <= high:
            middle = (low + high) // 2
            periods[middle] = short_period(middle)
            if periods[middle] < 1 / TARGET_HZ:
                low = middle + 1
            else:
                high = middle - 1
        coarse = min(periods, key=lambda c: abs(1 / periods[c] - TARGET_HZ))
    else:
        coarse = args.coarse
    codes = (coarse, args.fine)

    # FREE RUN TO A SETTLED START STATE
    # A reference edge arrives with INJ_EN low, and PULSE must stay low.
    ref_edge = T_SETTLE - T_KEEP + 0.2e-9
    path = run("free", deck(codes, f"pulse(0 {{vdd}} {ref_edge:.6e} {EDGE:.3e} {EDGE:.3e} 10n 20n)",
                            0, tran.format(stop=T_SETTLE, keep=T_SETTLE - T_KEEP),
                            ["set filetype=binary", "write free.raw"]))
    free = read_raw(path + ".raw")
    if np.max(free["v(pulse)"]) > 0.1 * vdd or np.max(free["v(refb)"]) < 0.9 * vdd:
        sys.exit("free: PULSE rose while INJ_EN was low, or REFB never rose")
    cross = crossings(free["time"], free["v(n3)"] - free["v(n2)"], 0.0)
    period = line_fit(cross, 0, T_SETTLE)[1]
    start = start_state(free)
    t_ref = RATIO * period

    # ONE RUN A FIRST-PULSE PHASE
    before_all, after_all, actual_all = [], [], []
    widths, starts, drefs, energy, ring_phase = [], [], [], [], []

    # A pulse run starts from the stored ring state without an operating point, which takes over half
    # of its time in gmin and source stepping. The nodes left out (reference path, code buffers and the
    # devices' own inner nodes) settle before the first ring crossing that the phase fit uses.
    def pulse_run(name, t_first):
        t_stop = t_first + (PULSES - 1) * t_ref + RECOVER + 1.4e-9
        path = run(name, deck(codes, ref_pulses(t_first, t_ref), 1, tran.format(stop=t_stop, keep=0) + " uic", [
            "let e_ref = -integ(i(vdd_ref))*v(vdd_ref)",
            "set wr_singlescale",
            f"wrdata {name}.dat v(ref) v(pulse) v(dref) v(n2) v(n3) e_ref",
        ], start))
        data = np.loadtxt(path + ".dat")
        if data.ndim != 2 or data.shape[1] != 7 or data[-1, 0] < 0.999 * t_stop:
            sys.exit(f"{name}: waveform file is short or garbled")
        t, ref, pulse, dref, n2, n3, e_ref = data.T
        ref_edges = crossings(t, ref, vdd / 2)
        rise = crossings(t, pulse, vdd / 2)
        fall = crossings(t, pulse, vdd / 2, rising=False)
        dref_edges = crossings(t, dref, vdd / 2)
        if not (len(ref_edges) == len(rise) == len(fall) == len(dref_edges) == PULSES):
            sys.exit(f"{name}: expected {PULSES} edges on REF, PULSE and DREF")
        widths.append(fall[-1] - rise[-1])
        starts.append(rise[-1] - ref_edges[-1])
        drefs.extend(dref_edges - ref_edges)
        energy.append(e_ref[-1] / PULSES)
        aim = np.mean((rise + fall) / 2 - ref_edges)
        ring_cross = crossings(t, n3 - n2, 0.0)
        before, after = phase_track(ref_edges, ring_cross, aim, 0.05e-9)
        actual = [ring_cross[np.argmin(np.abs(ring_cross - edge - b))] - edge
                  for edge, b in zip(ref_edges, before)]
        before_all.extend(before)
        after_all.extend(after)
        actual_all.extend(actual)
        ring_phase.append(np.mod(before[0] + t_first, period))
        with open(path + ".csv", "w") as f:
            f.write("pulse,before_ps,after_ps,crossing_ps,width_ps,dref_ps\n")
            for k in range(PULSES):
                f.write(f"{k},{before[k] * 1e12:.3f},{after[k] * 1e12:.3f},{actual[k] * 1e12:.3f},"
                        f"{(fall[k] - rise[k]) * 1e12:.3f},{(dref_edges[k] - ref_edges[k]) * 1e12:.3f}\n")

    # FIRST PASS, EVENLY OVER ONE RING PERIOD
    for n in range(args.phases):
        pulse_run(f"phase{n}", T_FIRST + period * n / args.phases)

    # SECOND PASS, FINE NEAR THE NULL
    # Every run starts from the same state, so the free ring crosses at one phase of the period,
    # and a first edge can be placed for any phase of the crossing against it.
    rough = rough_null(np.array(before_all), np.array(after_all) - np.array(before_all))
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.array(ring_phase) / period)))
    crossing_phase = np.mod(angle / (2 * np.pi) * period, period)
    for k, target in enumerate(phase_grid(rough, period)):
        pulse_run(f"grid{k:02d}", first_edge(target, crossing_phase, period))

    # INJECTION NULL AND STRENGTH
    before_all, after_all, actual_all = map(np.array, (before_all, after_all, actual_all))
    null, beta = correction_fit(before_all, after_all, period)
    near = np.abs(before_all - null) < NEAR * period
    crossing = np.polyval(np.polyfit(before_all[near] - null, actual_all[near], 1), 0.0)
    correction = after_all - before_all
    stable = stable_points(before_all, correction)
    early, late = lock_sides(before_all, correction, null)
    settle = settle_points(before_all, correction, period, before_all)
    inner = np.sort(before_all[np.abs(before_all - null) <= FINE_SPAN - FINE_STEP])
    gap = np.max(np.diff(inner))
    dref = np.mean(drefs)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "curve.csv"), "w") as f:
        f.write("phase_ps,correction_ps\n")
        for i in np.argsort(before_all):
            f.write(f"{(before_all[i] - null) * 1e12:.3f},{correction[i] * 1e12:.3f}\n")

    # FIGURES
    print(f"coarse_code = {coarse}")
    print(f"ring_f_ghz = {1e-9 / period:.4f}")
    print(f"pulse_width_ps = {np.mean(widths) * 1e12:.2f}")
    print(f"pulse_width_spread_ps = {np.ptp(widths) * 1e12:.3f}")
    print(f"pulse_start_ps = {np.mean(starts) * 1e12:.2f}")
    print(f"beta = {beta:.3f}")
    print(f"null_phase_ps = {null * 1e12:.2f}")
    print(f"null_ps = {crossing * 1e12:.2f}")
    print(f"dref_ps = {dref * 1e12:.2f}")
    print(f"dref_minus_null_ps = {(dref - crossing) * 1e12:.2f}")
    print(f"stable_points = {stable}")
    print(f"phase_points = {len(before_all)}")
    print(f"grid_gap_near_null_ps = {gap * 1e12:.2f}")
    print(f"lock_early_ps = {early * 1e12:.2f}")
    print(f"lock_late_ps = {late * 1e12:.2f}")
    print(f"lock_range_ps = {min(early, late) * 1e12:.2f}")
    print(f"settle_points = {settle}")
    print(f"refpath_power_uw = {np.mean(energy) / t_ref * 1e6:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    main()
