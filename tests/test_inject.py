import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parents[1] / "benches"))

import inject  # noqa: E402

PS = 1e-12
PERIOD = 250 * PS


def skewed_curve(phase, null, beta=0.5, early_peak=8 * PS, late_peak=16 * PS):
    """Correction of a ring off the null by phase, linear near the null and fading past each peak."""
    error = phase - null
    linear = -beta * error
    early = np.minimum(linear, early_peak * np.exp(1 - (-error) / (early_peak / beta)))
    late = np.maximum(linear, -late_peak * np.exp(1 - error / (late_peak / beta)))
    return np.where(error < 0, np.maximum(early, 0), np.minimum(late, 0))


# PHASE GRID

def test_grid_is_fine_near_the_null():
    grid = inject.phase_grid(12 * PS, PERIOD)
    near = np.sort(grid[np.abs(grid - 12 * PS) <= 45 * PS])
    assert np.max(np.diff(near)) <= 5 * PS + 1e-18
    assert np.min(np.abs(grid - 12 * PS)) < 1e-18
    assert grid.min() == pytest.approx(-63 * PS) and grid.max() == pytest.approx(87 * PS)


def test_grid_is_wider_further_out():
    grid = np.sort(inject.phase_grid(0.0, PERIOD))
    outer = grid[np.abs(grid) > 46 * PS]
    assert len(outer) == 6
    assert np.diff(outer[outer > 0]) == pytest.approx([10 * PS, 10 * PS])


def test_grid_wider_than_half_a_period_fails():
    with pytest.raises(ValueError):
        inject.phase_grid(0.0, 140 * PS)


@pytest.mark.parametrize("crossing", [3 * PS, 120 * PS, 249 * PS])
@pytest.mark.parametrize("phase", [-60 * PS, -2 * PS, 40 * PS])
def test_first_edge_places_the_crossing(crossing, phase):
    t_first = inject.first_edge(phase, crossing, PERIOD)
    assert inject.T_FIRST <= t_first < inject.T_FIRST + PERIOD
    ring = crossing + PERIOD * np.arange(0, 40)
    nearest = ring[np.argmin(np.abs(ring - t_first - phase))]
    assert nearest - t_first == pytest.approx(phase, abs=1e-18)
    assert nearest - t_first != pytest.approx(-phase, abs=1 * PS)


# NULL

@pytest.mark.parametrize("null", [-9 * PS, 17 * PS])
def test_rough_null_of_a_known_curve(null):
    phase = np.linspace(-120 * PS, 120 * PS, 25)
    correction = skewed_curve(phase, null)
    assert inject.rough_null(phase, correction) == pytest.approx(null, abs=0.5 * PS)
    assert inject.rough_null(phase[::-1], correction[::-1]) == pytest.approx(null, abs=0.5 * PS)


def test_unstable_crossing_is_not_a_null():
    phase = np.linspace(-100 * PS, 100 * PS, 21)
    with pytest.raises(ValueError):
        inject.rough_null(phase, 0.5 * phase)


def test_fit_on_the_grid_gives_beta_and_null():
    null = 6 * PS
    phase = inject.phase_grid(null + 2 * PS, PERIOD)
    correction = skewed_curve(phase, null, beta=0.45)
    fitted, beta = inject.correction_fit(phase, phase + correction, PERIOD)
    assert fitted == pytest.approx(null, abs=0.1 * PS)
    assert beta == pytest.approx(0.45, abs=0.01)


# LOCK RANGE

def test_lock_sides_of_a_skewed_curve():
    phase = inject.phase_grid(0.0, PERIOD)
    early, late = inject.lock_sides(phase, skewed_curve(phase, 0.0), 0.0)
    assert early == pytest.approx(8 * PS, rel=0.05)
    assert late == pytest.approx(16 * PS, rel=0.05)
    assert inject.lock_range(phase, skewed_curve(phase, 0.0), 0.0) == pytest.approx(8 * PS, rel=0.05)


def test_weaker_side_is_taken_in_both_orders():
    phase = inject.phase_grid(0.0, PERIOD)
    weak_early = skewed_curve(phase, 0.0, early_peak=7.5 * PS, late_peak=17.5 * PS)
    weak_late = skewed_curve(phase, 0.0, early_peak=17.5 * PS, late_peak=7.5 * PS)
    assert inject.lock_range(phase, weak_early, 0.0) == pytest.approx(7.5 * PS, rel=0.02)
    assert inject.lock_range(phase, weak_late, 0.0) == pytest.approx(7.5 * PS, rel=0.02)
    assert inject.lock_sides(phase, weak_early, 0.0)[0] < inject.lock_sides(phase, weak_late, 0.0)[0]


def test_coarse_grid_misses_the_early_peak():
    coarse = np.linspace(-125 * PS, 125 * PS, 8, endpoint=False)
    fine = inject.phase_grid(0.0, PERIOD)
    curve = dict(early_peak=5 * PS, late_peak=20 * PS, beta=0.55)
    assert inject.lock_range(fine, skewed_curve(fine, 0.0, **curve), 0.0) == pytest.approx(5 * PS, rel=0.05)
    assert inject.lock_range(coarse, skewed_curve(coarse, 0.0, **curve), 0.0) < 4 * PS


def test_one_sided_points_fail():
    phase = np.linspace(1 * PS, 60 * PS, 12)
    with pytest.raises(ValueError):
        inject.lock_sides(phase, -0.5 * phase, 0.0)


# BROKEN INPUT

def test_garbled_rawfile_fails(tmp_path):
    raw = tmp_path / "free.raw"
    raw.write_bytes(b"Title: inject run\nNo. Variables: 2\nNo. Points: 3\nVariables:\n"
                    b"\t0\ttime\ttime\n\t1\tv(n1)\tvoltage\nBinary:\n" + np.zeros(5).tobytes())
    with pytest.raises(ValueError):
        inject.read_raw(raw)
    text = tmp_path / "ascii.raw"
    text.write_text("Title: inject run\nValues:\n0 0\n")
    with pytest.raises(ValueError):
        inject.read_raw(text)


def test_too_few_crossings_fail():
    with pytest.raises(ValueError):
        inject.line_fit(np.array([1e-9, 1.25e-9]), 0, 2e-9)
