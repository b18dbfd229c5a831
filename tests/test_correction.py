import os
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
if str(BENCHES) not in sys.path:
    sys.path.append(str(BENCHES))
import correction  # noqa: E402
import ringcodes  # noqa: E402
import modelfit  # noqa: E402

PS = 1e-12
PERIOD = 250e-12


def pulse_train(before, last_after, period, given):
    """Crossings of a ring free at `period` between pulses 16 given periods apart, with the phase
    before each pulse and after the last one."""
    edges = 1e-9 + correction.PULSE_GAP_PERIODS * given * np.arange(len(before))
    crossings = []
    for k, (edge, phase) in enumerate(zip(edges, before)):
        start = edges[k - 1] + 0.1e-9 if k else 0.05e-9
        grid = edge + phase + period * np.arange(-20, 1)
        crossings += list(grid[(grid > start) & (grid < edge)])
    crossings += list(edges[-1] + last_after + period * np.arange(1, 9))
    return edges, np.array(sorted(crossings))


def chain(first, beta, null, drift, count):
    phases = [first]
    for _ in range(count - 1):
        phases.append(phases[-1] - beta * (phases[-1] - null) - drift)
    return np.array(phases)


# PULSE PLAN

def test_edges_one_reference_cycle_apart():
    grid = 0.5e-9 + 17 * PS
    edges = correction.pulse_edges(grid, PERIOD, 60 * PS, [0.6 * PS, -2 * PS])
    assert np.allclose(np.diff(edges), [16 * PERIOD + 0.6 * PS, 16 * PERIOD - 2 * PS], rtol=0, atol=1e-18)
    # the first edge comes first_phase before a free crossing, near the end of the free start
    offset = np.mod(grid - (edges[0] + 60 * PS), PERIOD)
    assert min(offset, PERIOD - offset) < 1e-18
    assert abs(edges[0] + 60 * PS - (correction.FREE_START + ringcodes.SETTLE_NS * 1e-9)) <= PERIOD / 2


def test_planned_drifts_land_on_each_target():
    null, beta = 41 * PS, 0.54
    targets = null + np.array([-60, -30, -16, -3, 5]) * PS
    estimate = lambda phase: beta * (phase - null)  # noqa: E731
    drifts = correction.planned_drifts(targets, estimate)
    assert len(drifts) == len(targets) - 1
    phase = targets[0]
    for drift, target in zip(drifts, targets[1:]):
        phase = phase - estimate(phase) - drift
        assert phase == pytest.approx(target, abs=1e-18)


def test_prior_correction_fades_early_and_caps_late():
    fade = correction.EARLY_FADE
    assert correction.prior_correction(50 * PS, 40 * PS, 0.5, 20 * PS) == pytest.approx(5 * PS)
    assert correction.prior_correction(100 * PS, 40 * PS, 0.5, 20 * PS) == pytest.approx(20 * PS)
    assert correction.prior_correction(32 * PS, 40 * PS, 0.5, 20 * PS) == pytest.approx(-4 * PS * (1 - 8 * PS / fade))
    assert correction.prior_correction(40 * PS - fade, 40 * PS, 0.5, 20 * PS) == 0.0
    assert correction.prior_correction(40 * PS - 2 * fade, 40 * PS, 0.5, 20 * PS) == 0.0


def test_gap_middles_fill_the_widest_gaps_first_from_the_early_side():
    phase = np.array([-3, 8, 30]) * PS
    middles = correction.gap_middles(phase, 0.0)
    assert np.allclose(middles, np.array([-6.5, 2.5]) * PS, rtol=0, atol=1e-18)
    assert np.allclose(correction.gap_middles(phase[::-1], 0.0), middles, rtol=0, atol=1e-18)
    assert correction.gap_middles(np.arange(-10, 11, 4) * PS, 0.0) == []


def test_arc_targets_walk_earlier_round_the_period():
    targets = correction.arc_targets(-20 * PS, 80 * PS, PERIOD, 13 * PS)
    # 150 ps of arc at no more than 13 ps is 12 gaps of 12.5 ps, so 11 targets
    assert np.allclose(targets, (-20 - 12.5 * np.arange(1, 12)) * PS, rtol=0, atol=1e-18)
    assert targets[-1] - (80 * PS - PERIOD) == pytest.approx(12.5 * PS, abs=1e-18)
    assert len(correction.arc_targets(-20 * PS, 80 * PS, PERIOD, 15 * PS)) == 9


@pytest.mark.parametrize("low, high", [(80 * PS, -20 * PS), (-20 * PS, 240 * PS), (np.nan, 80 * PS)])
def test_arc_targets_fail_without_an_arc(low, high):
    with pytest.raises(ValueError):
        correction.arc_targets(low, high, PERIOD, 13 * PS)


