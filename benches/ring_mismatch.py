#!/usr/bin/env python3
import json
import os
import resource
import sys
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringcodes  # noqa: E402
from ringcodes import STEP_PS, TEMPLATE, Ring, crossing_times, find_coarse, fine_on_line, run_deck  # noqa: E402

TARGET_GHZ = 4.0
SIGMA_V = 0.010         # delvtrand sigma, every device alike
SEEDS = 8               # CI; make mismatch sets MISMATCH_SEEDS=32
CARRIES = (32, 64, 128, 256, 512)

# Each carry code is read over the 6 periods from its third rising crossing on, counted from the start, so both
# codes of a carry are read over the same cycles while the bank nodes still settle. A window in time let one code
# count a cycle that the other did not, which read seed 19 at tt as -1.21 MHz at 255/256 where runs that waited
# 1.5 ns or longer gave +0.46 MHz. On the nominal ring at tt (coarse 23) the five steps read this way lie within
# 0.011 MHz of those read over 8 periods after 2.8 ns, 3% of the 0.41 to 0.45 MHz steps.
FIRST_CROSSING = 2
CYCLES = 6
# Two codes 0.1 period apart at the first crossing counted have not run the same cycles.
ALIGNMENT = 0.1

# The coarse search reads absolute frequency 0.75 ns after the start, which is 7 MHz high at tt, so f_4g_ghz
# reads high too.
SETTLE_NS = 0.75

# Two ngspice runs at a time, while signoff counts the bench as one core.
PROCESSES = 2


# NETLIST LINES

def logical_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line)
    return lines


def tokens(line):
    """Words of an element line, with its inline comment dropped, braces kept whole and key = value joined."""
    words, word, depth = [], "", 0
    for index, char in enumerate(line):
        if depth == 0 and char in "$;" and (index == 0 or line[index - 1].isspace()):
            break
        depth += {"{": 1, "}": -1}.get(char, 0)
        if char.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if depth:
        raise ValueError(f"unbalanced braces: {line}")
    if word:
        words.append(word)
    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def split_instance(words):
    """Positional words and key=value words of an element line."""
    positional, keyed = [], []
    for word in words[1:]:
        if word.lower() == "params:":
            continue
        if "=" in word:
            keyed.append(word)
        elif keyed:
            raise ValueError(f"positional word {word} after parameters in {' '.join(words)}")
        else:
            positional.append(word)
    return positional, keyed


class Subckt:
    def __init__(self, name, header, body):
        self.name, self.header, self.body = name, header, body


def definition(subckt):
    return [entry.split() for entry in [subckt.header] + subckt.body if entry.split() and entry.lstrip()[0] != "*"]


def read_subckts(text, source, subckts):
    """Add the subcircuits of a netlist to subckts (keyed by lower-case name). A name defined twice must have
    the same body both times, because the copies would otherwise depend on which one ngspice keeps."""
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current:
                raise ValueError(f"{source}: nested .subckt {words[1]} in {current.name}")
            if len(words) < 2:
                raise ValueError(f"{source}: .subckt without a name")
            current = Subckt(words[1], line, [])
        elif keyword == ".ends":
            if not current:
                raise ValueError(f"{source}: .ends outside a subcircuit")
            known = subckts.get(current.name.lower())
            if known and definition(known) != definition(current):
                raise ValueError(f"{source}: subcircuit {current.name} defined twice with different bodies")
            subckts.setdefault(current.name.lower(), current)
            current = None
        elif current:
            current.body.append(line)
    if current:
        raise ValueError(f"{source}: subcircuit {current.name} has no .ends")
    return subckts


# DELVTRAND PER DEVICE

def draw_v(seed, path, sigma=SIGMA_V):
    """Threshold offset of one device, from a generator seeded by the seed and the device's hierarchical name,
    so that a device keeps its draw when other cells are added or moved."""
    generator = np.random.default_rng([seed, zlib.crc32(path.lower().encode())])
    return sigma * generator.standard_normal()


def with_delvtrand(line, value):
    words = tokens(line)
    positional, keyed = split_instance(words)
    if len(positional) != 5:
        raise ValueError(f"device line not read as four terminals and a model: {line}")
    if any(word.lower().startswith("delvtrand=") for word in keyed):
        raise ValueError(f"device line already sets delvtrand: {line}")
    return " ".join(words + [f"delvtrand={value:.9g}"])


