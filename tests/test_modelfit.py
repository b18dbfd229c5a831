import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
if str(BENCHES) not in sys.path:
    sys.path.append(str(BENCHES))
import modelfit  # noqa: E402

# The bench is loaded by path, so that the name model stays with the model package.
_spec = importlib.util.spec_from_file_location("model_bench", BENCHES / "model.py")
model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model)

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 250e-12


# BANK TABLES

def test_bit_weights_from_toggled_runs():
    weights = np.array([26, 38, 57, 89, 144, 242, 425, 782, 1485, 2890]) * 1e-15
    base = 250e-12
    toggled = [base + (-w if (512 >> bit) & 1 else w) for bit, w in enumerate(weights)]
    assert np.allclose(modelfit.bit_weights(512, base, toggled), weights, rtol=0, atol=1e-20)
    # from a base with the low bits set, the same weights come back
    toggled = [base + (-w if (0x0ff >> bit) & 1 else w) for bit, w in enumerate(weights)]
    assert np.allclose(modelfit.bit_weights(0x0ff, base, toggled), weights, rtol=0, atol=1e-20)


@pytest.mark.parametrize("toggled", [[250e-12] * 9, [250e-12] * 9 + [math.nan], []])
def test_bit_weights_reject_garbled_runs(toggled):
    with pytest.raises(ValueError):
        modelfit.bit_weights(512, 250e-12, toggled)


def test_coarse_table_sorts_and_checks_the_band():
    codes, periods = modelfit.coarse_table([63, 0, 23], [540e-12, 92e-12, 250e-12], 3.0e9, 4.5e9)
    assert codes == [0, 23, 63] and periods == [92e-12, 250e-12, 540e-12]
    with pytest.raises(ValueError):
        modelfit.coarse_table([0, 63], [230e-12, 540e-12], 3.0e9, 4.5e9)    # misses 4.5 GHz
    with pytest.raises(ValueError):
        modelfit.coarse_table([0, 63], [92e-12, 320e-12], 3.0e9, 4.5e9)     # misses 3.0 GHz
    with pytest.raises(ValueError):
        modelfit.coarse_table([0, 0], [92e-12, 540e-12], 3.0e9, 4.5e9)


# CORRECTION CURVE

def synthetic_track(before, beta, null, aim=40e-12, gap=4):
    """Ring crossings around reference edges, with each pulse pulling the phase towards the null."""
    edges = 1e-9 + gap * PERIOD * np.arange(len(before))
    crossings, after = [], []
    for k, (edge, phase) in enumerate(zip(edges, before)):
        start = edges[k - 1] + 0.1e-9 if k else 0.2e-9
        # ring before this pulse: a crossing `phase` after the edge, free at PERIOD
        grid = edge + phase + PERIOD * np.arange(-8, 1)
        crossings += list(grid[(grid > start) & (grid < edge)])
        after.append(phase - beta * (phase - null))
    grid = edges[-1] + after[-1] + PERIOD * np.arange(1, 6)
    crossings += list(grid)
    return edges, np.array(sorted(crossings)), np.array(after)


def test_pulse_phases_recover_a_known_correction():
    before = np.array([100e-12, 70e-12, 52e-12, 45e-12])
    # each gap's crossings carry the phase left by the pulse before, so build the chain from the after values
    chained = [before[0]]
    for k in range(len(before) - 1):
        chained.append(chained[-1] - 0.5 * (chained[-1] - 40e-12) + 1e-12)
    edges, crossings, after = synthetic_track(chained, 0.5, 40e-12)
    # the crossings in each gap were built from the next pulse's phase, so rebuild them consistently
    found_before, found_after = modelfit.pulse_phases(edges, crossings, PERIOD, 40e-12, 0.05e-9, 0.02e-9)
    assert np.allclose(found_before, chained, atol=1e-16)
    assert np.allclose(found_after[:-1], chained[1:], atol=1e-16)
    assert np.allclose(found_after[-1], after[-1], atol=1e-16)
    removed = found_before - found_after
    # a late ring is pulled early: the removed phase has the sign of the error against the null
    assert removed[0] > 0


def test_pulse_phases_fail_without_a_crossing_in_a_gap():
    edges = np.array([1e-9, 2e-9])
    crossings = np.array([0.3e-9, 0.55e-9, 0.8e-9, 2.7e-9])
    with pytest.raises(ValueError):
        modelfit.pulse_phases(edges, crossings, PERIOD, 40e-12, 0.6e-9, 0.05e-9)


