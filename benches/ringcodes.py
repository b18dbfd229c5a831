import os
import re
import subprocess
from pathlib import Path
from string import Template

import merged_ring

BENCHES = Path(__file__).resolve().parent
TEMPLATE = BENCHES / "ring_template.sp"
RING = BENCHES.parent / "spice" / "ring.sp"

COARSE_BITS = 6
FINE_BITS = 10
FINE_MID = 1 << (FINE_BITS - 1)

STEP_PS = 1.0
# Crossings are read from 3 ns on. Started at 0.74 vdd, the ring's period is then within 0.04 ps of its
# running value at tt, ss and ff, as the coarse cells' X nodes settle with a time constant of about 1 ns.
SETTLE_NS = 3.0
CYCLES = 8
# The ring decks' start, as shares of vdd, set in the ring bench's and the model bench's ring templates and in
# the correction curve's decks. N2 and N3 start 8% of vdd apart for the operating point at ff.
START = {"n1": 0.74, "n2": 0.70, "n3": 0.78}


# FREQUENCY FROM CROSSINGS

def crossing_times(times, values, level):
    """Rising crossings of level, linearly interpolated between samples."""
    if len(times) != len(values):
        raise ValueError("times and values differ in length")
    crossings = []
    for i in range(1, len(times)):
        if times[i] <= times[i - 1]:
            raise ValueError(f"time does not increase at sample {i}")
        before, after = values[i - 1] - level, values[i] - level
        if before < 0 <= after:
            crossings.append(times[i - 1] + (times[i] - times[i - 1]) * before / (before - after))
    return crossings


def frequency_ghz(times, values, level, start=0.0, least_cycles=4):
    """Mean frequency over the whole cycles between the rising crossings after start (times in seconds)."""
    crossings = [t for t in crossing_times(times, values, level) if t >= start]
    if len(crossings) < least_cycles + 1:
        raise ValueError(f"{len(crossings)} rising crossings after {start:.3g} s, need {least_cycles + 1}")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0]) / 1e9


def read_wave(path):
    """Time and value columns of an ngspice wrdata file."""
    times, values = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: expected two columns, got {len(words)}")
        times.append(float(words[0]))
        values.append(float(words[1]))
    if not times:
        raise ValueError(f"{path}: no samples")
    return times, values


# ONE RING RUN

def bits(code, width):
    if not 0 <= code < 1 << width:
        raise ValueError(f"code {code} does not fit in {width} bits")
    return [(code >> k) & 1 for k in range(width)]


def simulate(coarse, fine, header, netlist, folder, expected_ghz=4.0, dvdd=0.0, cycles=CYCLES, step_ps=STEP_PS,
             template=TEMPLATE):
    """Run the ring free at one code for about `cycles` cycles after the settling time, at least half of them.
    Returns (frequency in GHz, ring power in mW). A ring slower than expected is rerun once, longer."""
    for attempt in range(2):
        stop_ns = SETTLE_NS + cycles / expected_ghz
        times, values, power_mw, vring = run_deck(coarse, fine, header, netlist, folder, stop_ns, dvdd, step_ps,
                                                  template)
        crossings = [t for t in crossing_times(times, values, vring / 2) if t >= SETTLE_NS * 1e-9]
        if len(crossings) > cycles // 2 or attempt:
            return frequency_ghz(times, values, vring / 2, start=SETTLE_NS * 1e-9), power_mw
        if len(crossings) < 2:
            expected_ghz /= 4
        else:
            expected_ghz = 0.9 * (len(crossings) - 1) / (crossings[-1] - crossings[0]) / 1e9


def start_fields():
    """Template fields start_n1 to start_n3 of the ring decks' .ic line."""
    return {f"start_{node}": f"{share:g}" for node, share in START.items()}


def run_ngspice(deck, log):
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    text = done.stdout + done.stderr + ("" if done.returncode == 0 else f"\nerror: ngspice exited with {done.returncode}\n")
    log.write_text(text)
    return text


