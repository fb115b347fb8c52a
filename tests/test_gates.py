"""Gate means against vb, and the preset step."""

import numpy as np
import pytest

from wimpel.gates import GateError, check_offsets, gate_offsets, next_preset, worst

PERIOD = 1e-9


def square(time, low, high, duty):
    return np.where((time % PERIOD) < duty * PERIOD, high, low)


def test_offsets_of_known_pulses():
    time = np.linspace(0, 4 * PERIOD, 40001)
    # mean of a 0.25 duty pulse from 0.2 to 1.0 V is 0.4 V, of a 0.5 duty pulse from 0.1 to 0.9 V 0.5 V
    gate_a = square(time, 0.2, 1.0, 0.25)
    gate_b = square(time, 0.1, 0.9, 0.5)
    vb = np.full_like(time, 0.45)
    offset_a, offset_b = gate_offsets(time, gate_a, gate_b, vb, PERIOD, PERIOD, 2)
    assert offset_a == pytest.approx(-0.05, abs=1e-4)
    assert offset_b == pytest.approx(0.05, abs=1e-4)


def test_offsets_need_the_whole_window():
    time = np.linspace(0, 2 * PERIOD, 101)
    flat = np.zeros_like(time)
    with pytest.raises(ValueError):
        gate_offsets(time, flat, flat, flat, PERIOD, PERIOD, 2)


@pytest.mark.parametrize("offsets", [(0.9e-3, 0.7e-3), (-0.5e-3, -0.4e-3), (0.0, 0.3e-3)])
def test_offsets_within_the_limits_pass(offsets):
    check_offsets(*offsets)
    check_offsets(*reversed(offsets))


@pytest.mark.parametrize("offsets", [(1.1e-3, 1.0e-3), (-1.2e-3, -1.0e-3), (0.2e-3, -0.2e-3), (0.5e-3, 0.9e-3)])
def test_offsets_beyond_a_limit_fail_in_either_order(offsets):
    with pytest.raises(GateError):
        check_offsets(*offsets)
    with pytest.raises(GateError):
        check_offsets(*reversed(offsets))


def test_garbled_offset_fails():
    with pytest.raises(GateError):
        check_offsets(float("nan"), 0.0)


def test_worst_keeps_its_sign_in_either_order():
    assert worst([0.2e-3, -0.7e-3, 0.5e-3]) == -0.7e-3
    assert worst([0.5e-3, -0.7e-3, 0.2e-3]) == -0.7e-3
    assert worst([-0.2e-3, 0.9e-3]) == 0.9e-3
    with pytest.raises(GateError):
        worst([])


def test_first_step_divides_by_the_expected_follow():
    # a gate 10 mV high that follows its preset by 1.035 moves down by 10/1.035 mV
    assert next_preset([(1.0, 0.010)], 1.035) == pytest.approx(1.0 - 0.010 / 1.035)
    assert next_preset([(1.0, -0.010)], 0.965) == pytest.approx(1.0 + 0.010 / 0.965)


def test_later_steps_take_the_measured_slope():
    # the mean follows the preset by 0.8: offset = 0.8 (preset - 0.95)
    history = [(1.0, 0.8 * 0.05), (0.96, 0.8 * 0.01)]
    assert next_preset(history, 1.0) == pytest.approx(0.95)


def test_a_wild_slope_falls_back_to_the_expected_one():
    history = [(1.0, 0.010), (0.99, 0.0099)]
    assert next_preset(history, 1.0) == pytest.approx(0.99 - 0.0099)
