import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

VDD = 0.7
PERIOD = loop.T_REF / loop.N_RATIO
STEP = 1e-12


def knots_to_table(stop, **signals):
    time = np.arange(0.0, stop, STEP)
    table = {"time": time}
    for name, (knot_times, knot_values) in signals.items():
        table[name] = np.interp(time, knot_times, knot_values)
    return table


def square(rises, width, low, high, rise_time=15e-12):
    """Knots of a pulse train whose rising 50% crossings fall exactly on rises."""
    times, values = [0.0], [low]
    for rise in rises:
        times += [rise - rise_time / 2, rise + rise_time / 2, rise + width - rise_time / 2, rise + width + rise_time / 2]
        values += [low, high, high, low]
    return np.array(times), np.array(values)


def ring_knots(crossings):
    """Knots of N3 - N2 rising through zero exactly at the given crossings."""
    times, values = [], []
    for crossing in crossings:
        times += [crossing - PERIOD / 4, crossing + PERIOD / 4]
        values += [-VDD, VDD]
    return np.array(times), np.array(values)


# PULSE PHASES IN LOCK

def locked_table(after_ps, drift_ps, pulses=8, centre_ps=45.0):
    """A ring set after_ps late of each reference edge by its pulse, then drifting drift_ps a cycle."""
    edges = 2e-9 + loop.T_REF * np.arange(pulses)
    crossings = list(edges[0] - PERIOD * np.arange(8, 0, -1) + (after_ps - drift_ps) * 1e-12)
    for edge in edges:
        crossings += list(edge + after_ps * 1e-12 + np.arange(16) * (PERIOD + drift_ps * 1e-12 / 16))
    stop = edges[-1] + loop.T_REF
    ref = square(edges, loop.T_REF / 2, 0.0, VDD)
    pulse = square(edges + (centre_ps - 10) * 1e-12, 20e-12, 0.0, VDD, 4e-12)
    table = knots_to_table(stop, **{"v(ref)": ref, "v(n3)": ring_knots(crossings), "v(pulse)": pulse})
    table["v(n2)"] = np.zeros_like(table["time"])
    return table


def phases(table, guard=loop.correction.GUARD):
    edges = loop.reference_edges(table, VDD, 2, 5)
    return loop.pulse_phases(table, VDD, ("v(n2)", "v(n3)"), edges, loop.pulse_aim(table, VDD, "v(pulse)", edges),
                             guard)


@pytest.mark.parametrize("after_ps, drift_ps", [(3.0, 2.0), (-1.5, 4.0)])
def test_pulse_phases_in_lock(after_ps, drift_ps):
    before, after = phases(locked_table(after_ps, drift_ps))
    assert before.size == after.size == 4
    assert np.allclose(before, (after_ps + drift_ps) * 1e-12, atol=0.02e-12)
    assert np.allclose(after, after_ps * 1e-12, atol=0.02e-12)


def test_pulse_phases_with_a_wide_guard():
    # the settling run leaves out the crossings up to 140 ps ahead of each edge
    before, after = phases(locked_table(3.0, 2.0), guard=140e-12)
    assert np.allclose(before, 5e-12, atol=0.02e-12)
    assert np.allclose(after, 3e-12, atol=0.02e-12)


def test_pulse_aim():
    table = locked_table(3.0, 2.0, centre_ps=45.0)
    assert loop.pulse_aim(table, VDD, "v(pulse)", loop.reference_edges(table, VDD, 2, 5)) == pytest.approx(
        45e-12, abs=0.05e-12)


def test_pulse_phases_needs_pulses():
    table = locked_table(3.0, 2.0)
    table["v(pulse)"] = np.zeros_like(table["time"])
    with pytest.raises(SystemExit):
        phases(table)


def test_pulse_phases_needs_the_edges():
    with pytest.raises(SystemExit):
        phases(locked_table(3.0, 2.0, pulses=4))


# RING PHASE MODEL

def curve(null=40e-12, beta=0.5):
    phase = null + np.linspace(-60e-12, 40e-12, 11)
    return dict(phase=phase, correction=beta * (phase - null), null=null, ref_lag=1e-12)


