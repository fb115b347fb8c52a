"""Last point of an ASCII raw file."""

import numpy as np
import pytest

from wimpel.waveform import WaveformError, mean_over_periods, pulse_of, read_raw_last, repeating_source, thin

# a two-point ASCII raw file as ngspice writes it, whose last point is the known answer
STATE_RAW = "\n".join([
    "Title: * a short run",
    "Date: Sun Dec 20 04:44:09  2026",
    "Plotname: Transient Analysis",
    "Flags: real",
    "No. Variables: 3",
    "No. Points: 2",
    "Variables:",
    "\t0\ttime\ttime",
    "\t1\tv(a)\tvoltage",
    "\t2\ti(vdd)\tcurrent",
    "Values:",
    " 0\t0.000000000000000e+00",
    "\t1.200000000000000e+00",
    "\t-1.000000000000000e-03",
    " 1\t1.000000000000000e-09",
    "\t6.000000000000000e-01",
    "\t-2.500000000000000e-03",
]) + "\n"


@pytest.fixture
def state_raw(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(STATE_RAW)
    return path


def test_last_point_by_name(state_raw):
    state = read_raw_last(state_raw)
    assert state == {"time": 1e-9, "v(a)": 0.6, "i(vdd)": -2.5e-3}


@pytest.mark.parametrize("cut", [
    lambda text: text.replace("No. Points: 2", "No. Points: 3"),
    lambda text: text.replace(" 1\t1.0", " 0\t1.0"),
    lambda text: text.replace("6.000000000000000e-01", "six"),
    lambda text: text.replace("Values:", "Binary:"),
    lambda text: text.rsplit("\n", 3)[0],
    lambda text: "",
])
def test_garbled_raw_files_fail(tmp_path, cut):
    path = tmp_path / "garbled.raw"
    path.write_text(cut(STATE_RAW))
    with pytest.raises(WaveformError):
        read_raw_last(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_raw_last(tmp_path / "none.raw")


def trapezoid(time, low, high, rise_at, rise, fall_at, fall, period):
    phase = np.mod(time, period)
    up = np.clip((phase - rise_at) / rise, 0, 1)
    down = np.clip((phase - fall_at) / fall, 0, 1)
    shape = up - down if fall_at > rise_at else up - down + 1
    return low + (high - low) * np.clip(shape, 0, 1)


@pytest.mark.parametrize("rise_at, fall_at", [(0.2e-9, 0.75e-9), (0.6e-9, 0.1e-9)])
def test_pulse_of_a_trapezoid(rise_at, fall_at):
    period = 1e-9
    time = np.linspace(0, 3e-9, 30001)
    value = trapezoid(time, 0.1, 1.2, rise_at, 30e-12, fall_at, 50e-12, period)
    pulse = pulse_of(time, value, 1e-9, period)
    starts_high = fall_at < rise_at
    assert (pulse.first, pulse.second) == pytest.approx((1.2, 0.1) if starts_high else (0.1, 1.2), abs=1e-6)
    first_edge, lead, trail = (fall_at, 50e-12, 30e-12) if starts_high else (rise_at, 30e-12, 50e-12)
    assert pulse.delay == pytest.approx(first_edge, abs=1e-13)
    assert (pulse.lead, pulse.trail) == pytest.approx((lead, trail), abs=1e-13)
    flat = ((rise_at - fall_at) % period if starts_high else (fall_at - rise_at)) - lead
    assert pulse.width == pytest.approx(flat, abs=1e-13)
    assert pulse.source().startswith("pulse(")


def test_pulse_keeps_the_mean_of_a_rounded_edge():
    period = 1e-9
    time = np.linspace(0, 2e-9, 20001)
    value = np.tanh(np.sin(2 * np.pi * time / period) * 8)
    pulse = pulse_of(time, value, 0.1e-9, period)
    grid = np.linspace(0, period, 100001)
    rebuilt = trapezoid(grid, pulse.first, pulse.second, pulse.delay, pulse.lead,
                        pulse.delay + pulse.lead + pulse.width, pulse.trail, period)
    assert np.trapezoid(rebuilt, grid) / period == pytest.approx(
        mean_over_periods(time, value, 0.1e-9, period, 1), abs=1e-4)


@pytest.mark.parametrize("value", [np.ones(101), np.sin(2 * np.pi * 3 * np.linspace(0, 1e-9, 101))])
def test_pulse_refuses_flat_or_busy_records(value):
    with pytest.raises(WaveformError):
        pulse_of(np.linspace(0, 1e-9, 101), value, 0.0, 1e-9)


def test_thin_keeps_the_corners_of_a_trapezoid():
    time = np.linspace(0, 1e-9, 1001)
    value = trapezoid(time, 0.0, 1.2, 0.3e-9, 50e-12, 0.7e-9, 40e-12, 1e-9)
    kept = thin(time, value, 1e-3)
    # the top sits at 1.2 to within rounding from point 350, so its first rounded point may join the corners
    assert {0, 300, 350, 700, 740, 1000} <= set(kept) and len(kept) <= 7


@pytest.mark.parametrize("height", [1.0, -1.0])
def test_thin_drops_a_point_only_within_tolerance(height):
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, height, 0.0])
    assert list(thin(time, value, 0.99)) == [0, 1, 2]
    assert list(thin(time, value, 1.01)) == [0, 2]


def test_thin_stays_within_tolerance_of_a_sine():
    time = np.linspace(0, 1e-9, 2001)
    value = np.sin(2 * np.pi * time / 1e-9)
    coarse, fine = thin(time, value, 1e-3), thin(time, value, 1e-4)
    assert len(coarse) < len(fine) < len(time)
    for kept, tolerance in ((coarse, 1e-3), (fine, 1e-4)):
        assert np.max(np.abs(np.interp(time, time[kept], value[kept]) - value)) <= tolerance


@pytest.mark.parametrize("time, value, tolerance", [
    (np.linspace(0, 1, 11), np.zeros(10), 0.1),
    (np.array([0.0, 2.0, 1.0]), np.zeros(3), 0.1),
    (np.linspace(0, 1, 11), np.zeros(11), 0.0),
])
def test_thin_refuses_a_garbled_record(time, value, tolerance):
    with pytest.raises(WaveformError):
        thin(time, value, tolerance)


def test_repeating_source_keeps_the_mean_and_starts_from_zero():
    period = 1e-9
    time = np.linspace(0, 3e-9, 30001)
    value = trapezoid(time, 0.0, 1.2, 0.2e-9, 30e-12, 0.7e-9, 50e-12, period)
    source = repeating_source(time, value, 1e-9, 2 * period, 1e-4)
    assert source.startswith("pwl(") and source.endswith(") r=0")
    numbers = np.array(source[4:-5].split(), dtype=float)
    moments, levels = numbers[0::2], numbers[1::2]
    assert moments[0] == 0 and moments[-1] == pytest.approx(2 * period)
    assert np.trapezoid(levels, moments) / (2 * period) == pytest.approx(
        mean_over_periods(time, value, 1e-9, period, 2), abs=1e-4)


def test_repeating_source_needs_the_whole_window():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(WaveformError):
        repeating_source(time, np.zeros(101), 0.5e-9, 1e-9, 1e-4)
