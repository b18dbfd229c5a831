import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
T_REF = 4e-9
F_REF = 250e6
F_CARRIER = 4e9
N = 16
VDD = 0.7


# SIGNALS WITH A KNOWN ANSWER

def uneven_grid(stop, seed=1):
    steps = np.random.default_rng(seed).uniform(0.5 * PS, 1.5 * PS, int(stop / PS) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def square(time, period, rise_at, edge=15 * PS):
    phase = np.mod(time - rise_at + edge / 2, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = 1 - np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * np.where(phase < period / 2, rising, falling)


def ring_edges(cycles, phases, drifts=None):
    ref = np.arange(cycles + 1) * T_REF + 1e-9
    drifts = np.zeros(cycles + 1) if drifts is None else drifts
    edges = [ref[k] + phases[k] + j * (T_REF / N + drifts[k]) for k in range(cycles + 1) for j in range(N)]
    return ref, np.array(edges)


# CROSSINGS AND PHASE

def test_crossings_tell_rise_from_fall():
    time = uneven_grid(20e-9)
    ref = square(time, T_REF, 1e-9)

    rises = measure.crossings(time, ref, VDD / 2, "rise")
    falls = measure.crossings(time, ref, VDD / 2, "fall")

    assert rises == pytest.approx(1e-9 + T_REF * np.arange(5), abs=0.01 * PS)
    assert falls == pytest.approx(3e-9 + T_REF * np.arange(5), abs=0.01 * PS)
    with pytest.raises(ValueError):
        measure.crossings(time, ref, VDD / 2, "both")


def test_phase_errors_of_square_waves():
    time = uneven_grid(30e-9)
    ref_edges = measure.crossings(time, square(time, T_REF, 1e-9), VDD / 2, "rise")
    ring = square(time, T_REF / N, 1e-9 + 37.3 * PS)

    counts, errors = measure.phase_errors(ref_edges, measure.crossings(time, ring, VDD / 2, "rise"), N)
    assert np.all(counts == N)
    assert errors == pytest.approx(np.full(counts.size, 37.3 * PS), abs=0.1 * PS)

    _, errors = measure.phase_errors(ref_edges, measure.crossings(time, ring, VDD / 2, "fall"), N)
    assert errors == pytest.approx(np.full(counts.size, -87.7 * PS), abs=0.1 * PS)


def test_phase_error_of_a_leading_ring_is_negative():
    ref, ring = ring_edges(8, np.full(9, -20 * PS))
    counts, errors = measure.phase_errors(ref, ring, N)

    assert np.all(counts == N)
    assert errors == pytest.approx(np.full(8, -20 * PS), abs=0.01 * PS)


# LOCK TIME

@pytest.mark.parametrize("sign", [1, -1])
def test_lock_time_of_exponential_settling(sign):
    # 60 ps halving every cycle first falls within 5 ps at cycle 4 (3.75 ps)
    phases = 40 * PS + sign * 60 * PS * 0.5 ** np.arange(49)
    ref, ring = ring_edges(48, phases)

    assert measure.lock_time(ref, ring, N) == pytest.approx(ref[4])


def test_missing_edge_delays_or_prevents_lock():
    phases = 40 * PS + 60 * PS * 0.5 ** np.arange(49)
    ref, ring = ring_edges(48, phases)

    early = np.delete(ring, 10 * N + 5)
    assert measure.lock_time(ref, early, N) == pytest.approx(ref[11])

    late = np.delete(ring, 40 * N + 5)
    with pytest.raises(ValueError, match="settle"):
        measure.lock_time(ref, late, N)


def test_lock_time_needs_a_long_run():
    ref, ring = ring_edges(30, np.full(31, 40 * PS))
    with pytest.raises(ValueError):
        measure.lock_time(ref, ring, N)


# DRIFT AND RESIDUAL

@pytest.mark.parametrize("drift", [0.25 * PS, -0.25 * PS])
def test_drift_sign_and_size(drift):
    ref, ring = ring_edges(40, np.full(41, 20 * PS), np.full(41, drift))
    assert measure.drift_per_period(ref, ring, N) == pytest.approx(np.full(40, N * drift), abs=1e-3 * PS)


@pytest.mark.parametrize("first, second", [(0.4, -0.3), (-0.3, 0.4), (-0.4, 0.3), (0.3, -0.4)])
def test_residual_picks_the_worst_final_cycle(first, second):
    drifts = np.full(41, 0.1 * PS)
    drifts[0] = 2 * PS
    drifts[20], drifts[30] = first * PS, second * PS
    ref, ring = ring_edges(40, np.full(41, 20 * PS), drifts)

    assert measure.residual(ref, ring, N) == pytest.approx(N * 0.4 * PS, abs=1e-3 * PS)


# REFERENCE SPUR

def modulated(time, am_index, pm_index):
    envelope = 1 + am_index * np.cos(2 * np.pi * F_REF * time)
    phase = 2 * np.pi * F_CARRIER * time + pm_index * np.sin(2 * np.pi * F_REF * time)
    return VDD / 2 + VDD / 2 * envelope * np.cos(phase)


def test_spur_of_phase_modulation():
    time = uneven_grid(22e-9)
    spur = measure.spur_dbc(time, modulated(time, 0, 0.02), F_REF, F_CARRIER, 1e-9, 21e-9)
    assert spur == pytest.approx(20 * np.log10(0.01), abs=0.5)


@pytest.mark.parametrize("pm_index", [0.01, -0.01])
def test_spur_takes_the_larger_sideband(pm_index):
    # AM and PM sidebands add on one side and subtract on the other
    time = uneven_grid(22e-9)
    spur = measure.spur_dbc(time, modulated(time, 0.02, pm_index), F_REF, F_CARRIER, 1e-9, 21e-9)
    assert spur == pytest.approx(20 * np.log10(0.015), abs=0.2)


def test_spur_window_between_measured_edges():
    # four reference periods less 2 fs, as between two interpolated reference crossings
    time = uneven_grid(22e-9)
    stop = 1e-9 + 4 / F_REF - 2e-15
    spur = measure.spur_dbc(time, modulated(time, 0, 0.02), F_REF, F_CARRIER, 1e-9, stop)
    assert spur == pytest.approx(20 * np.log10(0.01), abs=1.0)


def test_spur_rejects_a_short_window():
    time = uneven_grid(4e-9)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, modulated(time, 0, 0.02), F_REF, F_CARRIER, 0.5e-9, 3.5e-9)


# SUPPLY POWER

def test_power_of_a_constant_current():
    time = uneven_grid(5e-9)
    assert measure.power_mw(time, np.full(time.size, -1e-3), VDD, 1e-9, 4e-9) == pytest.approx(0.7, rel=1e-12)


def test_power_on_an_uneven_grid():
    # 3 mA for 1 ns on a dense grid, a 1 ps fall, then 3 ns of zero in three samples
    dense = np.linspace(0, 1e-9, 1001)
    time = np.concatenate((dense, [1.001e-9, 2e-9, 3e-9, 4e-9]))
    current = np.concatenate((np.full(1001, -3e-3), np.zeros(4)))

    expected = VDD * 3e-3 * (1e-9 + 0.5e-12) / 4e-9 * 1e3
    assert measure.power_mw(time, current, VDD, 0, 4e-9) == pytest.approx(expected, rel=1e-9)


def test_power_interpolates_the_window_ends():
    time = uneven_grid(5e-9)
    current = -2e-3 * time / 5e-9
    expected = VDD * 2e-3 * (1.2345e-9 + 3.4567e-9) / 2 / 5e-9 * 1e3
    assert measure.power_mw(time, current, VDD, 1.2345e-9, 3.4567e-9) == pytest.approx(expected, rel=1e-9)


def test_power_rejects_a_window_outside_the_data():
    time = uneven_grid(5e-9)
    with pytest.raises(ValueError):
        measure.power_mw(time, np.full(time.size, -1e-3), VDD, 1e-9, 6e-9)
    with pytest.raises(ValueError):
        measure.power_mw(time, np.full(time.size, -1e-3), VDD, 3e-9, 2e-9)


# WRDATA FILES

def test_read_table_sample():
    table = measure.read_table(CASES / "wrdata_sample.txt")

    assert list(table) == ["time", "v(ref)", "v(xcore.n1)", "i(vvdd)"]
    assert table["time"] == pytest.approx([0, 1e-12, 2e-12, 2.5e-12, 3.5e-12])
    assert table["i(vvdd)"][-1] == pytest.approx(-1.9e-3)


def test_read_table_keeps_the_later_row_of_an_event(tmp_path):
    path = tmp_path / "event.txt"
    path.write_text(" time v(a)\n 0.0 1.0\n 1e-12 2.0\n 1e-12 5.0\n 2e-12 6.0\n")
    table = measure.read_table(path)

    assert table["time"] == pytest.approx([0, 1e-12, 2e-12])
    assert table["v(a)"] == pytest.approx([1.0, 5.0, 6.0])


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "no_such_file.txt"])
def test_read_table_rejects_bad_files(name):
    with pytest.raises(ValueError):
        measure.read_table(CASES / name)


@pytest.mark.parametrize("text", [
    "",
    " 0.0 1.0\n 1e-12 2.0\n 2e-12 3.0\n",
    " time v(a)\n",
    " time v(a)\n 0.0 1.0\n 1e-12 abc\n",
    " time v(a)\n 0.0 1.0\n 1e-12 nan\n",
    " time v(a)\n 0.0 1.0\n 0.0 2.0\n",
    " time v(a)\n 0.0 1.0\n 2e-12 2.0\n 1e-12 3.0\n",
    " time v(a) time v(b)\n 0.0 1.0 0.0 2.0\n 1e-12 1.0 1e-12 2.0\n",
])
def test_read_table_rejects_bad_text(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_table(path)
