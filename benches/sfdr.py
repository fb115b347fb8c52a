"""Detector sweep for the trim code, then the tone near 0.445 fs at that code and at one more."""

import re
import sys

import numpy as np

import dacbench as bench
import tone
from wimpel.sweep import SweepError, image_null, interpolate_null, search_code
from wimpel.waveform import mean_over_periods, pulse_of, read_raw_last, read_wrdata

FIRST_CODES = (64, 192)
SECOND_TONE_STEP = 16
# Each point continues from the full state of a short run, taken where both
# bench clocks are flat, so that no start-up cycle disturbs the filter.
STATE_AT = 4.75e-9
PHASE = STATE_AT % bench.PERIOD
# From the replay's preset the reading moved by up to 0.84 mV and decayed with
# the ladder's slowest mode (about 10 ns). At 30 ns it was within 0.07 mV of
# its value at 40 ns at every corner, a tenth of a trim code.
READ_NS = 30
REPLAY_NS = 150
SETTLED = 50e-6
FILTER_NODES = ("v(xdut.xfilt.", "v(xdut.xcmp.", "v(xdut.lp_p)", "v(xdut.lp_n)")
DRIVEN = re.compile(r"_src\)$|^v\((vdd|pd|chop|cmp_clk|trim\d)\)$")


def static_codes(corner):
    """A at full scale and B at zero, as in a calibration at power-up."""
    return bench.static_gate_lines("a", 127, corner.vdd), bench.static_gate_lines("b", 0, corner.vdd)


def clock_from_phase():
    """The bench clock, continued from PHASE into its period, where clk_p is low."""
    rise = bench.PERIOD - bench.CLOCK_EDGE / 2 - PHASE
    high = bench.DUTY * bench.PERIOD - bench.CLOCK_EDGE
    if not 0 < rise < bench.PERIOD / 2:
        raise bench.BenchError("the state is not taken while clk_p is low")
    edges = f"{rise:.6g} {bench.CLOCK_EDGE:.6g} {bench.CLOCK_EDGE:.6g} {high:.6g} {bench.PERIOD:.6g}"
    return "\n".join([
        f"Vclkp clkp_src 0 pulse(0 {{vdd}} {edges})",
        f"Vclkn clkn_src 0 pulse({{vdd}} 0 {edges})",
        f"Rclkp clkp_src clk_p {bench.CLOCK_SOURCE_OHM}",
        f"Rclkn clkn_src clk_n {bench.CLOCK_SOURCE_OHM}",
    ])


def ic_lines(values):
    names = [f"{name}={value:.7g}" for name, value in values.items()]
    return "\n".join(".ic " + " ".join(names[i:i + 8]) for i in range(0, len(names), 8))


def run_state(corner, code, preset):
    """Driver means, the last driver period and the full state at STATE_AT, from a short run."""
    name = f"drivers_{code}"
    body = "\n".join([
        bench.whole_circuit(corner, *static_codes(corner), code, preset=preset),
        bench.ladder_preset(corner.vdd, bench.DRIVER_DUTY, bench.DRIVER_DUTY),
        f".tran 5p {STATE_AT:.6g} {STATE_AT - 2 * bench.PERIOD:.6g} 10p",
        ".control", "run",
        f"wrdata {name}.txt v(xdut.drv_a) v(xdut.drv_b)",
        "set filetype=ascii",
        f"write {name}.raw",
        ".endc",
    ])
    bench.ngspice(corner, name, body)
    state = read_raw_last(corner.folder / f"{name}.raw")
    if abs(state["time"] - STATE_AT) > 1e-15:
        raise bench.BenchError(f"{name} ended at {state['time']:g} s")
    record = read_wrdata(corner.folder / f"{name}.txt", vectors=2)
    # ngspice's meas avg runs on to the next output point, which on a driver
    # edge put up to 3 mV into a mean, so the means of the last period are taken from the record
    start = STATE_AT - bench.PERIOD
    means = [mean_over_periods(record.time, values, start, bench.PERIOD, 1) for values in record.values]
    return means, record, state


