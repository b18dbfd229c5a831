import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))
import mismatch_doc  # noqa: E402
import ring_mismatch  # noqa: E402
from ring_mismatch import (SIGMA_V, carry_steps, cycle_frequency_ghz, draw_v, extremes, misaligned,  # noqa: E402
                           seed_count, seed_netlist, tokens, with_klu)

CELLS = """\
.subckt inv IN OUT VDD VSS
N1 OUT IN VSS VSS nmos_lvt l=20n nfin=2 $x=0.071 $y=0.027
N2 OUT IN VDD VDD pmos_lvt l=20n
+ nfin=3
C1 OUT VSS {1f*cscale}
.ends inv

.subckt pair IN OUT VDD VSS
X1 IN MID VDD VSS inv
X2 MID OUT VDD VSS inv
.ends pair

.subckt load A VSS
C1 A VSS 1f
.ends load
"""

RING = """\
.subckt ring A B VDD VSS
.param cunit=1f
Xp A B VDD VSS pair
N1 B A VSS VSS nmos_slvt l=20n nfin={2*2}
.ends
"""

TEMPLATE = """\
bench title
.include $netlist
Vdd vdd 0 {vdd+$dvdd}
Xa in a vdd 0 pair
Xb a b vdd 0 ring ; the comment goes
Xc b 0 load
.options method=trap
.control
run
.endc
.end
"""

PATHS = {"xa.x1.n1", "xa.x1.n2", "xa.x2.n1", "xa.x2.n2", "xb.xp.x1.n1", "xb.xp.x1.n2", "xb.xp.x2.n1",
         "xb.xp.x2.n2", "xb.n1"}


def copies(netlist):
    """Device lines of the mismatch copies, by subcircuit."""
    found, current = {}, None
    for line in netlist.split("* MISMATCH COPIES", 1)[1].splitlines():
        if line.startswith(".subckt"):
            current = line.split()[1]
            found[current] = []
        elif line.startswith("N"):
            found[current].append(line)
    return found


# DELVTRAND REWRITING

def test_every_device_gets_its_own_draw():
    netlist, template, draws = seed_netlist(CELLS, RING, TEMPLATE, seed=3)
    assert set(draws) == PATHS
    for path, value in draws.items():
        assert value == draw_v(3, path)
    lines = copies(netlist)
    assert sum(len(found) for found in lines.values()) == len(PATHS)
    assert all(line.count("delvtrand=") == 1 for found in lines.values() for line in found)
    inner = lines["inv__xb_xp_x2"]
    assert inner[0].endswith(f"delvtrand={draws['xb.xp.x2.n1']:.9g}")
    assert inner[1].endswith(f"nfin=3 delvtrand={draws['xb.xp.x2.n2']:.9g}")
    assert "$x" not in inner[0]


def test_instances_point_at_their_copies():
    netlist, template, _ = seed_netlist(CELLS, RING, TEMPLATE, seed=3)
    assert "Xa in a vdd 0 pair__xa" in template
    assert "Xb a b vdd 0 ring__xb" in template
    assert "Xc b 0 load\n" in template
    assert "Xp A B VDD VSS pair__xb_xp" in netlist
    assert "X2 MID OUT VDD VSS inv__xb_xp_x2" in netlist
    assert "load__" not in netlist
    assert "$netlist" in template and "$dvdd" in template
    assert netlist.startswith(CELLS.rstrip())


def test_draws_have_the_stated_sigma():
    paths = [f"xring.xf{k}n1u{j}.n{m}" for k in range(10) for j in range(100) for m in (1, 2)]
    values = np.array([draw_v(0, path) for path in paths])
    assert SIGMA_V == 0.010
    assert values.std() == pytest.approx(0.010, rel=0.05)
    assert abs(values.mean()) < 0.001
    assert draw_v(5, "xring.x1.n1", sigma=0.02) == pytest.approx(2 * draw_v(5, "xring.x1.n1"))


def test_seeds_differ_and_a_seed_repeats():
    first = seed_netlist(CELLS, RING, TEMPLATE, seed=0)
    again = seed_netlist(CELLS, RING, TEMPLATE, seed=0)
    other = seed_netlist(CELLS, RING, TEMPLATE, seed=1)
    assert first == again
    assert all(first[2][path] != other[2][path] for path in PATHS)
    assert first[0] != other[0]


def test_draw_follows_the_path_not_the_order():
    netlist, _, draws = seed_netlist(CELLS + ".subckt spare A\nN9 A A 0 0 nmos_lvt\n.ends\n", RING, TEMPLATE, seed=2)
    assert draws == seed_netlist(CELLS, RING, TEMPLATE, seed=2)[2]