def test_ring_phase_window():
    # REF crosses at 2 ns + 7.5 ps + 1 ps, the domain opens 85 ps before the null's 40 ps
    fields = loop.ring_phase_fields(dict(period_center=251e-12, period_per_lsb=30e-15, fine_center=480), curve(),
                                    2e-9)
    window_end = 2e-9 + 8.5e-12 - 85e-12
    assert fields["domain_start_ps"] == "-85.000000"
    assert float(fields["window_start"].rstrip("p")) == pytest.approx((window_end - 4e-12) * 1e12)
    assert float(fields["hold_start"].rstrip("p")) == pytest.approx((window_end - 6e-12) * 1e12)
    assert float(fields["window_phase"]) == pytest.approx((window_end / 250e-12) % 1.0)


def test_ring_phase_table_is_flat_outside():
    points = [float(x) for x in loop.ring_phase_fields(
        dict(period_center=250e-12, period_per_lsb=30e-15, fine_center=480), curve(), 2e-9)["correction_table"]
        .split(",")]
    x, y = points[0::2], points[1::2]
    assert x[0] == -loop.CURVE_END_PS and x[-1] == loop.CURVE_END_PS
    assert y[0] == pytest.approx(-30.0) and y[1] == pytest.approx(-30.0)
    assert y[-1] == pytest.approx(20.0) and y[-2] == pytest.approx(20.0)
    assert all(b > a for a, b in zip(x, x[1:]))


def test_model_curve_error():
    measured = curve()
    before = np.array([30e-12, 45e-12])
    exact = before - 0.5 * (before - 40e-12)
    assert loop.model_curve_error(before, exact, measured) == pytest.approx(0.0, abs=1e-18)
    # a correction of the wrong sign or twice the size is caught
    assert loop.model_curve_error(before, before + 0.5 * (before - 40e-12), measured) == pytest.approx(10e-12)
    assert loop.model_curve_error(before, before - (before - 40e-12), measured) == pytest.approx(5e-12)


# OFFSET AND CODE

def test_lock_offset_both_ways():
    # beta 0.4 and 2 ps of drift: the ring is 5 ps late of the null before the pulse and 3 ps after
    null, beta = 40e-12, 0.4
    found = loop.lock_offset(np.full(4, 45e-12), np.full(4, 43e-12), np.full(4, 2e-12), null, beta)
    assert found["offset"] == pytest.approx(3e-12)
    assert found["phase_before"] == pytest.approx(5e-12)
    assert found["from_drift"] == pytest.approx(3e-12)
    assert found["difference"] == pytest.approx(0.0, abs=1e-18)


def test_lock_offset_early_ring():
    found = loop.lock_offset(np.array([35e-12]), np.array([37e-12]), np.array([-2e-12]), 40e-12, 0.4)
    assert found["offset"] == pytest.approx(-3e-12)
    assert found["from_drift"] == pytest.approx(-3e-12)


def test_code_for_offset():
    # 3 ps of offset at beta 0.4 is 2 ps of drift a cycle, 5 LSB at 25 fs a period and 16 periods
    assert loop.code_for_offset(450, 3e-12, 0.4, 25e-15) == pytest.approx(455.0)
    assert loop.code_for_offset(450, -3e-12, 0.4, 25e-15) == pytest.approx(445.0)


# SETTLING RUN HELD AFTER LOCK

def test_hold_end():
    table = knots_to_table(200e-9, **{"v(lock)": (np.array([0, 100e-9, 100.01e-9, 200e-9]), np.array([0, 0, VDD, VDD]))})
    assert loop.hold_end(table, VDD) == pytest.approx(100.005e-9 + loop.HOLD_CYCLES * loop.T_REF, abs=2e-12)
    table["v(lock)"] = np.zeros_like(table["time"])
    assert loop.hold_end(table, VDD) == np.inf


def test_hold_lines_end_test():
    lines = loop.hold_lines(VDD, 720e-9).splitlines()
    assert lines[0] == "stop when v(lock) > 0.3500"
    assert lines[2].endswith(f"+ {loop.HOLD_CYCLES * loop.T_REF:.6e}")
    assert "resume" in lines and lines[-1] == "end"


# WHOLE LOOP FIGURES

