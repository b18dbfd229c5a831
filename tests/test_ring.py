import sys
from pathlib import Path

import pytest

sys.path.append(str(Path(__file__).resolve().parent.parent / "benches"))
from ring import lag_lsb, mean_period_ps  # noqa: E402


def test_known_period():
    crossings = [0.1e-9 + k * 250e-12 for k in range(20)]
    assert mean_period_ps(crossings, 10) == pytest.approx(250.0, rel=1e-9)
    assert mean_period_ps(crossings, 10) != pytest.approx(125.0, rel=0.1)


def test_reads_the_last_periods():
    # a start-up period of 300 ps, then 250 ps
    crossings = [0.0, 300e-12] + [300e-12 + k * 250e-12 for k in range(1, 12)]
    assert mean_period_ps(crossings, 10) == pytest.approx(250.0, rel=1e-9)
    assert mean_period_ps(crossings, 12) == pytest.approx((300 + 11 * 250) / 12, rel=1e-9)


def test_too_few_crossings_fail():
    with pytest.raises(ValueError):
        mean_period_ps([0.0, 250e-12, 500e-12], 10)
    with pytest.raises(ValueError):
        mean_period_ps([], 1)


def test_crossings_out_of_order_fail():
    crossings = [k * 250e-12 for k in range(12)]
    crossings[5], crossings[6] = crossings[6], crossings[5]
    with pytest.raises(ValueError):
        mean_period_ps(crossings, 10)


def crossings_at(rates_ghz, window_s):
    """Rising crossings of a ring that runs at each rate for one window in turn."""
    times, now = [], 0.0
    for rate in rates_ghz:
        end = now + window_s
        while now < end - 1e-15:
            times.append(now)
            now += 1e-9 / rate
        now = end
    return times


def test_lag_signs_by_hold():
    # the ring runs 1 LSB fast on the hold at 512 and 2 LSB slow on the first hold back at 511
    static = {511: 4.0000, 512: 3.9996}
    crossings = crossings_at([4.0, 4.0, 3.9992, 4.0, 4.0], 4e-9)
    errors = lag_lsb(crossings, (511, 512, 511, 511, 511), 4e-9, static, 0.0004)
    assert errors == pytest.approx([1.0, -2.0, 0.0, 0.0], abs=0.05)


def test_lag_needs_crossings():
    static = {511: 4.0, 512: 3.9996}
    crossings = crossings_at([4.0, 4.0], 4e-9)
    with pytest.raises(ValueError):
        lag_lsb(crossings, (511, 512, 511), 4e-9, static, 0.0004)
    with pytest.raises(KeyError):
        lag_lsb(crossings_at([4.0] * 3, 4e-9), (511, 513, 511), 4e-9, static, 0.0004)