def replay(corner, code, means, record):
    """The filter and comparator alone, fed the recorded drivers until they repeat, in both chop states.

    Gives each chop state's filter nodes at the phase of the full state. The
    replay is only a preset: the reading itself is made on the whole circuit.
    Each driver is replayed as a trapezoid with its recorded levels, edges
    and exact mean, which keeps ngspice's breakpoints to four a period.
    """
    sources = []
    for side, values in (("a", record.values[0]), ("b", record.values[1])):
        pulse = pulse_of(record.time, values, STATE_AT - bench.PERIOD, bench.PERIOD)
        sources.append(f"Vdrv{side} drv_{side} 0 {pulse.source()}")
    level = {("xs", "p"): means[0], ("xs", "n"): means[1], ("xw", "p"): means[1], ("xw", "n"): means[0]}
    presets = {}
    for (instance, side), value in level.items():
        for node in ("mid", "second"):
            presets[f"v({instance}.{node}_{side})"] = value
        presets[f"v({instance}_{side})"] = value
    name = f"replay_{code}"
    body = "\n".join([
        "Vdd vdd 0 {vdd}", "Vpd pd 0 0", "Vcmpclk cmp_clk 0 0", "Vchops chop_s 0 0", "Vchopw chop_w 0 {vdd}",
        *sources,
        "xs vdd 0 pd drv_a drv_b chop_s xs_p xs_n duty_filter",
        "xcs vdd 0 pd cmp_clk xs_p xs_n cmp_s strongarm",
        "xw vdd 0 pd drv_a drv_b chop_w xw_p xw_n duty_filter",
        "xcw vdd 0 pd cmp_clk xw_p xw_n cmp_w strongarm",
        ic_lines(presets),
        f".tran 5p {REPLAY_NS}n {REPLAY_NS - 2}n 50p",
        ".control", "run",
        "let straight = v(xs_p) - v(xs_n)",
        f"meas tran drift_before avg straight from={REPLAY_NS - 2}n to={REPLAY_NS - 1}n",
        f"meas tran drift_after avg straight from={REPLAY_NS - 1}n to={REPLAY_NS}n",
        "set filetype=ascii",
        f"write {name}.raw",
        ".endc",
    ])
    before, after = bench.need(bench.values(bench.ngspice(corner, name, body)), "drift_before", "drift_after")
    # a filter still moving by 10 uV a period has not reached its own steady state
    if abs(after - before) > 10e-6:
        raise bench.BenchError(f"{name}: the filter still moves by {abs(after - before) * 1e6:.1f} uV a period")
    state = read_raw_last(corner.folder / f"{name}.raw")
    nodes = {}
    for chop, instance in ((False, "xs"), (True, "xw")):
        nodes[chop] = {}
        for key, value in state.items():
            for inner, outer in ((f"v({instance}.", "v(xdut.xfilt."), (f"v(xc{instance[1]}.", "v(xdut.xcmp.")):
                if key.startswith(inner) and "#" not in key:
                    nodes[chop][outer + key[len(inner):]] = value
            if key == f"v({instance}_p)":
                nodes[chop]["v(xdut.lp_p)"] = value
            elif key == f"v({instance}_n)":
                nodes[chop]["v(xdut.lp_n)"] = value
    return nodes