class Mismatch:
    """Copies of every subcircuit that holds devices, one for each instance path, so that every device takes
    its own delvtrand. ngspice expands a subcircuit once for each instance with the same device lines, so a
    value written inside a shared definition would be shared by all its instances."""

    def __init__(self, subckts, seed, sigma=SIGMA_V):
        self.subckts, self.seed, self.sigma = subckts, seed, sigma
        self.draws = {}
        self.copies = []
        self.holds = {}

    def holds_devices(self, name, depth=0):
        key = name.lower()
        if key not in self.subckts:
            raise ValueError(f"subcircuit {name} is not defined")
        if depth > 50:
            raise ValueError(f"subcircuit {name} instantiates itself")
        if key not in self.holds:
            found = False
            for line in self.subckts[key].body:
                kind = line.lstrip()[:1].lower()
                if kind in ("n", "m"):
                    found = True
                elif kind == "x":
                    found |= self.holds_devices(split_instance(tokens(line))[0][-1], depth + 1)
            self.holds[key] = found
        return self.holds[key]

    def element(self, line, prefix):
        """One element line at hierarchical prefix, rewritten when it is a device or an instance of devices."""
        kind = line.lstrip()[:1].lower()
        if kind == "m":
            raise ValueError(f"device {line.split()[0]} is not a BSIM-CMG N device and would take no mismatch")
        if kind not in ("n", "x"):
            return line
        words = tokens(line)
        path = f"{prefix}{words[0]}".lower()
        if kind == "n":
            value = self.draw(path)
            return with_delvtrand(line, value)
        positional, keyed = split_instance(words)
        if not positional:
            raise ValueError(f"instance line without a subcircuit: {line}")
        name = positional[-1]
        if not self.holds_devices(name):
            return line
        copy = self.expand(name, path)
        return " ".join([words[0]] + positional[:-1] + [copy] + keyed)

    def draw(self, path):
        if path in self.draws:
            raise ValueError(f"device {path} appears twice")
        self.draws[path] = draw_v(self.seed, path, self.sigma)
        return self.draws[path]

    def expand(self, name, path):
        subckt = self.subckts[name.lower()]
        copy = f"{subckt.name}__{path.replace('.', '_')}"
        header = subckt.header.split()
        header[1] = copy
        body = [self.element(line, path + ".") for line in subckt.body]
        self.copies.append("\n".join([" ".join(header)] + body + [f".ends {copy}"]))
        return copy


def seed_netlist(netlist_text, ring_text, template_text, seed, sigma=SIGMA_V):
    """Netlist and ring deck template for one seed. Returns (netlist, template, draws by device path)."""
    subckts = read_subckts(netlist_text, "netlist", {})
    read_subckts(ring_text, "ring", subckts)
    mismatch = Mismatch(subckts, seed, sigma)
    lines, in_control = [], False
    for line in logical_lines(template_text):
        keyword = line.split()[0].lower() if line.split() else ""
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif keyword == ".subckt":
            raise ValueError("the ring template defines a subcircuit")
        elif not in_control and keyword[:1] in ("n", "m", "x"):
            if "$" in line.split(";")[0]:
                raise ValueError(f"template field on an element line: {line}")
            line = mismatch.element(line, "")
        lines.append(line)
    if not mismatch.draws:
        raise ValueError("no devices found for mismatch")
    netlist = "\n".join([netlist_text.rstrip(), "", "* MISMATCH COPIES", *mismatch.copies, ""])
    return netlist, "\n".join(lines) + "\n", mismatch.draws


def with_klu(template_text):
    if "\n.options method=trap\n" not in template_text:
        raise ValueError("ring template has no .options method=trap line")
    return template_text.replace("\n.options method=trap\n", "\n.options method=trap\n.options klu\n", 1)


# STEPS AT THE CARRIES

def carry_steps(frequencies, carries=CARRIES):
    """Fine steps f(c - 1) - f(c) in GHz at each carry code c, from frequencies keyed by fine code."""
    steps = {}
    for carry in carries:
        if carry not in frequencies or carry - 1 not in frequencies:
            raise ValueError(f"no frequency at fine code {carry - 1 if carry in frequencies else carry}")
        steps[carry] = frequencies[carry - 1] - frequencies[carry]
    return steps


def extremes(steps_by_seed):
    """(least step, its seed, its carry) and (largest step, its seed, its carry) over every seed and carry."""
    found = [(step, seed, carry) for seed, steps in steps_by_seed.items() for carry, step in steps.items()]
    if not found:
        raise ValueError("no steps")
    return min(found), max(found)


def cycle_frequency_ghz(crossings, first=FIRST_CROSSING, cycles=CYCLES):
    """Mean frequency over `cycles` periods from rising crossing number `first` (from 0) of a run."""
    if len(crossings) < first + cycles + 1:
        raise ValueError(f"{len(crossings)} rising crossings, need {first + cycles + 1}")
    return cycles / (crossings[first + cycles] - crossings[first]) / 1e9


def misaligned(starts, frequencies, carries=CARRIES, limit=ALIGNMENT):
    """Carries whose two codes reach their first counted crossing more than `limit` periods apart
    (starts in seconds, frequencies in GHz, both keyed by fine code)."""
    return [carry for carry in carries
            if abs(starts[carry] - starts[carry - 1]) * frequencies[carry] * 1e9 > limit]


# RUNS

def carry_run(coarse, code, header, netlist, folder, template):
    """Frequency in GHz at one code and the time of its first counted crossing in seconds."""
    stop_ns = (FIRST_CROSSING + CYCLES + 2) / TARGET_GHZ
    for attempt in range(2):
        times, values, _, vring = run_deck(coarse, code, header, netlist, folder, stop_ns, 0.0, STEP_PS, template,
                                           ring=ringcodes.RING)
        crossings = crossing_times(times, values, vring / 2)
        if len(crossings) > FIRST_CROSSING + CYCLES or attempt:
            return cycle_frequency_ghz(crossings), crossings[FIRST_CROSSING]
        stop_ns *= 1.5