@pytest.mark.parametrize("cells, message", [
    (".subckt inv IN OUT VDD VSS\nC1 OUT VSS 1f\n.ends\n.subckt pair IN OUT VDD VSS\n.ends\n"
     ".subckt load A VSS\n.ends\n", "no devices"),
    (CELLS.replace("N1 OUT IN VSS VSS nmos_lvt", "N1 OUT IN VSS nmos_lvt"), "four terminals"),
    (CELLS.replace("N1 OUT IN VSS VSS nmos_lvt", "M1 OUT IN VSS VSS nmos_lvt"), "not a BSIM-CMG"),
    (CELLS.replace("nfin=2 $x", "nfin=2 delvtrand=0.01 $x"), "already sets"),
    (CELLS.replace("X2 MID OUT VDD VSS inv", "X2 MID OUT VDD VSS nokit_inv"), "not defined"),
    (CELLS.replace(".ends pair", ""), "nested"),
    (CELLS + ".subckt load A VSS\nC1 A VSS 2f\n.ends\n", "different bodies"),
    (CELLS + ".subckt load A VSS k=1\nC1 A VSS 1f\n.ends\n", "different bodies"),
    (CELLS.replace("nfin=2 $x", "nfin={2 $x"), "unbalanced"),
])
def test_bad_netlists_fail(cells, message):
    ring = RING if message != "no devices" else ".subckt ring A B VDD VSS\n.ends\n"
    with pytest.raises(ValueError, match=message):
        seed_netlist(cells, ring, TEMPLATE, seed=0)


def test_same_definition_twice_is_read_once():
    _, _, draws = seed_netlist(CELLS + "* again\n" + CELLS.split(".subckt pair")[0], RING, TEMPLATE, seed=0)
    assert set(draws) == PATHS


def test_tokens_join_keys_and_drop_comments():
    assert tokens("N1 a b c d nmos_lvt nfin = {2 * k} l= 20n ; note") == ["N1", "a", "b", "c", "d", "nmos_lvt",
                                                                          "nfin={2 * k}", "l=20n"]


def test_klu_is_added_once():
    assert with_klu(TEMPLATE).count(".options klu\n") == 1
    with pytest.raises(ValueError):
        with_klu(TEMPLATE.replace(".options method=trap\n", ""))


# THRESHOLD IN NGSPICE

DEVICE_CELLS = """\
.subckt dut D G S
N1 D G S S nmos_lvt l=20n nfin=2
.ends
"""

DEVICE_TEMPLATE = """\
threshold of one device in each of two instances
.include $models
.include $netlist
Vg g 0 0
Vd1 d1 0 0.05
Vd2 d2 0 0.05
X1 d1 g 0 dut
X2 d2 g 0 dut
.control
dc vg 0 0.6 0.002
wrdata $wave i(vd1) i(vd2)
.endc
.end
"""


def gate_at_current(gate, current, level):
    return float(np.interp(np.log(level), np.log(current), gate))


def threshold_shifts(tmp_path, sigma):
    netlist, template, draws = seed_netlist(DEVICE_CELLS, "", DEVICE_TEMPLATE, seed=0, sigma=sigma)
    folder = tmp_path / f"sigma{sigma}"
    folder.mkdir()
    (folder / "cells.sp").write_text(netlist)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    deck = template.replace("$models", f"{pdk}/asap7/models/ngspice/7nm_TT.pm").replace(
        "$netlist", str(folder / "cells.sp")).replace("$wave", "wave.txt")
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?im)^\s*(error|fatal)\b", done.stdout + done.stderr)
    columns = np.loadtxt(folder / "wave.txt")
    gate = columns[:, 0]
    currents = [-columns[:, 1], -columns[:, 3]]
    return [gate_at_current(gate, current, 1e-6) for current in currents], draws


def test_delvtrand_moves_each_threshold_by_its_draw(tmp_path):
    nominal, _ = threshold_shifts(tmp_path, 0.0)
    shifted, draws = threshold_shifts(tmp_path, 0.03)
    assert nominal[0] == pytest.approx(nominal[1], abs=1e-6)
    assert draws["x1.n1"] < -0.02 and draws["x2.n1"] > 0.01
    for index, path in enumerate(("x1.n1", "x2.n1")):
        # BSIM-CMG subtracts delvtrand from an n-device's threshold
        assert shifted[index] - nominal[index] == pytest.approx(-draws[path], abs=0.02 * abs(draws[path]))


# FREQUENCY OVER COUNTED CYCLES

def test_cycle_frequency_counts_periods_from_a_crossing():
    crossings = [0.1e-9 + k * 250e-12 for k in range(9)]
    crossings[1] += 40e-12  # early cycles left out
    assert cycle_frequency_ghz(crossings, first=2, cycles=6) == pytest.approx(4.0, rel=1e-9)
    assert cycle_frequency_ghz(crossings[::2], first=0, cycles=4) == pytest.approx(2.0, rel=1e-9)


def test_cycle_frequency_without_enough_crossings_fails():
    with pytest.raises(ValueError, match="need 9"):
        cycle_frequency_ghz([k * 250e-12 for k in range(8)], first=2, cycles=6)


def test_codes_a_cycle_apart_are_caught():
    frequencies = line(4.2, 0.0004)
    starts = {code: 0.55e-9 for code in frequencies}
    assert misaligned(starts, frequencies) == []
    starts[511] += 0.02e-12
    starts[128] += 1 / 4.15e9
    starts[31] -= 0.3 / 4.2e9
    assert misaligned(starts, frequencies) == [32, 128]