def failed(text):
    return bool(re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|aborted", text))


def run_deck(coarse, fine, header, netlist, folder, stop_ns, dvdd, step_ps, template=TEMPLATE, ring=None):
    """One ring deck. ring is the ring netlist that the deck includes: by default the merged view of
    spice/ring.sp (merged_ring), which the mismatch seeds must not use."""
    vdd = float(os.environ.get("SIGNOFF_VDD", 0.7))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tag = f"c{coarse:02d}_f{fine:04d}" + (f"_dv{dvdd * 1e3:+.0f}mv" if dvdd else "")
    deck, log, wave = folder / f"ring_{tag}.sp", folder / f"ring_{tag}.log", folder / f"ring_{tag}.txt"
    fields = {f"coarse{k}": value for k, value in enumerate(bits(coarse, COARSE_BITS))}
    fields.update({f"fine{k}": value for k, value in enumerate(bits(fine, FINE_BITS))})
    fields.update(header=header, netlist=netlist, ring=ring or merged_ring.write_view(folder), dvdd=dvdd,
                  step=f"{step_ps}p", stop=f"{stop_ns:.4f}n", settle=f"{SETTLE_NS}n", wave=wave)
    fields.update(start_fields())
    deck.write_text(Template(Path(template).read_text()).substitute(fields))
    wave.unlink(missing_ok=True)

    write_spiceinit(folder)
    text = run_ngspice(deck, log)
    if failed(text):
        # At ff a model ring deck (coarse 42, fine 576) found no operating point from the 0.74 vdd start, and
        # a short transient operating point from the same start then converged.
        deck.write_text(deck.read_text().replace("\nrun\n", "\noptran 1 1 1 1p 300p 0\nrun\n", 1))
        text = run_ngspice(deck, log)
        if failed(text):
            raise RuntimeError(f"ngspice failed at coarse {coarse} fine {fine}, with and without optran; see {log}")

    times, values = read_wave(wave)
    if times[-1] < 0.999 * stop_ns * 1e-9:
        raise RuntimeError(f"run ended at {times[-1]:.4g} s of {stop_ns:.4g} ns; see {log}")
    found = re.search(r"(?m)^ring_charge\s*=\s*(\S+)", text)
    if not found:
        raise RuntimeError(f"ring supply charge missing; see {log}")
    power_mw = -float(found.group(1)) / ((stop_ns - SETTLE_NS) * 1e-9) * (vdd + dvdd) * 1e3
    return times, values, power_mw, vdd + dvdd


def write_spiceinit(folder):
    """Under signoff, ngspice finds osdi and num_threads through SPICE_USERINIT_DIR. A bare call needs a start-up file."""
    folder = Path(folder)
    if "SPICE_USERINIT_DIR" not in os.environ and not (folder / ".spiceinit").exists():
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        (folder / ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")


class Ring:
    """Ring runs at one corner, each code simulated once."""

    def __init__(self, header, netlist, folder, expected_ghz=4.0, template=TEMPLATE, cycles=CYCLES):
        self.header, self.netlist, self.folder = header, netlist, Path(folder)
        self.expected_ghz = expected_ghz
        self.template, self.cycles = template, cycles
        self.runs = {}

    def __call__(self, coarse, fine):
        if (coarse, fine) not in self.runs:
            self.runs[coarse, fine] = simulate(coarse, fine, self.header, self.netlist, self.folder,
                                               expected_ghz=self.expected_ghz, cycles=self.cycles,
                                               template=self.template)
        return self.runs[coarse, fine][0]

    def at_supply(self, coarse, fine, dvdd):
        """Frequency with the ring's supply raised by dvdd volts (not kept)."""
        return simulate(coarse, fine, self.header, self.netlist, self.folder, expected_ghz=self.expected_ghz,
                        dvdd=dvdd, cycles=self.cycles, template=self.template)[0]

    def power_mw(self, coarse, fine):
        self(coarse, fine)
        return self.runs[coarse, fine][1]


# CODE SEARCH

def last_at_or_above(frequency, target_ghz, low, high):
    """Largest code in [low, high] whose frequency is at least the target (frequency falls with the code).
    Returns low - 1 when even low is below the target. Bisection, one run a step."""
    while low <= high:
        middle = (low + high) // 2
        if frequency(middle) >= target_ghz:
            low = middle + 1
        else:
            high = middle - 1
    return high


def nearest(frequency, target_ghz, code, top):
    candidates = [c for c in (code, code + 1) if 0 <= c <= top]
    return min(candidates, key=lambda c: abs(frequency(c) - target_ghz))


def find_coarse(target_ghz, ring):
    """Coarse code nearest target_ghz with the fine code at mid-scale, bisected as the sequencer does."""
    coarse_top = (1 << COARSE_BITS) - 1
    coarse = last_at_or_above(lambda c: ring(c, FINE_MID), target_ghz, 0, coarse_top)
    return nearest(lambda c: ring(c, FINE_MID), target_ghz, max(coarse, 0), coarse_top)


def fine_on_line(target_ghz, ring, coarse, reach=256):
    """Fine code for target_ghz read off the line of the period against the fine code, at one coarse code.

    The period grows close to linearly with the fine code, so a run at mid-scale and one `reach` codes
    towards the target place the code within a few LSB in two runs, where bisection takes ten. A third
    run gives the frequency at that code. Returns (fine, f_ghz).
    """
    fine_top = (1 << FINE_BITS) - 1
    f_mid = ring(coarse, FINE_MID)
    other = FINE_MID + (reach if f_mid > target_ghz else -reach)
    slope = (1 / ring(coarse, other) - 1 / f_mid) / (other - FINE_MID)
    if not slope > 0:
        raise RuntimeError(f"the period does not grow with the fine code at coarse {coarse}")
    fine = min(max(round(FINE_MID + (1 / target_ghz - 1 / f_mid) / slope), 0), fine_top)
    return fine, ring(coarse, fine)


def walk_to_target(frequency, target_ghz, code, top, most=16):
    """Largest code in [0, top] whose frequency is at least the target, walked one code at a time from a close
    guess (frequency falls with the code). Returns -1 when even code 0 is below the target. Gives the same code
    as bisection on a monotonic bank, in a few runs when the guess is within a few LSB."""
    steps = 0
    if frequency(code) >= target_ghz:
        while code < top and frequency(code + 1) >= target_ghz:
            code, steps = code + 1, steps + 1
            if steps > most:
                raise RuntimeError(f"no code near the guess reaches {target_ghz} GHz within {most} steps")
        return code
    while code > 0:
        code, steps = code - 1, steps + 1
        if steps > most:
            raise RuntimeError(f"no code near the guess reaches {target_ghz} GHz within {most} steps")
        if frequency(code) >= target_ghz:
            return code
    return -1


def find_codes(target_ghz, header, netlist, folder, ring=None):
    """Find the bank codes that bring the free-running ring nearest to target_ghz.

    target_ghz: wanted frequency in GHz. header, netlist: the signoff header and cell netlist files
    ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) that the ring deck includes. folder: where the decks, logs and
    waveforms go. ring: a Ring to share runs with the caller (optional).

    The coarse code is bisected with the fine code at mid-scale, as the sequencer does. The fine code is read
    off the period line at that coarse code and then walked to the last code at or above the target, which is
    the code that bisection finds, and the nearer of it and the next is taken. The supply is read from
    SIGNOFF_VDD. Returns (coarse, fine, f_ghz), where f_ghz is the measured frequency at those codes.
    """
    ring = ring or Ring(header, netlist, folder)
    fine_top = (1 << FINE_BITS) - 1
    coarse = find_coarse(target_ghz, ring)
    guess, _ = fine_on_line(target_ghz, ring, coarse)
    fine = walk_to_target(lambda f: ring(coarse, f), target_ghz, guess, fine_top)
    fine = nearest(lambda f: ring(coarse, f), target_ghz, max(fine, 0), fine_top)
    return coarse, fine, ring(coarse, fine)