def whole_table(code=455, lock_cycle=10, drift_ps=1.5, spur_dbc=-40.0, current_ma=2.0, cycles=46):
    edges = 2e-9 + loop.T_REF * np.arange(cycles)
    inj_en = (np.array([0, 1e-9, 1.01e-9, 1.0]), np.array([0, 0, VDD, VDD]))   # rises ahead of the first edge
    crossings = []
    for index, edge in enumerate(edges[:-1]):
        start = edge + (30e-12 * (1 - index / lock_cycle) if index < lock_cycle else 0.0) + 1e-12
        crossings += list(start + np.arange(16) * (PERIOD + drift_ps * 1e-12 / 16))
    stop = edges[-1] + 0.5e-9
    knots = ring_knots(crossings)
    table = knots_to_table(stop, **{"v(ref)": square(edges, loop.T_REF / 2, 0.0, VDD), "v(xcore.n3)": knots,
                                    "v(inj_en)": inj_en})
    table["v(xcore.n3)"] = table["v(xcore.n3)"] / 2 + VDD / 2
    time = table["time"]
    depth = 2 * 10 ** (spur_dbc / 20)
    table["v(clkout)"] = VDD / 2 * (1 + 0.5 * (1 + depth * np.cos(2 * np.pi * loop.F_REF * time))
                                    * np.sin(2 * np.pi * loop.TARGET_GHZ * 1e9 * time))
    table["i(vdd)"] = np.full_like(time, -current_ma * 1e-3)
    table["v(lock)"] = np.full_like(time, VDD)
    for bit in range(loop.FINE_BITS):
        table[f"v(fine{bit})"] = np.full_like(time, VDD * ((code >> bit) & 1))
    return table


def test_whole_figures():
    found = loop.whole_figures(whole_table(), VDD)
    assert found["fine_settled"] == 455
    assert found["residual_ps"] == pytest.approx(1.5, abs=0.02)
    assert found["spur_dbc"] == pytest.approx(-40.0, abs=0.5)
    assert found["power_mw"] == pytest.approx(1.4, rel=1e-3)
    assert found["lock_flag"] == 1
    # the phase is within 5 ps of its final mean from cycle 9 on, the first injected edge is cycle 0
    assert found["lock_ns"] == pytest.approx(9 * loop.T_REF * 1e9, abs=1e-3)


def test_whole_figures_without_lock():
    table = whole_table(lock_cycle=60)
    with pytest.raises(SystemExit):
        loop.whole_figures(table, VDD)


def test_whole_figures_short_run():
    with pytest.raises((SystemExit, ValueError)):
        loop.whole_figures(whole_table(cycles=20), VDD)


# DIVIDER DELAY

def divider_table(rise_ps, fall_ps):
    crossings = 1e-9 + PERIOD * np.arange(40)
    counted = crossings[[10, 26]]
    divclk = square(counted + rise_ps * 1e-12, 2e-9, 0.0, VDD, 10e-12)
    divclkb = square(counted + fall_ps * 1e-12, 2e-9, VDD, 0.0, 10e-12)
    table = knots_to_table(crossings[-1], **{"v(n3)": ring_knots(crossings), "v(divclk)": divclk,
                                             "v(divclkb)": divclkb})
    table["v(n2)"] = np.zeros_like(table["time"])
    return table


def test_divider_delay_to_divclk_and_to_the_pair():
    table = divider_table(75.0, 72.0)
    assert loop.divider_delay(table, VDD, 0.0, "test") == pytest.approx(75e-12, abs=0.05e-12)
    assert loop.divider_delay(table, VDD, 0.0, "test", complement="v(divclkb)") == pytest.approx(73.5e-12,
                                                                                                abs=0.05e-12)


def test_divider_delay_needs_two_edges():
    with pytest.raises(SystemExit):
        loop.divider_delay(divider_table(75.0, 72.0), VDD, 8e-9, "test")


# INJECTED CROSSING AT THE DIVIDER'S INPUT

def injected_table(free_ps=28.0, injected_ps=25.0, null_ps=40.0, afters_ps=(-2.0, 2.0, 0.5)):
    """Ring crossings on the line after each pulse, the divider's input stage firing free_ps after a free
    crossing and injected_ps after the first crossing of each pulse."""
    edges = 6e-9 + loop.T_REF * np.arange(len(afters_ps))
    crossings, fired = [], []
    for edge, after in zip(edges, afters_ps):
        first = edge + (null_ps + after) * 1e-12
        crossings += list(first + PERIOD * np.arange(16))
        fired += [first + injected_ps * 1e-12] + list(first + PERIOD * np.arange(1, 16) + free_ps * 1e-12)
    lead = crossings[0] - PERIOD * np.arange(16, 0, -1)
    crossings = list(lead) + crossings
    fired = list(lead + free_ps * 1e-12) + fired
    stop = edges[-1] + loop.T_REF
    table = knots_to_table(stop, **{"v(ref)": square(edges, loop.T_REF / 2, 0.0, VDD),
                                    "v(n3)": ring_knots(crossings),
                                    "v(divck)": square(np.array(fired), 60e-12, 0.0, VDD, 4e-12)})
    table["v(n2)"] = np.zeros_like(table["time"])
    return dict(table=table, period=PERIOD, null=null_ps * 1e-12, aim=45e-12)