def test_arc_fills_split_the_wide_gaps_in_falling_order():
    low, high = -20 * PS, 80 * PS
    far = np.array([-33, -46, -59, -90, -103, -116, -129, -142, -156]) * PS
    # the gap from -59 to -90 takes two targets, and the arc's last gap, 14 ps, none
    assert np.allclose(correction.arc_fills(far, low, high, PERIOD), np.array([-69 - 1 / 3, -79 - 2 / 3]) * PS,
                       rtol=0, atol=1e-18)
    # phases read modulo the period, and points within the measured span do not count
    given = np.concatenate((far[:4], far[4:] + PERIOD, [10 * PS, 60 * PS]))
    assert np.allclose(correction.arc_fills(given, low, high, PERIOD), correction.arc_fills(far, low, high, PERIOD),
                       rtol=0, atol=1e-18)
    even = -20 * PS - 12.5 * PS * np.arange(1, 12)
    assert correction.arc_fills(even, low, high, PERIOD) == []
    with pytest.raises(ValueError):
        correction.arc_fills(np.array([-40 * PS, np.nan]), low, high, PERIOD)


def test_far_prior_holds_and_fades():
    null = 40 * PS
    phase = null + np.array([-60, -30, -5, 5, 35]) * PS
    estimate = correction.far_prior(phase, np.array([1.5, -5, -2.5, 2.5, 16]) * PS, null, PERIOD)
    assert estimate(null + 50 * PS) == pytest.approx(16 * PS)
    assert estimate(null + 70 * PS) == pytest.approx(8 * PS)
    assert estimate(null + 100 * PS) == 0.0
    assert estimate(null - 75 * PS) == pytest.approx(0.75 * PS)
    assert estimate(null + 70 * PS - PERIOD) == pytest.approx(8 * PS)
    assert estimate(null + 20 * PS) == pytest.approx((2.5 + 13.5 / 2) * PS)


def test_far_prior_fails_on_a_garbled_curve():
    with pytest.raises(ValueError):
        correction.far_prior(np.array([1, 2, 3]) * PS, np.array([1, 2]) * PS, 0.0, PERIOD)
    with pytest.raises(ValueError):
        correction.far_prior(np.array([1, np.nan, 3]) * PS, np.array([1, 2, 3]) * PS, 0.0, PERIOD)


def test_wrapped_phases_lie_within_half_a_period_of_the_null():
    null = 40 * PS
    phase = np.array([170, -90, -60, 39, 160]) * PS
    assert np.allclose(correction.wrapped(phase, null, PERIOD), np.array([-80, 160, -60, 39, 160]) * PS,
                       rtol=0, atol=1e-18)
    assert np.array_equal(correction.wrapped(phase[2:4], null, PERIOD), phase[2:4])


# PHASES AT THE LOOP'S SPACING

@pytest.mark.parametrize("slow", [0.05 * PS, -0.05 * PS])
def test_phases_follow_a_ring_off_the_given_period(slow):
    # Over a gap of 16 periods a 0.05 ps period error would move each phase by about 0.4 ps if the
    # given period were used.
    before = chain(100 * PS, 0.5, 40 * PS, 1 * PS, 5)
    edges, crossings = pulse_train(before, 37 * PS, PERIOD + slow, PERIOD)
    found_before, found_after = modelfit.pulse_phases(edges, crossings, PERIOD, 40 * PS, correction.RECOVER,
                                                      correction.GUARD)
    assert np.allclose(found_before, before, rtol=0, atol=1e-15)
    # a slow ring drifts late over the gap, so it left each pulse 16 times its period error earlier
    assert np.allclose(found_after[:-1], before[1:] - 16 * slow, rtol=0, atol=1e-15)
    assert found_after[-1] == pytest.approx(37 * PS, abs=1e-15)


def test_summary_of_a_linear_curve():
    null, beta = 38 * PS, 0.55
    phase = null + np.array([-40, -20, -9, -4, -1, 2, 6, 12, 25]) * PS
    after = phase - beta * (phase - null)
    curve = correction.summary(phase[::-1], after[::-1], PERIOD)
    assert curve["null"] == pytest.approx(null, abs=1e-15)
    assert curve["beta"] == pytest.approx(beta, abs=1e-6)
    # correction is phase before minus phase after, so a late ring gives a positive correction
    assert np.all(np.diff(curve["phase"]) > 0)
    assert curve["correction"][-1] == pytest.approx(beta * 25 * PS)
    # the late side holds 13.75 ps and the early side 22 ps, so the weaker side is the late one
    assert curve["lock_range"] == pytest.approx(beta * 25 * PS)
    assert curve["gap"] == pytest.approx(5 * PS)