def seed_count():
    value = os.environ.get("MISMATCH_SEEDS", str(SEEDS))
    if not value.isdigit() or int(value) < 1:
        raise ValueError(f"MISMATCH_SEEDS must be a positive whole number, not {value!r}")
    return int(value)


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    seeds = list(range(seed_count()))
    ringcodes.SETTLE_NS = SETTLE_NS  # read by simulate and run_deck at each call

    # DECKS
    template_text = TEMPLATE.read_text()
    (folder / "nominal").mkdir(parents=True, exist_ok=True)
    nominal_template = folder / "nominal" / "ring_template.sp"
    nominal_template.write_text(with_klu(template_text))
    decks = {}
    for seed in seeds:
        seed_folder = folder / f"seed{seed:02d}"
        seed_folder.mkdir(parents=True, exist_ok=True)
        text, template, draws = seed_netlist(Path(netlist).read_text(), ringcodes.RING.read_text(), template_text, seed)
        (seed_folder / "netlist.sp").write_text(text)
        (seed_folder / "ring_template.sp").write_text(with_klu(template))
        (seed_folder / "delvtrand.csv").write_text(
            "device,delvtrand_v\n" + "".join(f"{path},{value:.9g}\n" for path, value in sorted(draws.items())))
        decks[seed] = (seed_folder / "netlist.sp", seed_folder, seed_folder / "ring_template.sp")
    devices = len(draws)

    # NOMINAL CODES
    ring = Ring(header, netlist, folder / "nominal", template=nominal_template, cycles=CYCLES)
    coarse = find_coarse(TARGET_GHZ, ring)

    # CARRY RUNS
    codes = sorted({code for carry in CARRIES for code in (carry - 1, carry)})
    jobs = [(None, code) for code in codes] + [(seed, code) for seed in seeds for code in codes]

    def run(job):
        seed, code = job
        deck_netlist, deck_folder, template = decks[seed] if seed is not None else (
            netlist, folder / "nominal" / "carries", nominal_template)
        try:
            return carry_run(coarse, code, header, deck_netlist, deck_folder, template), None
        except (RuntimeError, ValueError) as error:
            return None, str(error)

    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        preset = pool.submit(fine_on_line, TARGET_GHZ, ring, coarse)
        results = dict(zip(jobs, pool.map(run, jobs)))
        fine, f_4g = preset.result()

    # STEPS
    failures = [f"seed {seed} code {code}: {error}" for (seed, code), (_, error) in results.items() if error]
    frequencies = {seed: {code: results[seed, code][0][0] for code in codes if results[seed, code][0]}
                   for seed in [None] + seeds}
    starts = {seed: {code: results[seed, code][0][1] for code in codes if results[seed, code][0]}
              for seed in [None] + seeds}
    steps, nominal = {}, {}
    for seed in [None] + seeds:
        if len(frequencies[seed]) < len(codes):
            continue
        skewed = misaligned(starts[seed], frequencies[seed])
        failures += [f"seed {seed} carry {carry}: the two codes did not run the same cycles" for carry in skewed]
        if seed is None:
            nominal = carry_steps(frequencies[seed])
        elif not skewed:
            steps[seed] = carry_steps(frequencies[seed])
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "seeds": seeds, "sigma_v": SIGMA_V, "devices": devices,
        "coarse": coarse, "fine": fine, "f_4g_ghz": f_4g, "first_crossing": FIRST_CROSSING, "cycles": CYCLES,
        "frequencies_ghz": {"nominal" if seed is None else str(seed): {str(code): f for code, f in found.items()}
                            for seed, found in frequencies.items()},
        "steps_mhz": {str(seed): {str(carry): step * 1e3 for carry, step in found.items()}
                      for seed, found in steps.items()},
        "nominal_steps_mhz": {str(carry): step * 1e3 for carry, step in nominal.items()},
        "failures": failures,
        "ngspice_cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime,
    }
    (folder / "mismatch.json").write_text(json.dumps(record, indent=1) + "\n")

    # FIGURES
    for line in failures:
        print(f"failed: {line}", file=sys.stderr)
    figures = {"coarse_4g": coarse, "fine_4g": fine, "f_4g_ghz": f_4g, "seeds": len(seeds), "devices": devices,
               "runs": len(ring.runs) + len(jobs), "failed_runs": len(failures)}
    if not failures:
        (least, least_seed, least_carry), (largest, largest_seed, largest_carry) = extremes(steps)
        figures.update({
            "fine_step_min_mhz": least * 1e3, "fine_step_min_seed": least_seed, "fine_step_min_carry": least_carry,
            "fine_step_max_mhz": largest * 1e3, "fine_step_max_seed": largest_seed,
            "fine_step_max_carry": largest_carry,
            "seeds_at_or_below_zero": sum(min(found.values()) <= 0 for found in steps.values()),
        })
        figures.update({f"nominal_step_{carry}_mhz": step * 1e3 for carry, step in nominal.items()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
