"""Gate edges, interval levels, launch margins and bench drive of the whole-circuit benches."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dacbench  # noqa: E402
import tone  # noqa: E402

STEP = 1e-12


def square(high_from, high_to, period=1e-9, cycles=6, low=0.2, high=1.2):
    """A gate that is high from high_from to high_to in every period, with 20 ps edges."""
    time = np.arange(0, cycles * period, STEP)
    phase = np.mod(time, period)
    rise = np.clip((phase - high_from) / 20e-12, 0, 1)
    fall = np.clip((phase - high_to) / 20e-12, 0, 1)
    return time, low + (high - low) * (rise - fall)


def test_gate_edges_at_mid_swing():
    time, gate = square(100e-12, 600e-12)
    on, off = tone.gate_edges(time, gate)
    assert np.allclose(on[:3], [110e-12, 1110e-12, 2110e-12], atol=0.5e-12)
    assert np.allclose(off[:3], [610e-12, 1610e-12, 2610e-12], atol=0.5e-12)


def test_gate_edges_at_a_level_low_in_the_swing():
    time, gate = square(100e-12, 600e-12)
    on, off = tone.gate_edges(time, gate, level=0.45)
    # 0.25 of the 1 V swing: early in a rising edge, late in a falling one
    assert on[0] == pytest.approx(105e-12, abs=0.5e-12)
    assert off[0] == pytest.approx(615e-12, abs=0.5e-12)


def test_launch_margins_known_window():
    time, gate_a = square(100e-12, 600e-12)
    _, gate_b = square(600e-12, 1100e-12)
    # A is off from 610 ps to 1110 ps, B from 110 ps to 610 ps
    launch_a = np.arange(6) * 1e-9 + 700e-12
    launch_b = np.arange(6) * 1e-9 + 300e-12
    early, late = tone.launch_margins(time, gate_a, gate_b, launch_a, launch_b, 5e-9)
    assert early == pytest.approx(90e-12, abs=1e-12)
    assert late == pytest.approx(310e-12, abs=1e-12)


def test_launch_margins_worst_of_either_sub_dac_in_both_orders():
    time, gate_a = square(100e-12, 600e-12)
    _, gate_b = square(600e-12, 1100e-12)
    late_a = np.arange(6) * 1e-9 + 1000e-12
    fine_b = np.arange(6) * 1e-9 + 300e-12
    early, late = tone.launch_margins(time, gate_a, gate_b, late_a, fine_b, 5e-9)
    assert late == pytest.approx(110e-12, abs=1e-12)
    fine_a = np.arange(6) * 1e-9 + 800e-12
    late_b = np.arange(6) * 1e-9 + 500e-12
    early, late = tone.launch_margins(time, gate_a, gate_b, fine_a, late_b, 5e-9)
    assert late == pytest.approx(110e-12, abs=1e-12)


def test_launch_before_the_gate_turns_off_is_negative():
    time, gate_a = square(100e-12, 600e-12)
    _, gate_b = square(600e-12, 1100e-12)
    # A's code changes 60 ps before gate A turns off
    launch_a = np.arange(6) * 1e-9 + 550e-12
    launch_b = np.arange(6) * 1e-9 + 300e-12
    early, _ = tone.launch_margins(time, gate_a, gate_b, launch_a, launch_b, 5e-9)
    assert early == pytest.approx(-60e-12, abs=1e-12)


def test_interval_means_tell_the_phases_apart():
    time, gate = square(100e-12, 600e-12)
    value = np.where(gate > 0.7, 0.15, 0.01)
    on, off = tone.gate_edges(time, gate)
    assert tone.interval_means(time, value, on, off, 0, 5e-9) == pytest.approx(0.15)
    assert tone.interval_means(time, value, off, on, 0, 5e-9) == pytest.approx(0.01)


def test_interval_means_need_an_interval():
    time, gate = square(100e-12, 600e-12)
    on, off = tone.gate_edges(time, gate)
    with pytest.raises(dacbench.BenchError):
        tone.interval_means(time, gate, on, off, 10e-9, 11e-9)


def test_gate_lines_steer_the_code_to_out_p():
    lines = dacbench.gate_lines("a", [0.0, 1e-9], [1, 126], 1.2).split("\n")
    sources = {line.split()[0]: line for line in lines if line.startswith("V")}
    # code 1: binary cell 0 to out_p, so its sw_p is low and its sw_n high, and then the reverse for 126
    assert sources["Va_p0"].startswith("Va_p0 a_p0_src 0 pwl(0 0 1e-09 0 1.03e-09 1.2)")
    assert sources["Va_n0"].startswith("Va_n0 a_n0_src 0 pwl(0 1.2 1e-09 1.2 1.03e-09 0)")
    # code 126 turns on all seven unary cells and binary cells 1 to 3
    assert sources["Va_p10"].endswith("1.03e-09 0)")
    assert sources["Va_p1"].endswith("1.03e-09 0)")


def test_values_reads_meas_lines_and_refuses_none():
    text = "idd_avg             =  -1.234e-02 from=  1e-09 to=  2e-09\nvb = 7.5e-01\nbroken = failed\n"
    found = dacbench.values(text)
    assert found["idd_avg"] == pytest.approx(-1.234e-02)
    assert found["vb"] == pytest.approx(0.75)
    with pytest.raises(dacbench.BenchError):
        dacbench.need(found, "broken")


def test_emit_refuses_a_non_finite_figure(capsys):
    with pytest.raises(dacbench.BenchError):
        dacbench.emit(sfdr_dbc=float("nan"))
