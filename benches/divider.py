#!/usr/bin/env python3
import os
import re
import resource
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
import merged_ring
import ringcodes

ROOT = Path(__file__).resolve().parent.parent
T_REF = 4e-9
REF_EDGE = 15e-12
# From uic the core's period at ss moved from 264 to 250 ps over its first 6 ns while the bias and bank
# nodes rose, so the free run lasts 8 ns and its period is fitted from 6 ns on.
FREE_RUN = 8.0e-9       # free run that places the first reference edge
FREE_FIT_FROM = 6.0e-9
FREE_RUNS = 3           # free runs at most, each moving the fine code by the period error
FREE_STEP_LSB = 64      # a larger step is run again before the starts
FIRST_REF = 8.2e-9      # earliest first reference edge
STEP_PS = 1.0
COARSE_TRIES = 4         # bands tried for each frequency, from the line's band outwards
KIT_FLOP = "DFFHQNx1_ASAP7_75t_R"

# ratio, ring frequency and the reference edges that launch SYNC (edge 0 is the first injection)
CASES = [(12, 3.0, (0,)), (16, 4.0, (0,)), (18, 4.5, (0,))]

# Injection null after the REF crossing, from the model bench. The first REF edge is placed so that the
# free-running ring crosses there, which saves the pull-in cycles.
NULL = {"tt": 41.1e-12, "ss": 54.6e-12, "ff": 32.1e-12}

# Before the coarse pull-ups were strengthened the core ran about 1 ps a period slower than the ring bench
# at the same codes (loop bench core probe), so the codes are found for a period 1 ps shorter than the
# target. The two now agree within 1 LSB at 4.0 GHz, and the free runs below correct what is left.
CORE_PERIOD_OFFSET = 1e-12


# START DECISION

def injected_crossing(crossings, pulse_rise, pulse_fall):
    """The one ring crossing inside an injection pulse."""
    crossings = np.asarray(crossings, dtype=float)
    inside = crossings[(crossings >= pulse_rise) & (crossings <= pulse_fall)]
    if inside.size != 1:
        raise ValueError(f"{inside.size} ring crossings inside the pulse from {pulse_rise:.4e} to {pulse_fall:.4e} s")
    return float(inside[0])


def start_offset(crossings, injected, divclk_rises, after):
    """Crossings between the one that the first DIVCLK rise after `after` was counted from and the
    injected crossing, with that rise's delay from its crossing. 0 is a right start."""
    crossings = measure._increasing(crossings, "crossings", 3)
    rises = measure._increasing(divclk_rises, "divclk_rises", 1)
    rises = rises[rises > after]
    if rises.size == 0:
        raise ValueError(f"no DIVCLK rise after {after:.4e} s")
    rise = rises[0]
    counted = np.searchsorted(crossings, rise) - 1
    if counted < 0:
        raise ValueError(f"no ring crossing before the DIVCLK rise at {rise:.4e} s")
    period = float(np.median(np.diff(crossings)))
    delay = rise - crossings[counted]
    position = np.flatnonzero(np.isclose(crossings, injected, rtol=0, atol=1e-15))
    if position.size != 1:
        raise ValueError(f"the injected crossing {injected:.4e} s is not one of the ring crossings")
    if delay > period:
        raise ValueError(f"DIVCLK rose {delay * 1e12:.1f} ps after its crossing, over a ring period")
    return int(counted - position[0]), float(delay)


# KIT FLIP-FLOP
# The kit's cell netlists name their devices M and give widths, which the OSDI BSIM-CMG does not take,
# so devices are renamed to N with fins and junction areas alone.

def kit_cell(name, library):
    text = Path(library).read_text()
    blocks = [found.group(0) for found in re.finditer(r"(?ms)^\.subckt \S+.*?^\.ends\b[^\n]*", text)]
    wanted = [block for block in blocks
              if re.match(rf"\.subckt (PM_{name}%\S+|{name})\s", block)]
    if not any(block.startswith(f".subckt {name} ") for block in wanted):
        raise SystemExit(f"divider: {name} not in {library}")

    lines = []
    for block in wanted:
        lines.append(re.sub(r"(?m)^M(\d+ \S+ \S+ \S+ \S+ \S+) L=2e-08 W=\S+ nfin=(\d+)", _device, block))
    return "\n".join(lines) + "\n"