def test_largest_gap_near_the_null():
    phases = np.array([-8, -3, 2, 7, 60]) * 1e-12
    assert modelfit.largest_gap(phases, 0.0, 10e-12) == pytest.approx(5e-12)
    assert modelfit.largest_gap(phases[::-1], 0.0, 10e-12) == pytest.approx(5e-12)
    # one side empty: the gap is the whole reach
    assert modelfit.largest_gap(np.array([2, 4, 6]) * 1e-12, 0.0, 10e-12) == pytest.approx(10e-12)


# IMPULSE SENSITIVITY

def kicked_series(shifts, kicks, settle_bump=3e-12):
    base, kicked = [], []
    for offset in np.arange(6) * PERIOD / 6:
        times = 0.1e-9 + offset + PERIOD * np.arange(40)
        moved = times.copy()
        for kick, shift in zip(kicks, shifts):
            moved[times > kick] += shift
            # amplitude still settling right after the kick, which must be left out
            moved[(times > kick) & (times < kick + 0.2 * PERIOD)] += settle_bump
        base.append(times)
        kicked.append(moved)
    return base, kicked


def test_kick_shifts_recover_each_kick():
    kicks = 0.5e-9 + 1.1 * PERIOD * np.arange(6)
    shifts = np.array([0.3, -0.1, 0.25, 0.0, -0.2, 0.12]) * 1e-12
    base, kicked = kicked_series(shifts, kicks)
    found = modelfit.kick_shifts(kicks, base, kicked, 0.3 * PERIOD)
    assert np.allclose(found, shifts, atol=1e-18)
    # with the runs swapped every shift changes sign
    assert np.allclose(modelfit.kick_shifts(kicks, kicked, base, 0.3 * PERIOD), -shifts, atol=1e-18)


def test_kick_shifts_reject_mismatched_runs():
    kicks = 0.5e-9 + 1.1 * PERIOD * np.arange(3)
    base, kicked = kicked_series(np.zeros(3), kicks)
    kicked[2] = kicked[2][:-1]
    with pytest.raises(ValueError):
        modelfit.kick_shifts(kicks, base, kicked, 0.3 * PERIOD)
    with pytest.raises(ValueError):
        modelfit.kick_shifts(kicks, base[:5], kicked, 0.3 * PERIOD)
    with pytest.raises(ValueError):
        modelfit.kick_shifts(kicks, base, base, 2 * PERIOD)     # no crossing left between kicks


def test_phase_of_against_rising_crossings():
    rising = 0.1e-9 + PERIOD * np.arange(5)
    times = rising[2] + np.array([0.0, 0.25, 0.9]) * PERIOD
    assert np.allclose(modelfit.phase_of(times, rising, PERIOD), [0.0, 0.25, 0.9])
    with pytest.raises(ValueError):
        modelfit.phase_of([0.05e-9], rising, PERIOD)


# NOISE

def test_integrate_psd_white_and_flicker():
    f = np.geomspace(1e3, 1e10, 36)
    assert modelfit.integrate_psd(f, np.full_like(f, 1e-18), 1e4, 1e6) == pytest.approx(1e-18 * (1e6 - 1e4), rel=1e-9)
    assert modelfit.integrate_psd(f, 1e-12 / f, 1e4, 1e8) == pytest.approx(1e-12 * math.log(1e4), rel=1e-9)
    with pytest.raises(ValueError):
        modelfit.integrate_psd(f, np.full_like(f, 1e-18), 1e2, 1e6)
    with pytest.raises(ValueError):
        modelfit.integrate_psd(f, -np.ones_like(f), 1e4, 1e6)


def test_white_level_takes_the_floor():
    f = np.geomspace(1e3, 1e10, 36)
    psd = 2e-23 * (1 + 1e6 / f)
    assert modelfit.white_level(f, psd, 1e9) == pytest.approx(2e-23, rel=2e-3)
    with pytest.raises(ValueError):
        modelfit.white_level(f, psd[:-1], 1e9)


def test_edge_and_sampler_jitter_known_values():
    # (2e-24 / 2 * 10 ps) ** 0.5 / 0.1 mA
    assert modelfit.edge_jitter(2e-24, 1e-4, 10e-12) == pytest.approx(math.sqrt(1e-35) / 1e-4, rel=1e-12)
    assert modelfit.edge_jitter(2e-24, -1e-4, 10e-12) == pytest.approx(math.sqrt(1e-35) / 1e-4, rel=1e-12)
    # charge (1e-23 / 2 * 10 ps) ** 0.5 over 1 mS for 10 ps, across 50 V/ns
    charge = math.sqrt(2e-23 / 2 * 10e-12)
    expected = charge / (1e-3 * 10e-12) / 50e9
    assert modelfit.sampler_jitter([1e-23, 1e-23], 1e-3, 10e-12, 50e9) == pytest.approx(expected, rel=1e-12)
    with pytest.raises(ValueError):
        modelfit.edge_jitter(2e-24, 0.0, 10e-12)