def test_summary_weaker_side_in_both_orders():
    null, beta = 0.0, 0.5
    phase = np.array([-30, -10, -4, -1, 1, 4, 10, 16]) * PS
    for sign in (1, -1):
        after = phase - beta * (phase - null)
        curve = correction.summary(sign * phase, sign * after, PERIOD)
        assert curve["lock_range"] == pytest.approx(8 * PS)
    early = np.array([-30, -10, -4, -1]) * PS
    late = np.array([1, 4, 10, 16]) * PS
    phase = np.concatenate((early, late))
    after = phase - beta * phase
    after[0] = early[0]              # no correction far early
    curve = correction.summary(phase, after, PERIOD)
    assert curve["lock_range"] == pytest.approx(5 * PS)
    curve = correction.summary(-phase, -after, PERIOD)
    assert curve["lock_range"] == pytest.approx(5 * PS)


def test_summary_without_a_null_fails():
    phase = np.array([1, 3, 5, 7]) * PS
    with pytest.raises(ValueError):
        correction.summary(phase, phase + 1 * PS, PERIOD)


def test_summary_curve_round_the_period_keeps_the_figures_of_the_near_points():
    null, beta = 40 * PS, 0.5
    near = null + np.array([-20, -9, -4, -1, 2, 6, 12, 25]) * PS
    far = null + np.array([-75, -60, 70, 130]) * PS
    phase = np.concatenate((near, far))
    after = phase - beta * (phase - null)
    # far out the ring is pushed a little early on both sides, as measured
    after[-4:] = far - np.array([0.6, 1.5, 2.5, 0.2]) * PS
    curve = correction.summary(phase, after, PERIOD)
    alone = correction.summary(near, after[:near.size], PERIOD)
    for name in ("null", "beta", "lock_range", "gap"):
        assert curve[name] == alone[name]
    assert curve["null"] == pytest.approx(null, abs=1e-15)
    # the point 130 ps late comes out 120 ps early, first
    assert curve["phase"][0] == pytest.approx(null - 120 * PS, abs=1e-18)
    assert curve["correction"][0] == pytest.approx(0.2 * PS, abs=1e-18)
    assert np.all(np.diff(curve["phase"]) > 0) and curve["phase"].size == phase.size
    assert np.all(np.abs(curve["phase"] - null) <= PERIOD / 2)


def test_phases_fail_on_a_garbled_train():
    edges = np.array([1e-9, 5e-9])
    with pytest.raises(ValueError):
        modelfit.pulse_phases(edges, np.array([0.3e-9, 0.55e-9, 5.8e-9]), PERIOD, 40 * PS, 0.6e-9, 0.05e-9)
    with pytest.raises(ValueError):
        modelfit.pulse_phases(edges, np.array([0.3e-9, np.nan, 5.8e-9]), PERIOD, 40 * PS, 0.6e-9, 0.05e-9)


# CODES AND PATHS

def test_zero_drift_fine_from_the_weights():
    weights = [24e-15 * 2 ** bit for bit in range(10)]
    # 1.68 ps slow at 512 is 70 LSB too many
    assert modelfit.zero_drift_fine(512, 251.68 * PS, weights, 250 * PS) == 442
    assert modelfit.zero_drift_fine(512, 248.32 * PS, weights, 250 * PS) == 582
    with pytest.raises(ValueError):
        modelfit.zero_drift_fine(512, 250 * PS, weights[:9], 250 * PS)
    with pytest.raises(ValueError):
        modelfit.zero_drift_fine(1024, 250 * PS, weights, 250 * PS)


def test_signoff_paths_are_restored(tmp_path):
    os.environ["SIGNOFF_HEADER"] = "outer.sp"
    os.environ.pop("SIGNOFF_DIR", None)
    with correction.signoff_paths("header.sp", "netlist.sp", tmp_path):
        assert os.environ["SIGNOFF_DIR"] == str(tmp_path)
        assert os.environ["SIGNOFF_HEADER"] == "header.sp"
    assert os.environ["SIGNOFF_HEADER"] == "outer.sp"
    assert "SIGNOFF_DIR" not in os.environ
    del os.environ["SIGNOFF_HEADER"]


def test_failed_run_is_never_a_pass(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = "Error: unknown subckt\n"
        stderr = ""

    monkeypatch.setattr(correction.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(SystemExit):
        correction.Runs(tmp_path)("broken", "deck\n.end\n", marker="analysis done")
    Done.stdout = "no marker here\n"
    with pytest.raises(SystemExit):
        correction.Runs(tmp_path)("short", "deck\n.end\n", marker="analysis done")
    Done.stdout = "Timestep too small; time = 9.1447e-09\nanalysis done\n"
    with pytest.raises(correction.TimestepAbort):
        correction.Runs(tmp_path)("stopped", "deck\n.end\n", marker="analysis done")
    Done.stdout = "analysis done\n"
    assert "analysis done" in correction.Runs(tmp_path)("clean", "deck\n.end\n", marker="analysis done")
