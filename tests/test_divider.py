import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))
from divider import injected_crossing, kit_cell, start_offset  # noqa: E402

PERIOD = 250e-12
REF = 4e-9
NULL = 41e-12
DELAY = 55e-12


def ring_crossings(cycles=4, phase=NULL):
    return phase + PERIOD * np.arange(16 * cycles)


# INJECTED CROSSING

def test_injected_crossing_picks_the_one_in_the_pulse():
    crossings = ring_crossings()
    assert injected_crossing(crossings, REF + 20e-12, REF + 63e-12) == pytest.approx(REF + NULL)


@pytest.mark.parametrize("window", [(REF + 60e-12, REF + 100e-12), (REF - 300e-12, REF + 300e-12)])
def test_injected_crossing_needs_exactly_one(window):
    with pytest.raises(ValueError):
        injected_crossing(ring_crossings(), *window)


# START OFFSET

def test_right_start_gives_zero_and_the_delay():
    crossings = ring_crossings()
    injected = crossings[32]
    rises = np.array([crossings[32] + DELAY, crossings[48] + DELAY])
    offset, delay = start_offset(crossings, injected, rises, after=crossings[16] + 10e-12)
    assert offset == 0
    assert delay == pytest.approx(DELAY)


@pytest.mark.parametrize("shift", [1, -1, 2, -16])
def test_off_starts_keep_their_sign(shift):
    crossings = ring_crossings()
    injected = crossings[32]
    rises = np.array([crossings[32 + shift] + DELAY])
    offset, _ = start_offset(crossings, injected, rises, after=crossings[16] - 10e-12)
    assert offset == shift


def test_rises_before_the_reload_are_not_counted():
    crossings = ring_crossings()
    rises = np.array([crossings[16] + DELAY, crossings[33] + DELAY])
    offset, _ = start_offset(crossings, crossings[32], rises, after=crossings[16] + DELAY + 1e-12)
    assert offset == 1


def test_delay_is_from_the_crossing_before_the_rise():
    crossings = ring_crossings()
    offset, delay = start_offset(crossings, crossings[32], [crossings[32] + 200e-12], after=0.0)
    assert (offset, delay) == (0, pytest.approx(200e-12))


@pytest.mark.parametrize("rises, injected, after", [
    ([], 32, 0.0),                                   # no DIVCLK edge
    ([1e-9, 1e-9], 32, 0.0),                         # times not increasing
    ([np.nan], 32, 0.0),                             # garbled
    ([20e-9], 32, 0.0),                              # rise after the last crossing
    ([NULL + 32 * PERIOD + DELAY], None, 0.0),       # injected time not a crossing
    ([NULL + 32 * PERIOD + DELAY], 32, 9e-9),        # no rise after the reload
])
def test_missing_or_garbled_input_fails(rises, injected, after):
    crossings = ring_crossings()
    injected = crossings[32] + 3e-12 if injected is None else crossings[injected]
    with pytest.raises(ValueError):
        start_offset(crossings, injected, rises, after)


def test_too_few_crossings_fail():
    with pytest.raises(ValueError):
        start_offset([1e-9, 2e-9], 1e-9, [1.05e-9], 0.0)


# KIT CELL

def test_kit_cell_renames_devices(tmp_path):
    library = tmp_path / "cells.sp"
    library.write_text(
        ".subckt PM_INVx1%A vss 1 2\nc1 1 vss 0.01f\n.ends PM_INVx1%A\n\n"
        ".subckt INVx1 VSS VDD A Y\n"
        "M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.1 $Y=0.0\n"
        "M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.1 $Y=0.2\n"
        ".ends INVx1\n"
        ".subckt OTHER A\n.ends OTHER\n")
    text = kit_cell("INVx1", library)
    assert "NM0 Y A VSS VSS nmos_rvt l=2e-08 nfin=3 asej={3*1.46e-15}" in text
    assert "PM_INVx1%A" in text and "OTHER" not in text and "W=" not in text


def test_kit_cell_missing_fails(tmp_path):
    library = tmp_path / "cells.sp"
    library.write_text(".subckt OTHER A\n.ends OTHER\n")
    with pytest.raises(SystemExit):
        kit_cell("INVx1", library)