def filter_output(corner, code, state, filter_nodes, chop):
    """Mean differential filter output in one chop state on the whole circuit, continued from the full state."""
    kept = {key: value for key, value in state.items()
            if key.startswith("v(") and "#" not in key and not DRIVEN.search(key) and not key.startswith(FILTER_NODES)}
    kept.update(filter_nodes)
    name = f"detector_{code}_{'swapped' if chop else 'straight'}"
    body = "\n".join([
        bench.supplies(), clock_from_phase(), *static_codes(corner), bench.trim_lines(code, corner.vdd),
        f"Vchop chop 0 {'{vdd}' if chop else 0}", "Vcmpclk cmp_clk 0 0", bench.dut(),
        ic_lines(kept),
        ".save v(xdut.lp_p) v(xdut.lp_n)",
        f".tran 5p {READ_NS}n {READ_NS - 4}n 10p",
        ".control", "run",
        "let lp_diff = v(xdut.lp_p) - v(xdut.lp_n)",
        f"meas tran lp_before avg lp_diff from={READ_NS - 4}n to={READ_NS - 2}n",
        f"meas tran lp avg lp_diff from={READ_NS - 2}n to={READ_NS}n",
        ".endc",
    ])
    before, level = bench.need(bench.values(bench.ngspice(corner, name, body)), "lp_before", "lp")
    if abs(level - before) > SETTLED:
        raise bench.BenchError(f"{name}: the filter output still moves by {abs(level - before) * 1e6:.0f} uV in 2 ns")
    return level


def sweep(corner, preset):
    """Null of the chopped filter output over the trim code, and the output skew of one code.

    The driver means at FIRST_CODES place the null and give the slope. At the
    code nearest that null the filter's differential output is read in both
    chop states on the whole circuit, and the null is moved from that code by
    the reading over the slope. The filter's gain over the driver means
    (about 1.04) changes the result by a few hundredths of a code there.
    The applied code is the one that dac_cal's two passes commit for the
    nulls of the two chop states, an odd code within a code of the null.
    Returns the null, the applied code, whether the search clipped, the
    output skew per code, and the filter reading in V.
    """
    duty = {}
    for code in FIRST_CODES:
        means, _, _ = run_state(corner, code, preset)
        duty[code] = means[0] - means[1]
    near = int(np.clip(round(interpolate_null(duty)), 1, 254))
    means, record, state = run_state(corner, near, preset)
    duty[near] = means[0] - means[1]
    nodes = replay(corner, near, means, record)
    straight = filter_output(corner, near, state, nodes[False], chop=False)
    swapped = filter_output(corner, near, state, nodes[True], chop=True)
    reading = (straight - swapped) / 2
    codes = sorted(duty)
    slope = np.polyfit(codes, [duty[code] for code in codes], 1)[0]
    if slope <= 0:
        raise bench.BenchError(f"the driver duty falls with the trim code ({slope:.3g} V a code)")
    null = near - reading / slope
    code, clipped = search_code(near - straight / slope, near + swapped / slope)
    # skew is half the hold-time difference, and each code moves only drv_a's width
    skew_per_code = slope / corner.vdd * bench.PERIOD / 2
    return null, code, clipped, skew_per_code, reading


corner = bench.Corner()
preset = bench.gate_preset(corner, 128)
if len(sys.argv) > 1:
    figures, _ = tone.run(corner, "sfdr", tone_bin=57, trim_code=int(sys.argv[1]), preset=preset)
    bench.emit(**figures)
    sys.exit()

try:
    null, code, clipped, skew_per_code, reading = sweep(corner, preset)
except SweepError as error:
    raise bench.BenchError(f"detector sweep: {error}")
figures, spectrum = tone.run(corner, "sfdr", tone_bin=57, trim_code=code, preset=preset)
other = code + SECOND_TONE_STEP if code + SECOND_TONE_STEP <= 255 else code - SECOND_TONE_STEP
_, other_spectrum = tone.run(corner, "sfdr_second", tone_bin=57, trim_code=other, preset=preset)
output_null = image_null({code: spectrum.image, other: other_spectrum.image})
bench.emit(**figures, sweep_null_code=null, filter_reading_mv=reading * 1e3, output_null_code=output_null, clipped=int(clipped),
           skew_per_code_ps=skew_per_code * 1e12,
           detector_offset_ps=abs(output_null - null) * skew_per_code * 1e12)
