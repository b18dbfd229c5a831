import json
import math

import numpy as np
import pytest

from model import control, loop, noise, params as model_params
from model.control import Bus, Controller

PS = 1e-12
T_REF = 4e-9


def linear_table(beta=0.5, offset=0.0, lsb=0.02 * PS, bits=None):
    """A ring at exactly 4.0 GHz at fine 512 on every coarse code, with a linear correction curve over one
    whole ring period."""
    phase = np.linspace(-125, 120, 50) * PS
    return {
        "corner": "tt", "vdd": 0.7, "temp": 25, "generated_by": "tests/test_model.py",
        "f_ref_hz": 250e6,
        "coarse_codes": [0, 63], "coarse_periods_s": [T_REF / 16, T_REF / 16],
        "fine_weights": [{"coarse": 0, "period_s": T_REF / 16,
                          "bits_s": bits if bits is not None else [lsb * 2 ** bit for bit in range(10)]}],
        "correction": {"phase_s": phase.tolist(), "correction_s": (beta * phase).tolist(), "period_s": T_REF / 16},
        "beta": beta, "null_s": 0.0, "lock_range_s": 60 * PS,
        "supply_sensitivity_per_v": 1.4,
        "detector": {"offset_s": offset, "noise_rms_s": 0.0},
        "reference_noise_rms_s": 0.0,
        "ring_noise": {"offset_hz": [1e6, 1e7], "dbc_hz": [-90.0, -110.0]},
        "bank_linger": [0.0, 0.0, 0.0],
        "divider_delay_s": 50 * PS,
    }


# INJECTION

@pytest.mark.parametrize("beta", [0.3, 0.6])
def test_linear_curve_decays_geometrically(beta):
    params = model_params.from_dict(linear_table(beta=beta, bits=[0.0] * 10))
    trace = loop.track(params, 16, 0, 512, 12, phase=40 * PS, noise=False)
    injected = trace["phase"][4:10]
    assert injected[0] == pytest.approx(40 * PS * (1 - beta), rel=1e-9)
    assert np.allclose(injected[1:] / injected[:-1], 1 - beta, rtol=1e-9)


@pytest.mark.parametrize("beta, offset", [(0.5, 3 * PS), (0.4, -3 * PS), (0.6, 1.5 * PS)])
def test_offset_gives_equilibrium_drift(beta, offset):
    params = model_params.from_dict(linear_table(beta=beta, offset=offset))
    trace = loop.track(params, 16, 0, 512, 1500, noise=False)
    expected = offset * beta / (1 - beta)
    assert loop.first_lock(trace) is not None
    assert trace["drift"][-512:].mean() == pytest.approx(expected, abs=0.15 * PS)


def test_reference_step_starts_early():
    params = model_params.from_dict(linear_table(beta=0.5, offset=0.0))
    response = loop.step_response(params, step_s=20 * PS)
    assert response[0] == pytest.approx(-10 * PS, abs=0.5 * PS)
    assert response[1] == pytest.approx(-5 * PS, abs=0.5 * PS)
    assert abs(response[-10:].mean()) < 1 * PS


def test_curve_is_interpolated_not_linearised():
    table = linear_table()
    table["correction"] = {"phase_s": [-100 * PS, -20 * PS, 0.0, 40 * PS, 100 * PS],
                           "correction_s": [0.0, -8 * PS, 0.0, 16 * PS, 0.0]}
    params = model_params.from_dict(table)
    assert params.injection(-10 * PS) == pytest.approx(-4 * PS)
    assert params.injection(70 * PS) == pytest.approx(8 * PS)


def test_a_whole_period_curve_wraps_by_its_period():
    table = linear_table()
    table["correction"] = {"phase_s": [-120 * PS, -20 * PS, 0.0, 40 * PS, 115 * PS],
                           "correction_s": [0.0, -8 * PS, 0.0, 16 * PS, 2 * PS], "period_s": 250 * PS}
    params = model_params.from_dict(table)
    assert params.injection(-20 * PS + 250 * PS) == pytest.approx(-8 * PS)
    assert params.injection(40 * PS - 250 * PS) == pytest.approx(16 * PS)
    assert params.injection(125 * PS) == pytest.approx(1 * PS)
    assert params.injection(-125 * PS) == pytest.approx(1 * PS)