def _device(match):
    nfin = int(match.group(2))
    return (f"NM{match.group(1)} l=2e-08 nfin={nfin} asej={{{nfin}*1.46e-15}} adej={{{nfin}*1.46e-15}} "
            f"psej={{2*({nfin}*27n+54n)}} pdej={{2*({nfin}*27n+54n)}}")


# DECK

def source(name, level, net):
    return [f"V{name} {name}_src 0 {level}", f"R{name} {name}_src {net} {{1k*rscale}}"]


def deck(header, netlist, flop, ratio, coarse, fine, first, launches, stop, wave):
    codes = {f"coarse{k}": bit for k, bit in enumerate(ringcodes.bits(coarse, 6))}
    codes.update({f"fine{k}": bit for k, bit in enumerate(ringcodes.bits(fine, 10))})
    codes.update({f"ratio{k}": bit for k, bit in enumerate(ringcodes.bits(ratio, 5))})
    codes["inj_en"] = 1

    # D of the flop is low around each launching edge, because its output is inverted
    points = ["0 {vdd}"]
    for edge in launches:
        at = first + edge * T_REF
        points += [f"{at - T_REF / 2:.6e} {{vdd}}", f"{at - T_REF / 2 + REF_EDGE:.6e} 0",
                   f"{at + T_REF / 2:.6e} 0", f"{at + T_REF / 2 + REF_EDGE:.6e} {{vdd}}"]
    points.append(f"{stop + 1e-9:.6e} {{vdd}}")

    lines = [
        "divider in the core, SYNC from a kit flip-flop clocked by REFB",
        f".include {header}",
        f".include {netlist}",
        f".include {flop}",
        f".include {merged_ring.write_view()}",
        f".include {ROOT / 'spice' / 'ilcm_core.sp'}",
        "",
        "* SUPPLY",
        "Vdd vdd 0 {vdd}",
        "",
        "* REFERENCE",
        f"Vref ref_src 0 pulse(0 {{vdd}} {first - REF_EDGE / 2:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
        f"{T_REF / 2 - REF_EDGE:.6e} {T_REF:.6e})",
        "Rref ref_src ref {100*rscale}",
        "",
        "* CODES AND CONTROLS",
    ]
    for name, bit in codes.items():
        lines += source(name, "{vdd}" if bit else "0", name)
        lines.append(f"C{name} {name} 0 {{cwire*cscale}}")
    lines += [
        "",
        "* SYNC LAUNCH",
        *source("d", f"pwl({' '.join(points)})", "d"),
        "Xclock refb flop_clock vdd 0 codebuf",
        f"Xlaunch 0 vdd flop_clock d div_sync {KIT_FLOP}",
        "Cd d 0 {cwire*cscale}",
        "Csync div_sync 0 {cwire*cscale}",
        "",
        "* CORE",
        "Xcore ref inj_en div_sync ratio0 ratio1 ratio2 ratio3 ratio4",
        "+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5",
        "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9",
        "+ refb divclk early clkout vdd 0 ilcm_core",
        "",
        "* START",
        "* The core has no operating point that converges at every corner (at tt the transient operating",
        "* point fails as well), so the run starts from the ring's own state with uic. The bank and bias",
        "* nodes settle within the free run before the first reference edge, and nothing before it is measured.",
        ".ic v(xcore.n1)={vdd} v(xcore.n2)=0 v(xcore.n3)={vdd/2}",
        "",
        ".options method=trap",
        f".tran {STEP_PS}p {stop:.4e} 0 {STEP_PS}p uic",
        "",
        ".control",
        "set num_threads=1",
        "save v(ref) v(xcore.n2) v(xcore.n3) v(xcore.pulse) v(divclk) v(div_sync) v(xcore.xdiv.syncb)",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} v(ref) v(xcore.n2) v(xcore.n3) v(xcore.pulse) v(divclk) v(div_sync) v(xcore.xdiv.syncb)",
        "echo divider_run_complete",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, name, text, stop):
    path, log, wave = folder / f"{name}.sp", folder / f"{name}.log", folder / f"{name}.txt"
    path.write_text(text.replace("$wave", wave.name))
    wave.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0 or "divider_run_complete" not in output or \
            re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|aborted", output):
        raise SystemExit(f"divider: ngspice failed; see {log}")
    table = measure.read_table(wave)
    if table["time"][-1] < 0.999 * stop:
        raise SystemExit(f"divider: the run ended at {table['time'][-1]:.4e} s of {stop:.4e} s; see {log}")
    return table