def test_phase_noise_matches_the_white_noise_formula():
    # Sinusoidal ISF of unit amplitude: L = Gamma_rms^2 * S / (2 qmax^2 (2 pi f)^2).
    f0, qmax, white = 4e9, 100e-15, 1e-23
    phase = np.arange(32) / 32
    isf = np.sin(2 * np.pi * phase) / (qmax * 2 * np.pi * f0)
    offsets = np.array([1e5, 1e6, 1e7])
    flat = np.zeros((32, 3))
    found = modelfit.phase_noise(offsets, f0, phase, isf, phase, np.full(32, white), flat)
    expected = 10 * np.log10(0.5 * white / (2 * qmax ** 2 * (2 * np.pi * offsets) ** 2))
    assert np.allclose(found, expected, atol=0.05)
    # three alike stages give three times the noise
    tripled = modelfit.phase_noise(offsets, f0, phase, isf, phase, np.full(32, white), flat, copies=3)
    assert np.allclose(tripled - found, 10 * np.log10(3), atol=1e-9)


def test_phase_noise_flicker_needs_a_mean_sensitivity():
    f0, qmax = 4e9, 100e-15
    phase = np.arange(32) / 32
    offsets = np.array([1e5, 1e6])
    flicker = np.tile(1e-17 / offsets, (32, 1))
    tiny = np.full(32, 1e-40)
    odd = np.sin(2 * np.pi * phase) / (qmax * 2 * np.pi * f0)
    quiet = modelfit.phase_noise(offsets, f0, phase, odd, phase, tiny, flicker)
    shifted = odd + 0.3 / (qmax * 2 * np.pi * f0)
    loud = modelfit.phase_noise(offsets, f0, phase, shifted, phase, tiny, flicker)
    expected = 10 * np.log10(f0 ** 2 * (0.3 / (qmax * 2 * np.pi * f0)) ** 2 * 1e-17 / offsets / (2 * offsets ** 2))
    assert np.allclose(loud, expected, atol=0.05)
    assert np.all(quiet < loud - 60)


def test_phase_noise_rejects_garbled_input():
    phase = np.arange(8) / 8
    offsets = np.array([1e5, 1e6])
    with pytest.raises(ValueError):
        modelfit.phase_noise(offsets, 4e9, phase, np.ones(7), phase, np.ones(8), np.zeros((8, 2)))
    with pytest.raises(ValueError):
        modelfit.phase_noise(offsets, 4e9, phase, np.ones(8), phase, np.ones(8), np.zeros((8, 3)))
    with pytest.raises(ValueError):
        modelfit.phase_noise(offsets, 4e9, phase + 1, np.ones(8), phase, np.ones(8), np.zeros((8, 2)))
    with pytest.raises(ValueError):
        modelfit.phase_noise(offsets, 4e9, phase, np.ones(8), phase, -np.ones(8), np.zeros((8, 2)))


# BANK LAG