def test_a_curve_short_of_a_period_refuses_a_phase_outside_it():
    table = linear_table()
    for period in ({}, {"period_s": 300 * PS}):
        table["correction"] = {"phase_s": [-100 * PS, 0.0, 100 * PS], "correction_s": [0.0, 0.0, 0.0], **period}
        params = model_params.from_dict(table)
        assert params.injection(100 * PS) == 0.0
        with pytest.raises(ValueError, match="outside"):
            params.injection(101 * PS)
        with pytest.raises(ValueError, match="outside"):
            params.injection(-101 * PS)
    table["correction"]["period_s"] = 150 * PS
    with pytest.raises(ValueError, match="period"):
        model_params.from_dict(table)


# QUANTISATION

def test_fine_code_takes_each_bit_weight():
    bits = [0.011, 0.023, 0.044, 0.09, 0.17, 0.35, 0.71, 1.38, 2.9, 5.6]
    params = model_params.from_dict(linear_table(bits=[bit * PS for bit in bits]))
    middle = params.period(0, 512)
    assert middle == pytest.approx(T_REF / 16)
    assert params.period(0, 513) - middle == pytest.approx(0.011 * PS)
    assert params.period(0, 511) - middle == pytest.approx((sum(bits[:9]) - bits[9]) * PS)
    assert params.period(0, 1023) - params.period(0, 0) == pytest.approx(sum(bits) * PS)
    assert params.period(0, 2 ** 7 + 512) - middle == pytest.approx(1.38 * PS)


def test_weights_interpolate_in_period():
    table = linear_table()
    table["coarse_periods_s"] = [200 * PS, 300 * PS]
    table["fine_weights"] = [{"coarse": 0, "period_s": 200 * PS, "bits_s": [1 * PS] * 10},
                             {"coarse": 63, "period_s": 300 * PS, "bits_s": [3 * PS] * 10}]
    params = model_params.from_dict(table)
    assert params.bit_weights(250 * PS)[0] == pytest.approx(2 * PS)


# PARAMETER FILE

@pytest.mark.parametrize("key", model_params.KEYS)
def test_missing_key_fails(key):
    table = linear_table()
    del table[key]
    with pytest.raises(ValueError, match=key):
        model_params.from_dict(table)


@pytest.mark.parametrize("path, key", [("correction", "phase_s"), ("detector", "noise_rms_s"),
                                       ("ring_noise", "dbc_hz")])
def test_missing_inner_key_fails(path, key):
    table = linear_table()
    del table[path][key]
    with pytest.raises(ValueError, match=key):
        model_params.from_dict(table)


def test_garbled_files_fail(tmp_path):
    broken = tmp_path / "broken.json"
    broken.write_text('{"corner": "tt", ')
    with pytest.raises(ValueError, match="not valid JSON"):
        model_params.load(broken)
    with pytest.raises(ValueError, match="does not exist"):
        model_params.load(tmp_path / "absent.json")

    table = linear_table()
    table["correction"]["phase_s"] = table["correction"]["phase_s"][::-1]
    with pytest.raises(ValueError, match="increasing"):
        model_params.from_dict(table)
    table = linear_table()
    table["fine_weights"][0]["bits_s"] = [1e-15] * 9
    with pytest.raises(ValueError, match="10"):
        model_params.from_dict(table)


def test_typed_files_are_marked_and_readable():
    for corner in ("tt", "ss", "ff"):
        path = f"tests/cases/model_params_typed_{corner}.json"
        assert "not measured" in json.load(open(path))["note"]
        assert model_params.load(path).corner == corner


# HELD LOCK

def lock_trace(lock, lol=None):
    lol = np.zeros(len(lock)) if lol is None else np.array(lol, dtype=float)
    return {"lock": np.array(lock, dtype=float), "lol": lol}


def test_held_lock_is_the_first_cycle_of_a_lock_kept_to_the_end():
    assert loop.held_lock(lock_trace([0] * 10 + [1] * 20)) == 10
    assert loop.held_lock(lock_trace([0] * 20 + [1] * 10)) == 20
    assert loop.held_lock(lock_trace([0] * 30)) is None


def test_held_lock_fails_a_lock_that_drops_or_meets_lol():
    assert loop.held_lock(lock_trace([0] * 10 + [1] * 10 + [0] * 10)) is None
    assert loop.held_lock(lock_trace([0] * 10 + [1] * 19 + [0])) is None
    assert loop.held_lock(lock_trace([0] * 10 + [1] * 20, [0] * 25 + [1] * 5)) is None
    assert loop.held_lock(lock_trace([0] * 10 + [1] * 20, [0] * 29 + [1])) is None


