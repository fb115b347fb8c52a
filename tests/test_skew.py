import numpy as np
import pytest

from wimpel.skew import gain_mismatch, hold_fractions, skew_ps
from wimpel.waveform import WaveformError, crossings, mean_over_periods

PERIOD = 1e-9


def run_means(hold_a, a_high, a_low, b_high, b_low, offset=0.0):
    hold_b = 1 - hold_a
    return hold_a * a_high + hold_b * b_low + offset, hold_a * a_low + hold_b * b_high + offset


@pytest.mark.parametrize("hold_a, expected", [(0.51, 10.0), (0.49, -10.0), (0.5, 0.0)])
def test_skew_from_known_hold_times(hold_a, expected):
    # A 1 % stronger than B, and an offset common to both runs
    a_high, a_low, b_high, b_low = 0.1515, -0.1515, 0.1485, -0.1485
    means = run_means(hold_a, a_high, a_low, b_high, b_low, offset=0.004)
    result = skew_ps(*means, swing_a=a_high - a_low, swing_b=b_high - b_low)
    assert result == pytest.approx(expected, abs=1e-9)


def test_gain_mismatch_alone_is_not_skew():
    means = run_means(0.5, 0.16, -0.14, 0.14, -0.16)
    assert skew_ps(*means, swing_a=0.30, swing_b=0.30) == pytest.approx(0, abs=1e-9)
    means = run_means(0.5, 0.153, -0.153, 0.147, -0.147)
    assert skew_ps(*means, swing_a=0.306, swing_b=0.294) == pytest.approx(0, abs=1e-9)


def test_hold_fractions_add_to_one():
    fa, fb = hold_fractions(0.0031, -0.0029, 0.302, 0.298)
    assert fa + fb == pytest.approx(1)
    assert fa > fb


def test_gain_mismatch():
    assert gain_mismatch(0.303, 0.297) == pytest.approx(0.02)
    assert gain_mismatch(0.297, 0.303) == pytest.approx(-0.02)


@pytest.mark.parametrize("swing_a, swing_b", [(0.0, 0.3), (0.3, -0.3), (float("nan"), 0.3)])
def test_bad_swings_raise(swing_a, swing_b):
    with pytest.raises(ValueError):
        skew_ps(0.0, 0.0, swing_a, swing_b)


def interleaved(level_a, level_b, hold_a, edge=20e-12, periods=6, delay=130e-12):
    """Output that A holds for hold_a of each period and B for the rest, with linear edges."""
    points_time = []
    points_value = []
    for period in range(-1, periods + 1):
        start = delay + period * PERIOD
        hand_over = start + hold_a * PERIOD
        points_time += [start - edge / 2, start + edge / 2, hand_over - edge / 2, hand_over + edge / 2]
        points_value += [level_b, level_a, level_a, level_b]
    return np.array(points_time), np.array(points_value)


@pytest.mark.parametrize("skew", [5.0, -3.0])
def test_skew_from_waveforms(skew):
    hold_a = 0.5 + skew * 1e-12 / PERIOD
    a_high, a_low, b_high, b_low = 0.1512, -0.1508, 0.1493, -0.1489
    means = []
    for level_a, level_b in ((a_high, b_low), (a_low, b_high)):
        time, value = interleaved(level_a, level_b, hold_a)
        means.append(mean_over_periods(time, value, 0.77e-9, PERIOD, 4))
    result = skew_ps(*means, swing_a=a_high - a_low, swing_b=b_high - b_low)
    assert result == pytest.approx(skew, abs=0.01)


def test_mean_over_whole_periods():
    time = np.linspace(0, 10e-9, 1001)
    value = 0.2 + np.sin(2 * np.pi * time / PERIOD)
    assert mean_over_periods(time, value, 1.234e-9, PERIOD, 5) == pytest.approx(0.2, abs=1e-4)
    with pytest.raises(WaveformError):
        mean_over_periods(time, value, 6e-9, PERIOD, 5)


def test_crossings_of_a_triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(crossings(time, value, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(crossings(time, value, 0.25, "fall"), [1.75])
    assert np.allclose(crossings(time, value, 0.25), [0.25, 1.75, 2.25])