def _ring_after_step(step, t_ref, extra):
    """Crossings of a 250 ps ring whose period grows by extra[k] in the k-th reference cycle after the step."""
    times, time = [], 0.2e-9
    while time < step + 4 * t_ref:
        times.append(time)
        cycle = int((time - step) // t_ref) if time >= step else None
        time += 250e-12 + (0.0 if cycle is None or cycle >= len(extra) else extra[cycle])
    return times


def test_linger_reads_each_reference_cycle_against_the_settled_one():
    t_ref, step, off = 4e-9, 1e-9, 12e-12
    shares = modelfit.linger(_ring_after_step(step, t_ref, [0.0, 0.011 * off, 0.002 * off]), step, t_ref, off)
    # the crossing that opens a cycle's window carries the period before it, so allow a tenth
    assert shares[1] == pytest.approx(0.011, rel=0.1)
    assert shares[2] == pytest.approx(0.002, rel=0.1)
    assert abs(shares[0]) < 0.001
    # a ring that is fast after the step gives a negative share
    fast = modelfit.linger(_ring_after_step(step, t_ref, [-0.011 * off, 0.0, 0.0]), step, t_ref, off)
    assert fast[0] == pytest.approx(-0.011, rel=0.1) and abs(fast[1]) < 0.001


def test_linger_needs_every_cycle_and_a_positive_weight():
    times = 0.2e-9 + 250e-12 * np.arange(40)
    with pytest.raises(ValueError):
        modelfit.linger(times, 1e-9, 4e-9, 12e-12)
    times = 0.2e-9 + 250e-12 * np.arange(80)
    with pytest.raises(ValueError):
        modelfit.linger(times, 1e-9, 4e-9, 0.0)
    with pytest.raises(ValueError):
        modelfit.linger(times[::-1], 1e-9, 4e-9, 12e-12)


# RUN FILES

def test_nodes_table_rejects_a_garbled_file(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("\n".join(f"{k * 1e-12:e} 0.1 0.2 0.3" for k in range(20)) + "\n")
    time, nodes = model.nodes_table(good)
    assert time.size == 20 and nodes.shape == (20, 3)
    with pytest.raises(SystemExit):
        model.nodes_table(CASES / "wrdata_garbled.txt")
    with pytest.raises(SystemExit):
        model.nodes_table(tmp_path / "missing.txt")


def test_keep_params_marks_the_copy_and_needs_every_key(tmp_path):
    import keep_params
    params = {key: 1 for key in keep_params.KEYS}
    params["generated_by"] = "benches/model.py"
    source, target = tmp_path / "in.json", tmp_path / "out.json"
    source.write_text(json.dumps(params))
    keep_params.keep(source, target, "make model-params CORNER=tt")
    assert json.loads(target.read_text())["generated_by"].startswith("make model-params CORNER=tt")
    del params["bank_linger"]
    source.write_text(json.dumps(params))
    with pytest.raises(SystemExit):
        keep_params.keep(source, target, "make model-params CORNER=tt")
    source.write_text("{garbled")
    with pytest.raises(ValueError):
        keep_params.keep(source, target, "make model-params CORNER=tt")


# DETECTOR BALANCE ON THE CORE

def test_injected_targets_invert_a_linear_curve():
    phase = np.linspace(-60, 60, 25) * 1e-12
    targets = model.injected_targets(np.array([-6, 0, 8]) * 1e-12, phase, 0.5 * phase)
    # half the error is removed, so the phase before is twice the phase after
    assert np.allclose(targets, np.array([-12, 0, 16]) * 1e-12, rtol=0, atol=1e-15)
    assert np.allclose(model.injected_targets(np.array([4e-12]), phase[::-1], 0.5 * phase[::-1]), [8e-12],
                       rtol=0, atol=1e-15)


def test_injected_targets_stay_on_the_measured_curve():
    phase = np.linspace(-20, 20, 9) * 1e-12
    with pytest.raises(SystemExit):
        model.injected_targets(np.array([0.0, 12e-12]), phase, 0.5 * phase)


def test_balance_between_the_last_early_and_the_first_late():
    after = np.array([-6, 8, -3, 5, -1, 3, 0.5, 2, 1.5]) * 1e-12
    early = after < 1.8e-12
    balance, low, high, misses = model.balance_phase(after, early)
    assert balance == pytest.approx(1.75e-12) and (low, high, misses) == (1.5e-12, 2e-12, 0)
    # the early side is the lower phase, so swapped decisions split nowhere
    with pytest.raises(ValueError):
        model.balance_phase(after, ~early)


def test_balance_takes_one_odd_decision_in_both_orders():
    after = np.array([-4, -2, -1, 0, 1, 2, 4]) * 1e-12
    early = np.array([True, True, False, True, False, False, False])
    for order in (slice(None), slice(None, None, -1)):
        balance, low, high, misses = model.balance_phase(after[order], early[order])
        assert misses == 1 and balance in (pytest.approx(-1.5e-12), pytest.approx(0.5e-12))


def test_balance_needs_both_decisions_and_clean_input():
    after = np.array([-2, 0, 2]) * 1e-12
    with pytest.raises(ValueError):
        model.balance_phase(after, [True, True, True])
    with pytest.raises(ValueError):
        model.balance_phase(after, [True, False])
    with pytest.raises(ValueError):
        model.balance_phase(np.array([-2e-12, np.nan, 2e-12]), [True, False, False])


def test_settled_period_of_a_geometric_approach():
    periods = 250.5e-12 - 2e-12 * 0.6 ** np.arange(12)
    crossings = np.concatenate(([0.0], np.cumsum(periods)))
    assert model.settled_period(crossings) == pytest.approx(250.5e-12, abs=1e-18)
    falling = 249.0e-12 + 2e-12 * 0.6 ** np.arange(12)
    assert model.settled_period(np.concatenate(([0.0], np.cumsum(falling)))) == pytest.approx(249.0e-12, abs=1e-18)
    # a steady ring keeps its last period
    assert model.settled_period(np.arange(8) * 250e-12) == pytest.approx(250e-12)
    with pytest.raises(ValueError):
        model.settled_period([0.0, 250e-12, 500e-12])
