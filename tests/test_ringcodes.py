import math
import sys
from pathlib import Path

import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))
from ringcodes import (bits, crossing_times, fine_on_line, frequency_ghz, last_at_or_above, read_wave,  # noqa: E402
                       walk_to_target)


def sampled(wave, period_s, cycles, step_s=1e-12, phase=0.3):
    count = round(cycles * period_s / step_s)
    times = [i * step_s for i in range(count)]
    return times, [wave(2 * math.pi * (t / period_s + phase)) for t in times]


def sine(angle):
    return 0.35 + 0.35 * math.sin(angle)


def square(angle):
    # 20% rise and fall, so the crossing falls between samples as on a ring node
    x = (angle / (2 * math.pi)) % 1.0
    if x < 0.1:
        return 0.7 * x / 0.1
    if x < 0.5:
        return 0.7
    if x < 0.6:
        return 0.7 * (0.6 - x) / 0.1
    return 0.0


# FREQUENCY

@pytest.mark.parametrize("wave", [sine, square])
@pytest.mark.parametrize("period_ps", [250.0, 137.3, 434.0])
def test_known_period(wave, period_ps):
    times, values = sampled(wave, period_ps * 1e-12, 12)
    f = frequency_ghz(times, values, 0.35)
    assert f == pytest.approx(1e3 / period_ps, rel=1e-3)


def test_factor_of_two_is_caught():
    times, values = sampled(sine, 250e-12, 12)
    assert frequency_ghz(times, values, 0.35) == pytest.approx(4.0, rel=1e-3)
    assert frequency_ghz(times, values, 0.35) != pytest.approx(8.0, rel=0.1)
    assert frequency_ghz(times, values, 0.35) != pytest.approx(2.0, rel=0.1)


def test_only_rising_crossings_count():
    times, values = sampled(square, 250e-12, 6, phase=0.0)
    crossings = crossing_times(times, values, 0.35)
    assert len(crossings) == 6
    for crossing in crossings:
        assert (crossing / 250e-12) % 1.0 == pytest.approx(0.05, abs=0.01)


def test_start_skips_early_cycles():
    slow_times, slow_values = sampled(sine, 500e-12, 4)
    fast_times, fast_values = sampled(sine, 250e-12, 12)
    times = slow_times + [slow_times[-1] + 1e-12 + t for t in fast_times]
    values = slow_values + fast_values
    assert frequency_ghz(times, values, 0.35, start=2.1e-9) == pytest.approx(4.0, rel=1e-3)


def test_too_few_cycles_fail():
    times, values = sampled(sine, 250e-12, 3)
    with pytest.raises(ValueError):
        frequency_ghz(times, values, 0.35)


def test_flat_node_fails():
    times = [i * 1e-12 for i in range(3000)]
    with pytest.raises(ValueError):
        frequency_ghz(times, [0.7] * len(times), 0.35)


def test_unequal_lengths_fail():
    times, values = sampled(sine, 250e-12, 8)
    with pytest.raises(ValueError):
        crossing_times(times, values[:-1], 0.35)


def test_time_going_backwards_fails():
    times, values = sampled(sine, 250e-12, 8)
    crossing = crossing_times(times, values, 0.35)[2]
    index = next(i for i, t in enumerate(times) if t > crossing)
    times[index] = times[index - 1] - 1e-12
    with pytest.raises(ValueError):
        crossing_times(times, values, 0.35)


# WAVE FILE

def test_read_wave(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.000000e+00  3.5e-01\n 1.0e-12  3.6e-01\n")
    assert read_wave(path) == ([0.0, 1e-12], [0.35, 0.36])


@pytest.mark.parametrize("text", ["", "0.0 0.35 0.1\n", "0.0 volts\n"])
def test_garbled_wave_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wave(path)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wave(tmp_path / "none.txt")


# CODE SEARCH

def test_bits():
    assert bits(5, 6) == [1, 0, 1, 0, 0, 0]
    with pytest.raises(ValueError):
        bits(64, 6)
    with pytest.raises(ValueError):
        bits(-1, 6)


@pytest.mark.parametrize("target", [7.9, 6.0, 4.0, 2.05])
def test_bisection_finds_last_code_above(target):
    def frequency(code):
        return 8.0 / (1 + code / 16)  # falls with the code, as a bank does

    calls = []
    code = last_at_or_above(lambda c: calls.append(c) or frequency(c), target, 0, 63)
    assert frequency(code) >= target > frequency(code + 1)
    assert len(calls) <= 6


def test_bisection_ends_below_the_rails():
    assert last_at_or_above(lambda c: 1.0, 4.0, 0, 63) == -1
    assert last_at_or_above(lambda c: 9.0, 4.0, 0, 63) == 63


# WALK FROM A GUESS

def falling_bank(code):
    return 4.4 / (1 + code / 1000)  # 4.0 GHz lies between codes 100 and 101


@pytest.mark.parametrize("guess", [96, 100, 101, 105])
def test_walk_agrees_with_bisection(guess):
    calls = []
    code = walk_to_target(lambda c: calls.append(c) or falling_bank(c), 4.0, guess, 1023)
    assert code == last_at_or_above(falling_bank, 4.0, 0, 1023) == 100
    assert len(calls) == abs(guess - 100) + 1 + (guess <= 100)


def test_walk_ends_at_the_rails():
    assert walk_to_target(lambda c: 1.0, 4.0, 3, 1023) == -1
    assert walk_to_target(lambda c: 9.0, 4.0, 1020, 1023) == 1023


def test_walk_fails_far_from_the_guess():
    with pytest.raises(RuntimeError):
        walk_to_target(falling_bank, 4.0, 300, 1023)
    with pytest.raises(RuntimeError):
        walk_to_target(falling_bank, 4.0, 40, 1023, most=16)


# FINE CODE FROM THE PERIOD LINE

def linear_ring(period_at_zero_ns=0.2, ns_per_code=25e-6):
    """A ring whose period grows by 25 fs a fine code, as at 4 GHz; the coarse code is ignored."""
    runs = []

    def ring(coarse, fine):
        runs.append(fine)
        return 1 / (period_at_zero_ns + ns_per_code * fine)
    return ring, runs


# 4.0 GHz would need code 2000 on this ring, so the code stops at the top of the bank.
@pytest.mark.parametrize("target_ghz, expected", [(4.0, 1023), (1 / 0.2125, 500), (1 / 0.2075, 300), (1 / 0.21275, 510)])
def test_fine_on_line_finds_the_code(target_ghz, expected):
    ring, runs = linear_ring()
    fine, f_ghz = fine_on_line(target_ghz, ring, 0)
    assert fine == expected
    assert f_ghz == pytest.approx(ring(0, expected))
    assert len(runs) == 4   # mid-scale, the second point and the code, then the check above


def test_fine_on_line_steps_towards_the_target():
    ring, runs = linear_ring()
    fine_on_line(1 / 0.2075, ring, 0)     # faster than mid-scale: lower codes
    assert runs[1] == 512 - 256
    ring, runs = linear_ring()
    fine_on_line(1 / 0.2250, ring, 0)     # slower: higher codes
    assert runs[1] == 512 + 256


def test_fine_on_line_fails_on_a_falling_period():
    with pytest.raises(RuntimeError):
        fine_on_line(4.0, lambda coarse, fine: 4.0 + 1e-4 * fine, 0)