def test_held_lock_refuses_an_empty_or_garbled_trace():
    with pytest.raises(ValueError):
        loop.held_lock(lock_trace([]))
    with pytest.raises(ValueError):
        loop.held_lock({"lock": np.ones(10), "lol": np.zeros(9)})
    with pytest.raises(KeyError):
        loop.held_lock({"lock": np.ones(10)})


def test_manual_starts_lock_on_a_symmetric_curve():
    params = model_params.from_dict(linear_table(beta=0.5))
    starts = loop.manual_starts(params, phases=4, cycles=600)
    assert sorted(starts) == [(offset, index) for offset in (-4, 4) for index in range(4)]
    assert all(locked is not None and settled is not None and settled <= 400e-9
               for locked, settled, _ in starts.values())
    phases = [phase for _, _, phase in starts.values()]
    assert max(phases) - min(phases) > 30 * PS


# LOCK TIME

def test_lock_time_counts_from_the_first_injection():
    phase = np.array([50.0] * 10 + [3.0] * 5 + [0.0] * 40) * PS
    assert loop.lock_time(phase, 2) == 8
    assert loop.lock_time(phase, 6) == 4
    assert loop.lock_time(-phase, 2) == 8
    assert loop.lock_time(phase + 80 * PS, 2) == 8


def test_lock_time_band_is_five_ps():
    phase = np.array([5.5] * 6 + [4.5] * 6 + [0.0] * 40) * PS
    assert loop.lock_time(phase, 0) == 6
    assert loop.lock_time(phase, 0, band=10 * PS) == 0


def test_lock_time_without_a_settled_end_is_none():
    phase = np.concatenate((np.zeros(40), np.linspace(0, 40, 40))) * PS
    assert loop.lock_time(phase, 0) is None


def test_lock_time_refuses_a_garbled_trace():
    with pytest.raises(ValueError):
        loop.lock_time(np.array([0.0] * 20 + [np.nan] + [0.0] * 40), 0)
    with pytest.raises(ValueError):
        loop.lock_time(np.zeros(40), 20)
    with pytest.raises(ValueError):
        loop.lock_time(np.zeros((4, 40)), 0)


# SWEEP

def tracking(controller, preset, early=True):
    for bus in loop.manual_start(32, preset, 16):
        controller.tick(early, bus=bus)
    while controller.state != control.TRACK:
        controller.tick(early)


def test_sweep_returns_to_its_start_at_the_first_reversal():
    controller = Controller()
    tracking(controller, 500)
    for _ in range(30):
        controller.tick(True)
    assert controller.fine > 520 and controller.sweeping
    while controller.sweeping:
        controller.tick(False)
    assert controller.fine == 500 and controller.gear == 0
    assert controller.state == control.TRACK


def test_sweep_without_a_reversal_retreats_from_its_start():
    controller = Controller()
    tracking(controller, 500, early=False)
    for _ in range(control.SWEEP_MAXIMUM):
        assert not controller.div_sync
        controller.tick(False)
    assert controller.div_sync and controller.state == control.SYNC and controller.fine == 500


def test_a_slipping_ring_never_asserts_lock():
    table = linear_table(beta=0.5, lsb=0.001 * PS)
    phase = np.asarray(table["correction"]["phase_s"])
    table["correction"]["correction_s"] = np.clip(0.5 * phase, -5 * PS, 5 * PS).tolist()
    table["coarse_periods_s"] = [T_REF / 16 - 10 * PS / 16] * 2
    params = model_params.from_dict(table)
    trace = loop.manual_run(params, 16, 32, 512, 0.0, 1200)
    assert not trace["lock"].any()
    assert np.count_nonzero(np.abs(np.diff(trace["phase"])) > 100 * PS) > 4


# WORST CASE

def test_worst_in_both_orders():
    assert loop.worst({12: 3e-6, 18: 4e-6}) == (4e-6, 18)
    assert loop.worst({18: 4e-6, 12: 3e-6}) == (4e-6, 18)
    assert loop.worst({12: None, 18: 4e-6}) == (None, 12)
    assert loop.worst({18: 4e-6, 12: None}) == (None, 12)
    with pytest.raises(ValueError):
        loop.worst({})


# NOISE

def test_ring_jitter_from_a_one_over_f_squared_line():
    table = linear_table()
    level = -90.0
    table["ring_noise"] = {"offset_hz": [1e6, 1e7], "dbc_hz": [level, level - 20]}
    params = model_params.from_dict(table)
    expected = math.sqrt(10 ** (level / 10) * 1e12 * T_REF) / 4e9
    assert noise.ring_jitter_per_cycle(params) == pytest.approx(expected, rel=1e-6)


