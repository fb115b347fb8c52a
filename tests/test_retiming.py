"""Code change after switch-off, step residues and data margin of the retimed sub-DACs."""

import numpy as np
import pytest

from wimpel.retiming import code_after_off, data_margin, overlaps, residue_figures, step_residues
from wimpel.waveform import WaveformError

STEP = 1e-12
PERIOD = 1e-9


def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def multiplexer_gate(cycles=4):
    """High from 100 ps to 600 ps of every period, 20 ps edges, between 0.1 V and 1.1 V."""
    time = np.arange(0, cycles * PERIOD, STEP)
    phase = np.mod(time, PERIOD)
    return time, 0.1 + (ramp(phase, 100e-12, 20e-12, 0, 1) - ramp(phase, 600e-12, 20e-12, 0, 1))


def switch_gate(time, falls, rises, vdd=1.2, edge=20e-12):
    """Starts high; falls through mid-rail at each time in falls, rises through it at each time in rises."""
    level = np.full_like(time, vdd)
    for when in falls:
        level -= vdd * np.clip((time - when + edge / 2) / edge, 0, 1)
    for when in rises:
        level += vdd * np.clip((time - when + edge / 2) / edge, 0, 1)
    return level


def test_code_after_off_known_gap():
    time, gate = multiplexer_gate()
    # the gate falls through 0.6 V at 610 ps; the switch gate falls 50 ps later, its partner rises later still
    falling = switch_gate(time, [1.66e-9], [])
    rising = 1.2 - switch_gate(time, [1.75e-9], [])
    assert code_after_off(time, gate, 0.6, [falling, rising], 1.2) == pytest.approx(50e-12, abs=1e-12)


def test_code_after_off_takes_the_earliest_of_several_gates_in_either_order():
    time, gate = multiplexer_gate()
    late = switch_gate(time, [1.69e-9], [])
    early = switch_gate(time, [2.65e-9], [])
    assert code_after_off(time, gate, 0.6, [late, early], 1.2) == pytest.approx(40e-12, abs=1e-12)
    assert code_after_off(time, gate, 0.6, [early, late], 1.2) == pytest.approx(40e-12, abs=1e-12)


def test_code_change_while_the_switch_is_on_is_negative():
    time, gate = multiplexer_gate()
    # a switch gate falling at 1.5 ns, while the multiplexer gate is high until 1.61 ns
    during = switch_gate(time, [1.5e-9], [])
    assert code_after_off(time, gate, 0.6, [during], 1.2) == pytest.approx(-110e-12, abs=1e-12)


def test_code_after_off_needs_a_change():
    time, gate = multiplexer_gate()
    with pytest.raises(WaveformError):
        code_after_off(time, gate, 0.6, [np.full_like(time, 1.2)], 1.2)
    with pytest.raises(WaveformError):
        code_after_off(time, np.full_like(time, 1.1), 0.6, [switch_gate(time, [1.5e-9], [])], 1.2)


def test_step_residues_of_known_steps():
    # a fall from 0.15 to -0.15 that is 1 % short, then a rise that overshoots by 2 %
    codes = [127, 127, 0, 0, 127, 127]
    levels = [np.nan, 0.15, -0.147, -0.15, 0.156, 0.15]
    found = step_residues(levels, codes)
    assert found == {(2, "fall"): pytest.approx(0.01), (4, "rise"): pytest.approx(-0.02)}


def test_step_residues_need_levels_and_steps():
    codes = [127, 127, 0, 0]
    with pytest.raises(WaveformError):
        step_residues([np.nan, np.nan, -0.147, -0.15], codes)
    with pytest.raises(WaveformError):
        step_residues([0.15, 0.15, 0.15, 0.15], [127, 127, 127, 127])
    with pytest.raises(WaveformError):
        step_residues([0.15, 0.15], codes)


def test_residue_figures_pick_the_worst_in_both_orders():
    small = {(2, "fall"): 0.001}
    large = {(4, "fall"): -0.004}
    assert residue_figures(small, large) == (pytest.approx(0.004), pytest.approx(0.005))
    assert residue_figures(large, small) == (pytest.approx(0.004), pytest.approx(0.005))


def test_residue_figures_compare_like_steps_only():
    with pytest.raises(WaveformError):
        residue_figures({(2, "fall"): 0.001}, {(4, "rise"): 0.001})
    with pytest.raises(WaveformError):
        residue_figures({}, {(4, "rise"): 0.001})


def test_data_margin_known_window():
    # data changes at 0 and 1 ns with 30 ps edges, the capture runs from 400 ps to 450 ps
    margin = data_margin([400e-12], [450e-12], [0.0, 1e-9], 30e-12)
    assert margin == pytest.approx(370e-12)
    # the same capture near the next change leaves less after it than before
    assert data_margin([900e-12], [950e-12], [0.0, 1e-9], 30e-12) == pytest.approx(50e-12)


def test_data_margin_worst_capture_in_both_orders():
    changes = [0.0, 1e-9, 2e-9]
    assert data_margin([400e-12, 1900e-12], [450e-12, 1950e-12], changes, 30e-12) == pytest.approx(50e-12)
    assert data_margin([1400e-12, 900e-12], [1450e-12, 950e-12], changes, 30e-12) == pytest.approx(50e-12)


def test_change_inside_a_capture_is_negative():
    assert data_margin([990e-12], [1020e-12], [0.0, 1e-9], 30e-12) < 0


def test_data_margin_refuses_garbled_captures():
    with pytest.raises(WaveformError):
        data_margin([400e-12], [350e-12], [0.0, 1e-9], 30e-12)
    with pytest.raises(WaveformError):
        data_margin([400e-12, 1400e-12], [450e-12], [0.0, 1e-9], 30e-12)
    with pytest.raises(WaveformError):
        data_margin([400e-12], [450e-12], [1e-9], 30e-12)


def test_overlaps_of_known_crossovers():
    time = np.linspace(0, 4e-9, 40001)
    # incoming rises through 0.5 at 1.0 and 3.0 ns, outgoing falls through it 130 ps later
    incoming = np.where((time % 2e-9) >= 1e-9, 1.0, 0.0)
    outgoing = np.where(((time - 0.13e-9) % 2e-9) >= 1e-9, 0.0, 1.0)
    found = overlaps(time, incoming, outgoing, 0.5)
    assert found == pytest.approx([0.13e-9, 0.13e-9], abs=1e-12)
    # roles swapped: the inverted outgoing gate rises at 1.13 ns and the inverted incoming one next falls at 3 ns
    assert overlaps(time, 1 - outgoing, 1 - incoming, 0.5) == pytest.approx([1.87e-9], abs=1e-12)


def test_overlaps_leave_out_early_rises_and_need_a_fall():
    time = np.linspace(0, 4e-9, 40001)
    incoming = np.where((time % 2e-9) >= 1e-9, 1.0, 0.0)
    outgoing = np.where(((time - 0.13e-9) % 2e-9) >= 1e-9, 0.0, 1.0)
    assert len(overlaps(time, incoming, outgoing, 0.5, after=2e-9)) == 1
    with pytest.raises(WaveformError):
        overlaps(time, incoming, np.ones_like(time), 0.5)