# STEP PICKING

def line(start_ghz, lsb_ghz, bumps=None):
    """Frequencies at the carry codes of a ring falling by lsb_ghz a code, with extra steps at some carries."""
    bumps = bumps or {}
    frequencies = {}
    for carry in ring_mismatch.CARRIES:
        frequencies[carry - 1] = start_ghz - (carry - 1) * lsb_ghz
        frequencies[carry] = frequencies[carry - 1] - lsb_ghz - bumps.get(carry, 0.0)
    return frequencies


def test_steps_are_the_fall_across_each_carry():
    steps = carry_steps(line(4.2, 0.0004, {128: 0.0003, 512: -0.0009}))
    assert steps[32] == pytest.approx(0.0004)
    assert steps[128] == pytest.approx(0.0007)
    assert steps[512] == pytest.approx(-0.0005)


def test_missing_frequency_fails():
    frequencies = line(4.2, 0.0004)
    del frequencies[255]
    with pytest.raises(ValueError, match="255"):
        carry_steps(frequencies)
    frequencies = line(4.2, 0.0004)
    del frequencies[64]
    with pytest.raises(ValueError, match="64"):
        carry_steps(frequencies)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_over_seeds_and_carries(order):
    steps = {0: carry_steps(line(4.2, 0.0004, {64: -0.0006})), 5: carry_steps(line(4.2, 0.0004, {256: 0.0009}))}
    steps = dict(list(steps.items())[::order])
    steps = {seed: dict(list(found.items())[::order]) for seed, found in steps.items()}
    (least, least_seed, least_carry), (largest, largest_seed, largest_carry) = extremes(steps)
    assert (least, least_seed, least_carry) == (pytest.approx(-0.0002), 0, 64)
    assert (largest, largest_seed, largest_carry) == (pytest.approx(0.0013), 5, 256)


def test_no_steps_fail():
    with pytest.raises(ValueError):
        extremes({})


def test_seed_count(monkeypatch):
    monkeypatch.delenv("MISMATCH_SEEDS", raising=False)
    assert seed_count() == 8
    monkeypatch.setenv("MISMATCH_SEEDS", "32")
    assert seed_count() == 32
    for bad in ("0", "-3", "eight", ""):
        monkeypatch.setenv("MISMATCH_SEEDS", bad)
        with pytest.raises(ValueError):
            seed_count()


# DOCUMENT

def record(steps_by_seed, failures=()):
    return {"seeds": sorted(steps_by_seed), "sigma_v": 0.01, "devices": 378, "coarse": 23,
            "steps_mhz": {str(seed): {str(carry): step for carry, step in steps.items()}
                          for seed, steps in steps_by_seed.items()},
            "nominal_steps_mhz": {str(carry): 0.4 for carry in ring_mismatch.CARRIES}, "failures": list(failures)}


def write_corner(folder, corner, content):
    path = folder / "spec" / "ring_mismatch" / corner / "mismatch.json"
    path.parent.mkdir(parents=True)
    path.write_text(content if isinstance(content, str) else json.dumps(content))


def flat(value):
    return {carry: value for carry in ring_mismatch.CARRIES}


def test_summary_counts_seeds_at_or_below_zero():
    steps = {0: flat(0.4), 1: {**flat(0.4), 64: 0.0}, 2: {**flat(0.45), 512: -0.1, 32: -0.05}, 3: {**flat(0.4), 256: 0.9}}
    found = mismatch_doc.summary(record(steps))
    assert found["least"] == (-0.1, 2, 512)
    assert found["largest"] == (0.9, 3, 256)
    assert found["at_or_below_zero"] == 2
    assert (found["seeds"], found["complete"]) == (4, 4)


def test_document_names_runs_and_failures(tmp_path):
    write_corner(tmp_path, "tt", record({0: flat(0.4), 1: {**flat(0.4), 128: 0.3}}))
    write_corner(tmp_path, "ss", record({0: flat(0.5)}, failures=["seed 1 code 63: ngspice failed"]))
    write_corner(tmp_path, "ff", "{not json")
    text, problems = mismatch_doc.document(tmp_path)
    assert "   * - tt\n     - 2\n     - 0\n     - 0.300\n     - 1, 127/128\n     - 0.400" in text
    assert "seed 1 code 63: ngspice failed" in text
    assert "- ff: no result" in text
    assert len(problems) == 2
    assert text.endswith("\n")


def test_document_of_a_missing_corner_fails(tmp_path):
    write_corner(tmp_path, "tt", record({0: flat(0.4)}))
    text, problems = mismatch_doc.document(tmp_path)
    assert [line.split(":")[0] for line in problems] == ["ss", "ff"]
    assert "- ss: not run or not finished" in text


def test_a_seed_short_of_a_carry_fails():
    steps = {0: flat(0.4)}
    del steps[0][256]
    with pytest.raises(ValueError, match="carries"):
        mismatch_doc.summary(record(steps))