def test_injection_corner_in_the_ring_transfer():
    params = model_params.from_dict(linear_table(beta=0.05))
    corner = 0.05 * 250e6 / (2 * math.pi)
    parts = noise.spectra(params, 1.0, [corner / 100, corner])
    transfer = parts["ring"] / parts["ring free"]
    assert transfer[0] == pytest.approx(1e-4, rel=0.05)
    assert transfer[1] == pytest.approx(0.5, rel=0.1)


# LOGIC PORT

def test_refused_ratio_keeps_the_old_value():
    controller = Controller()
    for word in (11, 19, 16 | 1 << 5):
        controller.tick(False, bus=Bus(True, True, control.ADDR_RATIO, word))
        assert controller.ratio_error and controller.ratio_setting == 16
    controller.tick(False, bus=Bus(True, True, control.ADDR_RATIO, 13))
    assert not controller.ratio_error and controller.ratio_setting == 13


def test_gear_zero_runs_one_lsb_a_cycle():
    controller = Controller()
    for bus in loop.manual_start(20, 500, 16):
        controller.tick(False, bus=bus)
    codes = []
    for _ in range(control.SYNC_DELAY + control.HOLD_CYCLES + 10):
        controller.tick(True)
        codes.append(controller.fine)
    steps = np.diff(codes)
    assert set(steps[steps != 0]) == {1}
    assert codes[-1] - 500 == 9


def test_one_sign_before_lock_retreats_and_raises_no_lol():
    # Early held high from a preset of 300: each sweep of 40 steps ends as a retreat, 43 cycles apart. The first
    # returns to 300, and the ones after it keep their code, so the code walks 40 LSB a sweep.
    controller = Controller()
    for bus in loop.manual_start(20, 300, 16):
        controller.tick(True, bus=bus)
    retreats = []
    for cycle in range(200):
        controller.tick(True)
        if controller.div_sync:
            retreats.append((cycle, controller.accumulator / 2 ** control.FRACTION_BITS))
        assert controller.inj_en and not controller.lol and not controller.lock
    assert retreats == [(8, 300.5), (51, 300.5), (94, 340.5), (137, 380.5), (180, 420.5)]


def at_retreat_edge(fine):
    """A manual start forced to the edge before a retreat, whose lock window also closes with two reversals."""
    controller = Controller()
    for bus in loop.manual_start(20, fine, 16) + [None]:
        controller.tick(True, bus=bus)
    controller.state, controller.settled, controller.gear = control.TRACK, True, control.GEAR_TOP
    controller.early_decision = controller.early_last = controller.decision_seen = True
    controller.one_sign_count = control.RETREAT_RUN - 1
    controller.window_count, controller.window_turns = control.LOCK_CYCLES - 1, control.LOCK_TURNS
    controller.window_low = controller.window_high = fine
    return controller


@pytest.mark.parametrize("fine, lol", [(500, False), (4, True)])
def test_retreat_edge_sets_no_lock_and_keeps_a_rail_lol(fine, lol):
    controller = at_retreat_edge(fine)
    controller.tick(True)
    assert controller.div_sync and controller.state == control.SYNC and not controller.settled
    for _ in range(5):
        assert controller.lol == lol and not controller.lock
        controller.tick(True)


# BANK LINGER

def test_switched_off_weight_lingers_by_cycle():
    from model.plant import Plant

    bits = [0.011, 0.023, 0.044, 0.09, 0.17, 0.35, 0.71, 1.38, 2.9, 5.6]
    table = linear_table(bits=[bit * PS for bit in bits])
    table["bank_linger"] = [0.0, 0.5, 0.1]
    params = model_params.from_dict(table)
    released = sum(bits[:9]) * PS
    assert params.switched_off(0, 511, 512) == pytest.approx(released)
    assert params.switched_off(0, 512, 511) == pytest.approx(bits[9] * PS)
    assert params.switched_off(0, 511, 1023) == 0.0

    plant = Plant(params, ring_noise=False, reference_noise=False, detector_noise=False)
    periods = [plant.step(0, code, 16, False, False)["period"] for code in (511, 512, 512, 512, 512)]
    settled = params.period(0, 512)
    assert periods[1] == pytest.approx(settled)
    assert periods[2] - settled == pytest.approx(0.5 * released)
    assert periods[3] - settled == pytest.approx(0.1 * released)
    assert periods[4] == pytest.approx(settled)

    # the reference-rate loop carries the same delay: the ring runs slow on the cycle after a carry
    trace = loop.track(params, 16, 0, 511, 40, noise=False, writes=[None] * 4)
    still = loop.track(model_params.from_dict(linear_table(bits=[bit * PS for bit in bits])), 16, 0, 511, 40,
                       noise=False, writes=[None] * 4)
    assert np.any(trace["drift"] > still["drift"] + 0.1 * released)


