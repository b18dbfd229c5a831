import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parents[1] / "benches"))

import supply  # noqa: E402

PS = 1e-12
T_REF = 4e-9
N = 16
SPACING = T_REF / N
VDD = 0.7
FIRST_REF = 1e-9
RIPPLE_START = FIRST_REF + 10 * T_REF + 0.1e-9
RIPPLE_STOP = RIPPLE_START + 60e-9


def reference(cycles):
    return FIRST_REF + T_REF * np.arange(cycles + 1)


def edges_with(error, cycles=30, offset=20 * PS):
    """Output edges on the grid of REF plus offset, each moved by error(t) seconds."""
    grid = FIRST_REF + offset + SPACING * np.arange(cycles * N)
    return grid + np.array([error(t) for t in grid])


def ripple(amplitude, start=RIPPLE_START):
    return lambda t: amplitude * np.sin(2 * np.pi * 20e6 * (t - start)) if t >= start else 0.0


# GRID ERRORS

def test_constant_offset_and_sign():
    ref = reference(10)
    late = supply.grid_errors(ref, edges_with(lambda t: 0.0, cycles=10, offset=30 * PS))
    early = supply.grid_errors(ref, edges_with(lambda t: 0.0, cycles=10, offset=-30 * PS))
    assert late == pytest.approx(30 * PS, abs=0.001 * PS)
    assert early == pytest.approx(-30 * PS, abs=0.001 * PS)


def test_grid_follows_reference_period():
    # a reference 1% slow spreads the grid by 1%, so edges on that grid show no error
    ref = FIRST_REF + 1.01 * T_REF * np.arange(11)
    out = FIRST_REF + 1.01 * SPACING * np.arange(10 * N)
    assert supply.grid_errors(ref, out) == pytest.approx(0.0, abs=0.001 * PS)


def test_missing_edge_is_a_jump_of_a_grid_period():
    out = edges_with(lambda t: 0.0, cycles=6)
    errors = supply.grid_errors(reference(6), np.delete(out, 40))
    assert errors[39] == pytest.approx(20 * PS, abs=0.001 * PS)
    assert errors[40] == pytest.approx(20 * PS + SPACING, abs=0.001 * PS)
    assert supply.error_jumps(errors, SPACING) == 1


def test_error_jumps_ignore_smooth_swings():
    errors = 30 * PS * np.sin(np.linspace(0, 6 * np.pi, 400))
    assert supply.error_jumps(errors, SPACING) == 0
    assert supply.error_jumps(np.append(errors, errors[-1] - SPACING), SPACING) == 1


def test_cycle_counts():
    out = edges_with(lambda t: 0.0, cycles=6)
    assert list(supply.cycle_counts(reference(6), out, 20 * PS)) == [N] * 6
    counts = supply.cycle_counts(reference(6), np.delete(out, 40), 20 * PS)
    assert list(counts) == [N, N, N - 1, N, N, N]


# FIGURES

def test_peak_to_peak_of_a_sine():
    figures = supply.supply_figures(reference(30), edges_with(ripple(12 * PS)), RIPPLE_START, RIPPLE_STOP)
    assert figures["jitter_pp"] == pytest.approx(24.0, abs=0.1)
    assert figures["settled"] == pytest.approx(20.0, abs=0.01)
    assert figures["settle_drift"] == pytest.approx(0.0, abs=0.01)
    assert figures["slips"] == 0
    assert figures["cycles"] >= 15


def test_early_and_late_excursions_in_both_orders():
    def lopsided(first_sign):
        def error(t):
            if t < RIPPLE_START:
                return 0.0
            swing = np.sin(2 * np.pi * 20e6 * (t - RIPPLE_START))
            return first_sign * (15 * PS if swing > 0 else 5 * PS) * swing
        return error

    late_first = supply.supply_figures(reference(30), edges_with(lopsided(1)), RIPPLE_START, RIPPLE_STOP)
    early_first = supply.supply_figures(reference(30), edges_with(lopsided(-1)), RIPPLE_START, RIPPLE_STOP)
    assert late_first["late"] == pytest.approx(15.0, abs=0.1)
    assert late_first["early"] == pytest.approx(-5.0, abs=0.1)
    assert early_first["late"] == pytest.approx(5.0, abs=0.1)
    assert early_first["early"] == pytest.approx(-15.0, abs=0.1)
    assert late_first["jitter_pp"] == pytest.approx(20.0, abs=0.1)
    assert early_first["jitter_pp"] == pytest.approx(20.0, abs=0.1)