def test_injected_divider_shift():
    assert loop.injected_divider_shift(injected_table(), VDD) == pytest.approx(3e-12, abs=0.05e-12)
    # an injected crossing that fires later than a free one gives a negative shift
    assert loop.injected_divider_shift(injected_table(injected_ps=30.0), VDD) == pytest.approx(-2e-12, abs=0.05e-12)


def test_injected_divider_shift_needs_both_sides():
    with pytest.raises(SystemExit):
        loop.injected_divider_shift(injected_table(afters_ps=(3.0, 5.0, 4.0)), VDD)


# STAIRCASE TO THE DETECTOR'S BALANCE

def staircase(start=500, calls_search=(False, False, True, True, False), step=10):
    """Codes, calls and stages a cycle as the controller makes them, from its calls in the search."""
    codes, calls, stages = [start, start], [False, calls_search[0]], [loop.START, loop.START]
    code = start
    for index, call in enumerate(calls_search):
        code += 1 if call else -1
        if index + 1 < len(calls_search):
            codes.append(code)
            calls.append(calls_search[index + 1])
            stages.append(loop.SEARCH)
    reversals = [codes[cycle] for cycle in range(2, len(codes)) if calls[cycle] != calls[cycle - 1]]
    held = (sum(reversals) + 1) // 2
    for stage, code, count in ((loop.HOLD, held, 5), (loop.UP, held + step, 4), (loop.DOWN, held - step, 4)):
        codes += [code] * count
        calls += [stage == loop.DOWN] * count
        stages += [stage] * count
    return np.array(codes), np.array(calls), np.array(stages)


def test_walk_finds_the_mean_of_the_reversals():
    # down from 500 to 498, where the call turns early, up to 500, where it turns late again
    codes, calls, stages = staircase()
    found = loop.walk(codes, calls, stages)
    assert found["balance"] == 499.0 and found["held_code"] == 499
    assert found["search_cycles"] == 5
    assert found["start"].tolist() == [0, 1]
    assert found["hold"].tolist() == [6, 7, 8, 9, 10]
    assert found["up"].tolist() == [11, 12, 13, 14] and found["down"].tolist() == [15, 16, 17, 18]


def test_walk_rounds_half_up_in_both_directions():
    # reversals at 503 then 500, and at 497 then 500: means 501.5 and 498.5
    up = loop.walk(*staircase(calls_search=(True, True, True, False, False, False, True)))
    assert up["balance"] == 501.5 and up["held_code"] == 502
    down = loop.walk(*staircase(calls_search=(False, False, False, True, True, True, False)))
    assert down["balance"] == 498.5 and down["held_code"] == 499


def test_walk_rejects_a_step_against_the_call():
    codes, calls, stages = staircase()
    codes[3] = codes[2] + 1
    with pytest.raises(SystemExit):
        loop.walk(codes, calls, stages)


def test_walk_rejects_a_wrong_held_code():
    codes, calls, stages = staircase()
    codes[stages == loop.HOLD] += 1
    with pytest.raises(SystemExit):
        loop.walk(codes, calls, stages)


def test_walk_needs_the_balance():
    codes, calls, stages = staircase()
    with pytest.raises(SystemExit):
        loop.walk(codes[:6], calls[:6], stages[:6])
    stages = stages.copy()
    stages[6:] = loop.FAILED
    with pytest.raises(SystemExit):
        loop.walk(codes, calls, stages)
    with pytest.raises(SystemExit):
        loop.walk(codes[:-1], calls, stages)


def test_after_first():
    assert loop.after_first(np.array([6, 7, 8, 9, 10])).tolist() == [7, 8, 9, 10]


def test_stop_after():
    lines = loop.stop_after("finished", VDD, 1.5e-9, 200e-9).splitlines()
    assert lines[0] == "stop when v(finished) > 0.3500"
    assert lines[2].endswith("+ 1.500000e-09")
    assert lines[3].endswith("1.999990e-07")