# ONE RATIO

def ratio_case(folder, header, netlist, flop, vdd, null, ratio, coarse, fine, slope, launches):
    name = f"divider_n{ratio}"

    # FREE RUNS
    # The same deck with its reference edges after the stop. The fine code is moved by the period error,
    # and the first REF edge goes one null before the crossing that then follows FIRST_REF. At ff the
    # ring bench's line put the unit-cell ring over 64 LSB off at N = 12, so a large step is run again.
    target = T_REF / ratio
    for attempt in range(FREE_RUNS):
        table = run(folder, f"{name}_free{attempt}", deck(header, netlist, flop, ratio, coarse, fine, 1.0, (),
                                                          FREE_RUN, "$wave"), FREE_RUN)
        crossings = measure.crossings(table["time"], table["v(xcore.n3)"] - table["v(xcore.n2)"], 0.0, "rise")
        crossings = crossings[crossings > FREE_FIT_FROM]
        if crossings.size < 3:
            raise SystemExit(f"divider: {crossings.size} ring crossings at the end of the N = {ratio} free run")
        period = float(np.polyfit(np.arange(crossings.size), crossings, 1)[0])
        step = round((target - period) / slope)
        if abs(step) <= FREE_STEP_LSB:
            break
        moved = min(max(fine + step, 0), (1 << ringcodes.FINE_BITS) - 1)
        if moved == fine:
            break
        fine = moved
    if abs(step) > FREE_STEP_LSB:
        raise SystemExit(f"divider: the core runs {period * 1e12:.2f} ps against {target * 1e12:.2f} ps at N = {ratio}")
    fine = min(max(fine + step, 0), (1 << ringcodes.FINE_BITS) - 1)
    ahead = np.ceil((FIRST_REF + null - crossings[-1]) / period)
    first = crossings[-1] + ahead * period + (crossings[-1] + ahead * period) / period * (target - period) - null

    # STARTS
    stop = first + (max(launches) + 2) * T_REF + 0.35e-9
    table = run(folder, name, deck(header, netlist, flop, ratio, coarse, fine, first, launches, stop, "$wave"), stop)
    time = table["time"]
    crossings = measure.crossings(time, table["v(xcore.n3)"] - table["v(xcore.n2)"], 0.0, "rise")
    refs = measure.crossings(time, table["v(ref)"], vdd / 2, "rise")
    pulse_rises = measure.crossings(time, table["v(xcore.pulse)"], vdd / 2, "rise")
    pulse_falls = measure.crossings(time, table["v(xcore.pulse)"], vdd / 2, "fall")
    divclk = measure.crossings(time, table["v(divclk)"], vdd / 2, "rise")
    release = measure.crossings(time, table["v(xcore.xdiv.syncb)"], vdd / 2, "rise")

    results = []
    for launch in launches:
        reload_ref, counted_ref = refs[launch + 1], refs[launch + 2]
        windows = []
        for ref in (reload_ref, counted_ref):
            rise = pulse_rises[pulse_rises > ref][0]
            windows.append((rise, pulse_falls[pulse_falls > rise][0]))
        reload = injected_crossing(crossings, *windows[0])
        injected = injected_crossing(crossings, *windows[1])
        offset, delay = start_offset(crossings, injected, divclk, reload_ref)
        freed = release[(release > refs[launch]) & (release < counted_ref)]
        if freed.size == 0:
            raise SystemExit(f"divider: the count was never released after reference edge {launch} at N = {ratio}")
        results.append(dict(ratio=ratio, launch=launch, offset=offset, delay=delay, margin=reload - freed[-1],
                            phase=reload - reload_ref, fine=fine, period=period))
    return results


