import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))
import merged_ring  # noqa: E402
import ringcodes  # noqa: E402

CELL = merged_ring.CELL.read_text()
RING = merged_ring.RING.read_text()

SMALL_RING = """\
.subckt ring N1 FINE5 FINE6 VBPF VDD VSS
XF0N1 N1 FINE5 VBPF VDD VSS bankcell cbank=0.07f nswitch=1 npullup=1
XF5N1U1 N1 FINE5 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF6N1U1 N1 FINE6 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF6N1U2 N1 FINE6 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
C1 N1 VSS 1f
.ends
"""


def test_product_ring_keeps_every_other_line_and_merges_each_bit_on_each_node():
    merged = merged_ring.merged_ring(RING)
    units = re.findall(r"(?m)^XF(\d)N(\d)U\d+ ", RING)
    instances = re.findall(r"(?m)^XF(\d)N(\d)M .* bankcell_merged .* mult=(\d+)$", merged)
    assert len(units) == 3 * 31
    assert sorted((int(b), int(n), int(m)) for b, n, m in instances) == \
        [(bit, node, 1 << (bit - 5)) for bit in range(5, 10) for node in range(1, 4)]
    assert sum(int(m) for _, _, m in instances) == len(units)
    kept = [line for line in RING.splitlines() if not re.match(r"XF\dN\dU\d+ ", line)]
    assert [line for line in merged.splitlines() if not re.match(r"XF\dN\dM ", line)] == kept


def test_merged_cell_multiplies_devices_and_capacitors():
    cell = merged_ring.merged_cell(CELL)
    assert re.search(r"(?m)^\.subckt bankcell_merged N EN VBP VDD VSS .* mult=1$", cell)
    devices = [line for line in cell.splitlines() if line.startswith(("N", "n"))]
    capacitors = [line for line in cell.splitlines() if line.startswith(("C", "c"))]
    assert len(devices) == 2 and all(" m={mult}" in line.split(";")[0] for line in devices)
    assert capacitors == ["C1 N X {(cbank*cscale)*mult}", "C2 X VSS {(cwire*cscale)*mult}"]


@pytest.mark.parametrize("ring, message", [
    (SMALL_RING.replace("XF6N1U2 N1 FINE6 VBPF VDD VSS bankcell cbank={cunit} nswitch=2",
                        "XF6N1U2 N1 FINE6 VBPF VDD VSS bankcell cbank={cunit} nswitch=3"), "differ"),
    (SMALL_RING.replace("XF6N1U2", "XF6N1U3"), "has copies"),
    (SMALL_RING.replace("XF6N1U2 N1 FINE6 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1\n", ""), "has copies"),
    (SMALL_RING.replace("XF6N1U2", "XF6N1U1"), "twice"),
    (SMALL_RING.replace("U1 N1 FINE5 VBPF VDD VSS bankcell", "U1 N1 FINE5 VBPF VDD VSS othercell"), "not a bankcell"),
    (re.sub(r"(?m)^XF\dN1U\d+ .*\n", "", SMALL_RING), "no unit copies"),
])
def test_garbled_ring_fails(ring, message):
    with pytest.raises(ValueError, match=message):
        merged_ring.merged_ring(ring)


@pytest.mark.parametrize("cell, message", [
    (CELL.replace("* WIRE LOAD", "R9 X VSS 1k\n* WIRE LOAD"), "cannot be merged"),
    (CELL.replace("nfin={nswitch}", "nfin={nswitch} m=2"), "already has a multiplier"),
    (CELL.replace("{cwire*cscale}", "0.15f"), "not one braced expression"),
    (CELL.replace(".subckt bankcell", ".subckt othercell"), "one .subckt bankcell"),
])
def test_garbled_cell_fails(cell, message):
    with pytest.raises(ValueError, match=message):
        merged_ring.merged_cell(cell)


def test_view_is_written_and_rewritten(tmp_path):
    path = merged_ring.write_view(tmp_path)
    assert path == tmp_path / "ring_merged.sp"
    path.write_text("stale")
    assert merged_ring.write_view(tmp_path, "ring.sp").read_text() == merged_ring.write_view(tmp_path).read_text()
    assert "bankcell_merged" in path.read_text()


def test_view_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_DIR"):
        merged_ring.write_view()


def test_four_copies_and_one_merged_instance_draw_the_same_current(tmp_path):
    """A node driven through 1 kohm by a 0.7 V step, loaded by four unit cells switched on, and again by
    one merged instance with mult=4: the node's waveform must agree, and must differ from one with mult=2,
    whose load is half."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = Path(pdk) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    assert models.exists(), f"no ASAP7 models at {models}"
    cell = CELL + "\n" + merged_ring.merged_cell(CELL)

    def run(name, loads):
        deck = tmp_path / f"{name}.sp"
        deck.write_text("\n".join([
            name, f".include {models}", ".param vdd=0.7 cscale=1.0 cwire=0.15f", cell,
            "Vdd vdd 0 0.7", "Ven en 0 0.7", "Vbp vbp 0 0.2",
            "Vin in 0 pulse(0 0.7 20p 10p 10p 100p 400p)", "R1 in n 1k", *loads,
            ".tran 0.2p 300p", ".control", "run", "set wr_singlescale",
            f"wrdata {name}.txt v(n)", ".endc", ".end", ""]))
        ringcodes.write_spiceinit(tmp_path)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode == 0 and not ringcodes.failed(done.stdout + done.stderr), done.stdout[-2000:]
        data = np.loadtxt(tmp_path / f"{name}.txt")
        return data[:, 0], data[:, 1]

    unit = "bankcell cbank=0.69499f nswitch=2 npullup=1"
    t_copies, copies = run("copies", [f"X{k} n en vbp vdd 0 {unit}" for k in range(4)])
    t_merged, merged = run("merged", [f"X0 n en vbp vdd 0 {unit.replace('bankcell', 'bankcell_merged')} mult=4"])
    t_half, half = run("half", [f"X0 n en vbp vdd 0 {unit.replace('bankcell', 'bankcell_merged')} mult=2"])
    grid = np.linspace(30e-12, 290e-12, 200)
    copies, merged, half = (np.interp(grid, t, v) for t, v in
                            ((t_copies, copies), (t_merged, merged), (t_half, half)))
    assert np.max(np.abs(copies - merged)) < 1e-6
    assert np.max(np.abs(copies - half)) > 1e-2