# PLANT AGAINST THE REFERENCE-RATE EQUATIONS

def test_plant_settles_where_the_equations_do():
    from model.plant import Plant

    params = model_params.from_dict(linear_table(beta=0.5, offset=2 * PS))
    writes = loop.manual_start(0, 520, 16)
    controller = Controller()
    plant = Plant(params, ratio=16, ring_noise=False, reference_noise=False, detector_noise=False)
    pins = [False, False]
    codes, phases = [], []
    for cycle in range(1200):
        controller.tick(pins[0], bus=writes[cycle] if cycle < len(writes) else None)
        result = plant.step(controller.coarse, controller.fine, controller.ratio, controller.inj_en,
                            controller.div_sync)
        pins = [pins[1], result["early"]]
        codes.append(controller.fine)
        phases.append(result["phase_after"])
        if cycle > 30:
            assert len(result["divided"]) == 1

    trace = loop.track(params, 16, 0, 520, 1200, noise=False)
    assert np.mean(codes[-256:]) == pytest.approx(trace["fine"][-256:].mean(), abs=0.5)
    assert np.mean(phases[-256:]) == pytest.approx(trace["phase"][-256:].mean(), abs=0.3 * PS)
    drift = 16 * np.array([params.period(0, int(code)) for code in codes[-256:]]) - T_REF
    assert drift.mean() == pytest.approx(2 * PS, abs=0.15 * PS)


def test_detector_aliases_past_half_a_reference_period():
    from model.plant import Plant

    params = model_params.from_dict(linear_table())
    plant = Plant(params, ratio=16, ring_noise=False, reference_noise=False, detector_noise=False,
                  period_shift=300 * PS / 16)
    decisions = [plant.step(0, 512, 16, False, cycle == 0)["early"] for cycle in range(9)]
    assert decisions[4] is False                 # 1.2 ns late
    assert decisions[8] is True                  # 2.4 ns late reads as early


# SUPPLY

@pytest.mark.parametrize("volts", [1e-3, -2e-3])
def test_supply_step_moves_the_drift_by_the_sensitivity(volts):
    params = model_params.from_dict(linear_table(bits=[0.0] * 10))
    trace = loop.track(params, 16, 0, 512, 20, supply=lambda time: volts, noise=False)
    assert trace["drift"][10] == pytest.approx(-16 * T_REF / 16 * 1.4 * volts, rel=1e-9)


def test_divided_counts_follow_the_synchroniser():
    edges = [0.0, 4.0, 8.0, 12.0, 16.0, 20.0]
    rises = [1.0, 2.0, 3.0, 5.0, 9.0, 9.5, 13.0]
    # edge 5 sees the edges before edge 3 (count_now) and before edge 2 (divided_count), less the
    # two that the reset synchroniser takes
    assert control.divided_counts(rises, edges, 5) == (6 - 2, 4 - 2)
    assert control.divided_counts(rises, edges, 4) == (4 - 2, 3 - 2)
    assert control.divided_counts(rises, edges, 2) == (0, 0)


def window_edge(turns, reversal):
    controller = at_retreat_edge(500)
    controller.one_sign_count = 3
    controller.window_turns = turns
    controller.early_last = not reversal
    return controller


@pytest.mark.parametrize("turns, reversal, locked", [(1, True, True), (2, False, True), (0, True, False),
                                                     (1, False, False)])
def test_lock_window_needs_two_reversals(turns, reversal, locked):
    controller = window_edge(turns, reversal)
    controller.tick(True)
    assert controller.lock == locked


def test_a_ring_slipping_60_lsb_off_at_ss_never_holds_a_false_lock():
    params = model_params.load("tests/cases/model_params_ss.json")
    coarse, fine = loop.locked_codes(params, 16)
    for index in range(8):
        trace = loop.manual_run(params, 16, coarse, fine - 60, index / 8 * params.period(coarse, fine), 900,
                                seed=1 + index)
        locked = loop.held_lock(trace)
        assert locked is None or abs(trace["fine"][-1] - fine) <= 8