def fine_and_slope(ring, coarse, target, reach=256):
    """Fine code for target_ghz on the line of the period through mid-scale and `reach` codes towards it,
    with the slope of that line in seconds an LSB."""
    f_mid = ring(coarse, ringcodes.FINE_MID)
    other = ringcodes.FINE_MID + (reach if f_mid > target else -reach)
    slope = (1 / ring(coarse, other) - 1 / f_mid) / (other - ringcodes.FINE_MID) * 1e-9
    if not slope > 0:
        raise SystemExit(f"divider: the period does not grow with the fine code at coarse {coarse}")
    fine = round(ringcodes.FINE_MID + (1e-9 / target - 1e-9 / f_mid) / slope)
    return min(max(fine, 0), (1 << ringcodes.FINE_BITS) - 1), slope


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    null = NULL[os.environ["SIGNOFF_CORNER"]]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    flop = folder / "kit_flop.sp"
    flop.write_text(kit_cell(KIT_FLOP, Path(pdk) / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"))

    # RING CODES
    # Coarse is read off the line of the period through the two ends of the bank at mid-scale fine.
    ring = ringcodes.Ring(header, netlist, folder / "ring")
    coarse_top = (1 << ringcodes.COARSE_BITS) - 1
    ring.expected_ghz = 8.0
    fast = ring(0, ringcodes.FINE_MID)
    ring.expected_ghz = 2.0
    slow = ring(coarse_top, ringcodes.FINE_MID)
    codes = {}
    for ratio, f_ghz, _ in CASES:
        target = 1e-9 / (1e-9 / f_ghz - CORE_PERIOD_OFFSET)
        coarse = (1 / target - 1 / fast) / (1 / slow - 1 / fast) * coarse_top
        coarse = min(max(round(coarse), 0), coarse_top)
        ring.expected_ghz = f_ghz
        # The line is not straight in the coarse code: with the coarse pull-ups at 0.9 uA a fin it put
        # 3.0 GHz at coarse 16 at ss, whose fine reach ends at 3.03 GHz. A band whose fine code ends at a
        # rail is left for its neighbour towards the target.
        for _ in range(COARSE_TRIES):
            fine, slope = fine_and_slope(ring, coarse, target)
            if 0 < fine < (1 << ringcodes.FINE_BITS) - 1:
                break
            moved = min(max(coarse + (1 if fine > 0 else -1), 0), coarse_top)
            if moved == coarse:
                break
            coarse = moved
        codes[ratio] = (coarse, fine, slope)

    # STARTS
    # The three ratios run as three ngspice processes at once. The divider comes late in signoff's order, so its
    # wall time, now that of its longest ratio, can set the end of the run.
    with ThreadPoolExecutor(max_workers=len(CASES)) as pool:
        cases = [pool.submit(ratio_case, folder, header, netlist, flop, vdd, null, ratio, *codes[ratio], launches)
                 for ratio, f_ghz, launches in CASES]
    results = [item for case in cases for item in case.result()]

    for item in results:
        print(f"# N = {item['ratio']}, SYNC from reference edge {item['launch']}: {item['offset']:+d} crossings, "
              f"DIVCLK {item['delay'] * 1e12:.1f} ps after its crossing, count released "
              f"{item['margin'] * 1e12:.1f} ps before the reload crossing, which came {item['phase'] * 1e12:.1f} ps "
              f"after REF; coarse {codes[item['ratio']][0]}, fine {item['fine']}, "
              f"free period {item['period'] * 1e12:.2f} ps")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "supply_v": vdd,
        "wrong_starts": sum(item["offset"] != 0 for item in results),
        "starts": len(results),
        "tcq_ps": np.mean([item["delay"] for item in results]) * 1e12,
        "release_margin_ps": min(item["margin"] for item in results) * 1e12,
        "cpu_s": usage.ru_utime + usage.ru_stime,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