@pytest.mark.parametrize("direction", [1, -1])
def test_moving_phase_before_the_ripple(direction):
    # 0.5 ps a cycle over the four check cycles spreads their means by 1.5 ps, whichever way it moves
    walk = lambda t: direction * 0.5 * PS * np.floor((t - FIRST_REF) / T_REF)  # noqa: E731
    figures = supply.supply_figures(reference(30), edges_with(walk), RIPPLE_START, RIPPLE_STOP)
    assert figures["settle_drift"] == pytest.approx(1.5, abs=0.01)
    assert figures["settle_drift"] > supply.SETTLE_LIMIT_PS


def test_slip_in_the_ripple_is_counted():
    out = edges_with(ripple(10 * PS))
    slipped = np.delete(out, np.searchsorted(out, RIPPLE_START + 20e-9))
    assert supply.supply_figures(reference(30), slipped, RIPPLE_START, RIPPLE_STOP)["slips"] == 2


def test_too_short_a_settle_fails():
    with pytest.raises(ValueError):
        supply.supply_figures(reference(30), edges_with(ripple(10 * PS)), FIRST_REF + 2 * T_REF, RIPPLE_STOP)


# RUN FILES

def square(time, period, rise_at, fall_at):
    phase = np.mod(time - rise_at, period)
    return VDD * np.clip(np.minimum(phase / 10e-12, (fall_at - rise_at - phase) / 10e-12 + 1), 0, 1)


def write_table(path, stop=12e-9, names=supply.WAVE):
    time = np.arange(0, stop, 1e-12)
    columns = {"time": time,
               "v(ref)": square(time, T_REF, FIRST_REF, FIRST_REF + T_REF / 2),
               "v(n2)": VDD - square(time, SPACING, 0.0, SPACING / 2),
               "v(n3)": square(time, SPACING, 0.0, SPACING / 2),
               "v(clkout)": square(time, SPACING, 30e-12, 150e-12),
               "v(vdd)": np.full(time.size, VDD)}
    header = ["time", *names]
    rows = np.column_stack([columns[name] for name in header])
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    return path


def test_run_reads_rising_edges(tmp_path):
    edges = supply.read_run(write_table(tmp_path / "supply.txt"), VDD)
    errors = supply.grid_errors(edges["ref"], edges["clkout"][edges["clkout"] > edges["ref"][0]])
    # CLKOUT rises 30 ps after each grid point and falls 120 ps later
    assert errors == pytest.approx(30 * PS, abs=0.1 * PS)
    assert edges["ref"][0] == pytest.approx(FIRST_REF + 5 * PS, abs=0.1 * PS)
    assert edges["supply"] == pytest.approx(VDD)


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError):
        supply.read_run(tmp_path / "absent.txt", VDD)


def test_garbled_run_fails(tmp_path):
    path = write_table(tmp_path / "supply.txt", stop=1e-9)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        supply.read_run(path, VDD)


def test_run_without_a_column_fails(tmp_path):
    path = write_table(tmp_path / "supply.txt", stop=1e-9, names=supply.WAVE[:-1])
    with pytest.raises(ValueError):
        supply.read_run(path, VDD)


def test_header_conditions(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp -40\n.param vdd=0.665\n.param cscale=1.1\n")
    assert supply.header_conditions(header) == (0.665, -40.0)
    header.write_text("* ss\n.param vdd=0.665\n")
    with pytest.raises(ValueError):
        supply.header_conditions(header)
