"""Transistor figures for the real-number model: gain match, skew and trim step, comparator offset, duty filter."""

import os
import re

import numpy as np

import dacbench as bench
from wimpel.model_inputs import duty_skew_ps, line, null_code, output_skew_ps, ripple, settling_time, swings
from wimpel.skew import gain_mismatch
from wimpel.spectrum import cell_states
from wimpel.waveform import WaveformError, mean_over_periods, read_wrdata

PERIOD = bench.PERIOD
FULL_SCALE = 127
MID_CODE = 128
TRIM_CODES = (64, 192)

# DC run: four held-clock states, then three running periods for the driver duty
RUNNING = 3
STATE_TIME = 100e-12
LEVEL_TOLERANCE = 20e-6
DUTY_GUESS = 0.6

# Retimer storage nodes at t = 0, each with whether it follows the data bit
# or its inverse: master output m, slave outputs y_p and y_n.
RETIMER_NODES = (("m", False), ("y_p", True), ("y_n", False))

# skew runs
SKEW_START = 2
SKEW_PERIODS = 2
SETTLED_PS = 0.3
# Driver duty per trim code, used once to preset the gate of the first skew
# run; the second run takes the slope measured by the first.
DUTY_PER_CODE = 0.46e-3
GATE_TOLERANCE = 5e-3
# a second run starts from the first one's gate means
PRESET_RUNS = 2
# A gate's mean moves by about 1.035 of a change in its preset when it starts
# high and by 0.965 when it starts low (typical and slow runs), because the
# switches add gate capacitance while they are on.
GATE_FOLLOWS_HIGH = 1.035
GATE_FOLLOWS_LOW = 0.965

# comparator offset search
SEARCH_RANGE = 0.04
SEARCH_STEPS = 13
SOURCE_OHM = 60e3
SOURCE_CAP = 50e-15

# duty filter
# first section: 6 kohm of rppd behind about 1 kohm of chopper, into 600 fF
FIRST_SECTION_TAU = 7e3 * 600e-15
WIDTH_DIFFERENCE = 20e-12
DRIVER_EDGE = 40e-12
DRIVER_OHM = 5
SWAP = 30e-9
AFTER_SWAP = 100e-9
STROBE_PHASE = 0.25e-9
SETTLE_TOLERANCE = 0.3e-3
RIPPLE_PERIODS = 10


def ic_values(line_text):
    """Node voltages of an .ic line, by the node's last name."""
    found = {name: float(value) for name, value in re.findall(r"v\([\w.]*?(\w+)\)=(\S+)", line_text)}
    if not {"ga", "gb", "vb"} <= found.keys():
        raise bench.BenchError(f"the gate preset is incomplete: {line_text}")
    return found


def gate_ic(ga, gb, vb):
    return f".ic v(xdut.xmux.ga)={ga:.4f} v(xdut.xmux.gb)={gb:.4f} v(xdut.xmux.vb)={vb:.4f}"


def retimer_ic(vdd, code_a, code_b):
    """Retimer storage nodes and switch gates holding a code, for the operating point.

    At t = 0 the slave of A and the master of B are opaque, so their nodes
    would float in the operating point and the first capture edges would then
    kick vcas_a and vcas_b by some 300 mV, which takes nanoseconds to recover.
    """
    nodes = []
    for side, code in (("a", code_a), ("b", code_b)):
        for cell, bit in enumerate(cell_states(code)):
            nodes += [f"v(xdut.xret{side}.x{cell}.{node})={vdd * (bit if follows else 1 - bit):g}"
                      for node, follows in RETIMER_NODES]
            nodes += [f"v(xdut.{side}_p{cell})={vdd * (1 - bit):g}", f"v(xdut.{side}_n{cell})={vdd * bit:g}"]
    return ".ic " + " ".join(nodes)


def checked(text):
    """A log in which every preset found its node."""
    if "IC on non-existent node" in text:
        raise bench.BenchError("a preset names a node that the circuit does not have (retimer changed?)")
    return text


# DC levels

def dc_run(corner, gates):
    """Output levels with the clock held, A then B on the output at full scale + and -, then a few running periods.

    Each held state is an operating point with the retimers and gates preset,
    run for a few steps. The running periods give the driver averages and
    gate offsets at mid code that the skew runs need for their presets.
    """
    vdd = corner.vdd
    # Both sub-DACs see the same on and off gate levels, because a higher off
    # level leaks more of the other sub-DAC into the output at fast (0.08 %).
    on, off, vb = gates["ga"], gates["gb"], gates["vb"]
    fall = bench.DUTY * PERIOD - bench.CLOCK_EDGE / 2
    low = (1 - bench.DUTY) * PERIOD - bench.CLOCK_EDGE
    edges = f"{fall:.6g} {bench.CLOCK_EDGE:.6g} {bench.CLOCK_EDGE:.6g} {low:.6g} {PERIOD:.6g}"
    nodes = []
    for side in ("a", "b"):
        for cell in range(bench.CELLS):
            for node, follows in RETIMER_NODES:
                level = f"bit_{side}" if follows else f"(1-bit_{side})"
                nodes.append(f"v(xdut.xret{side}.x{cell}.{node})={{vdd*{level}}}")
            nodes += [f"v(xdut.{side}_p{cell})={{vdd*(1-bit_{side})}}", f"v(xdut.{side}_n{cell})={{vdd*bit_{side}}}"]
    states = {"a_high": (1, 1, 1, 0), "b_low": (0, 0, 1, 0), "a_low": (1, 1, 0, 1), "b_high": (0, 0, 0, 1)}
    control = []
    for name, (first, second, bit_a, bit_b) in states.items():
        control += [f"alterparam first={first}", f"alterparam second={second}",
                    f"alterparam bit_a={bit_a}", f"alterparam bit_b={bit_b}", "reset",
                    f"tran 10p {STATE_TIME:g} 0 20p",
                    "let vout = v(out_p) - v(out_n)",
                    f"meas tran {name}_early avg vout from=0 to={STATE_TIME / 2:g}",
                    f"meas tran {name} avg vout from={STATE_TIME / 2:g} to={STATE_TIME:g}"]
    stop = RUNNING * PERIOD
    control += ["alterparam first=1", "alterparam second=0", "alterparam bit_a=1", "alterparam bit_b=0", "reset",
                f"tran 5p {stop:g} 0 10p",
                "wrdata model_running.txt v(xdut.drv_a) v(xdut.drv_b) v(xdut.xmux.ga) v(xdut.xmux.gb)"]
    body = "\n".join([
        ".param first=1 second=1 bit_a=1 bit_b=0",
        bench.supplies(),
        f"Vclkp clkp_src 0 pulse({{vdd*first}} {{vdd*second}} {edges})",
        f"Vclkn clkn_src 0 pulse({{vdd*(1-first)}} {{vdd*(1-second)}} {edges})",
        f"Rclkp clkp_src clk_p {bench.CLOCK_SOURCE_OHM}",
        f"Rclkn clkn_src clk_n {bench.CLOCK_SOURCE_OHM}",
        *(f"V{side}{cell} {side}{cell} 0 {{vdd*bit_{side}}}" for side in ("a", "b") for cell in range(bench.CELLS)),
        bench.trim_lines(MID_CODE, vdd), "Vchop chop 0 0", "Vcmpclk cmp_clk 0 0", bench.dut(),
        f".ic v(xdut.xmux.ga)={{first*{on:.4f} + (1-first)*{off:.4f}}} "
        f"v(xdut.xmux.gb)={{first*{off:.4f} + (1-first)*{on:.4f}}} v(xdut.xmux.vb)={vb:.4f}",
        ".ic " + " ".join(nodes),
        bench.ladder_preset(vdd, DUTY_GUESS, DUTY_GUESS),
    ])
    body = "\n".join([
        body, bench.nodeset(corner, body),
        ".save v(out_p) v(out_n) v(xdut.drv_a) v(xdut.drv_b) v(xdut.xmux.ga) v(xdut.xmux.gb)",
        ".control", *control, ".endc",
    ])
    found = bench.values(checked(bench.ngspice(corner, "model_dc", body)))
    levels = {}
    for name in states:
        early, level = bench.need(found, f"{name}_early", name)
        if abs(level - early) > LEVEL_TOLERANCE:
            raise bench.BenchError(f"{name} moved by {(level - early) * 1e6:.1f} uV within its held state")
        levels[name] = level

    # The first periods after the operating point run long at slow, so only the last one is used.
    record = read_wrdata(corner.folder / "model_running.txt", vectors=4)
    start = (RUNNING - 1) * PERIOD
    drive_a, drive_b, gate_a, gate_b = (mean_over_periods(record.time, values, start, PERIOD, 1)
                                        for values in record.values)
    running = {"mean_a": drive_a, "mean_b": drive_b, "gate_a": gate_a, "gate_b": gate_b}
    return (levels["a_high"], levels["a_low"], levels["b_high"], levels["b_low"]), running


# skew and driver duty with the clock running

def skew_run(corner, trim_code, preset, duty_a, duty_b):
    """Mean differential output, driver means and gate means over whole periods, A at 127 and B at 0."""
    name = f"model_skew_{trim_code}"
    stop = (SKEW_START + SKEW_PERIODS) * PERIOD
    body = "\n".join([
        bench.whole_circuit(corner, bench.static_gate_lines("a", FULL_SCALE, corner.vdd),
                            bench.static_gate_lines("b", 0, corner.vdd), trim_code, preset=preset),
        bench.ladder_preset(corner.vdd, duty_a, duty_b),
        retimer_ic(corner.vdd, FULL_SCALE, 0),
        ".save v(out_p) v(out_n) v(xdut.drv_a) v(xdut.drv_b) v(xdut.xmux.ga) v(xdut.xmux.gb)",
        f".tran 5p {stop:.6g} 0 10p",
        ".control", "run",
        "let vout = v(out_p) - v(out_n)",
        f"wrdata {name}.txt vout v(xdut.drv_a) v(xdut.drv_b) v(xdut.xmux.ga) v(xdut.xmux.gb)",
        ".endc",
    ])
    checked(bench.ngspice(corner, name, body))
    record = read_wrdata(corner.folder / f"{name}.txt", vectors=5)
    starts = [(SKEW_START + index) * PERIOD for index in range(SKEW_PERIODS)]
    means = np.array([[mean_over_periods(record.time, values, begin, PERIOD, 1) for begin in starts]
                      for values in record.values])
    return means


def skew_figures(corner, levels, running, gates):
    """Output skew and driver duty at two trim codes, with the gates preset to their running averages.

    dacbench.gate_preset takes one driver duty cycle for every corner and trim
    code, so the gates can start tens of millivolts off their running means,
    which their bias takes a microsecond to remove. The offsets seen in the DC
    run's running periods, and the change of drv_a's duty with the code, are
    taken out here.
    """
    a_high, a_low, b_high, b_low = levels
    vdd = corner.vdd
    ga0, gb0, vb = gates["ga"], gates["gb"], gates["vb"]
    offset_a, offset_b = running["gate_a"] - vb, running["gate_b"] - vb
    duty_mid, duty_b = running["mean_a"] / vdd, running["mean_b"] / vdd

    output, duty = {}, {}
    slope = DUTY_PER_CODE
    for trim_code in TRIM_CODES:
        duty_a = duty_mid + slope * (trim_code - MID_CODE)
        shift_a = (offset_a + bench.COUPLING * vdd * (duty_a - duty_mid)) / GATE_FOLLOWS_HIGH
        preset_a, preset_b = ga0 - shift_a, gb0 - offset_b / GATE_FOLLOWS_LOW
        for _ in range(PRESET_RUNS):
            means = skew_run(corner, trim_code, gate_ic(preset_a, preset_b, vb), duty_a, duty_b)
            vout, drive_a, drive_b, gate_a, gate_b = means
            missed = (gate_a.mean() - vb, gate_b.mean() - vb)
            if max(map(abs, missed)) <= GATE_TOLERANCE:
                break
            preset_a -= missed[0] / GATE_FOLLOWS_HIGH
            preset_b -= missed[1] / GATE_FOLLOWS_LOW
        else:
            raise bench.BenchError(f"gate means at trim code {trim_code} are {missed[0] * 1e3:.1f} and "
                                   f"{missed[1] * 1e3:.1f} mV off vb after {PRESET_RUNS} presets")
        per_output = [output_skew_ps(value, a_high, b_low) for value in vout]
        per_duty = [duty_skew_ps(mean_a, mean_b, vdd) for mean_a, mean_b in zip(drive_a, drive_b)]
        for label, values in (("output skew", per_output), ("driver duty", per_duty)):
            if np.ptp(values) > SETTLED_PS:
                raise bench.BenchError(f"{label} at trim code {trim_code} moves by {np.ptp(values):.3g} ps "
                                       "from one period to the next")
        output[trim_code] = output_skew_ps(vout.mean(), a_high, b_low)
        duty[trim_code] = duty_skew_ps(drive_a.mean(), drive_b.mean(), vdd)
        slope = (drive_a.mean() / vdd - duty_mid) / (trim_code - MID_CODE)

    low, high = TRIM_CODES
    step, raw = line(low, output[low], high, output[high])
    output_null = null_code(low, output[low], high, output[high])
    duty_null = null_code(low, duty[low], high, duty[high])
    return {
        "skew_raw_ps": raw + step * MID_CODE,
        "trim_step_ps": step,
        "output_null_code": output_null,
        "duty_null_code": duty_null,
        "null_offset_ps": (duty_null - output_null) * step,
    }


# comparator offset

def comparator_offset(corner, common_mode):
    """Differential input at which the StrongARM's decision turns, by a binary search on single strobes.

    Each strobe is the first one from reset, because the kickback of an earlier
    decision takes about 9 ns to leave the 60 kohm source and biases the next.
    """
    body = "\n".join([
        f".param vd=0 vcm={common_mode:.4f}",
        "Vdd vdd 0 {vdd}", "Vpd pd 0 0",
        "Vip ip_src 0 {vcm + vd/2}", "Vin in_src 0 {vcm - vd/2}",
        f"Rip ip_src in_p {SOURCE_OHM:g}", f"Rin in_src in_n {SOURCE_OHM:g}",
        f"Cip in_p 0 {SOURCE_CAP:g}", f"Cin in_n 0 {SOURCE_CAP:g}",
        "Vclk cmp_clk 0 pwl(0 0 2n 0 2.05n {vdd})",
        "Xcmp vdd 0 pd cmp_clk in_p in_n cmp strongarm",
        "Ccmp cmp 0 5f",
        ".tran 2p 4n 0 20p",
        ".control",
        f"let low = -{SEARCH_RANGE:g}",
        f"let high = {SEARCH_RANGE:g}",
        "let undecided = 0",
        "let step = 0",
        f"while step < {SEARCH_STEPS}",
        "  let mid = (low + high) / 2",
        "  alterparam vd = $&mid",
        "  reset",
        "  run",
        "  let decided = v(cmp)[length(v(cmp)) - 1] / v(vdd)[0]",
        "  set s_decided = \"$&decided\"",
        "  setplot const",
        "  let undecided = undecided + (abs($s_decided - 0.5) < 0.4)",
        "  if $s_decided > 0.5",
        "    let high = mid",
        "  else",
        "    let low = mid",
        "  end",
        "  let step = step + 1",
        "end",
        "let offset_mv = 1000 * (low + high) / 2",
        "echo \"offset_mv = $&offset_mv\"",
        "echo \"undecided = $&undecided\"",
        ".endc",
    ])
    found = bench.values(bench.ngspice(corner, "model_comparator", body))
    offset_mv, undecided = bench.need(found, "offset_mv", "undecided")
    if undecided:
        raise bench.BenchError(f"{undecided:g} strobes of the offset search left cmp between the rails")
    if abs(offset_mv) > 0.95 * SEARCH_RANGE * 1e3:
        raise bench.BenchError(f"the offset search ended at the edge of its range ({offset_mv:.2f} mV)")
    return offset_mv


# duty filter

def first_section_level(rise, width, vdd):
    """Level of a first filter section at t = 0 in the periodic state, for a driver high from rise for width each period.

    The section is taken as a single RC pole. Presetting it at its mean
    instead starts a differential transient of about 20 mV at the comparator
    input that takes some 50 ns to leave the ladder.
    """
    fall = rise + width
    if fall <= PERIOD:
        edges, levels = [0.0, rise, fall, PERIOD], [0.0, vdd, 0.0]
    else:
        edges, levels = [0.0, fall - PERIOD, rise, PERIOD], [vdd, 0.0, vdd]
    decay = lambda duration: np.exp(-duration / FIRST_SECTION_TAU)
    reached = 0.0
    for begin, end, level in zip(edges[:-1], edges[1:], levels):
        reached = level + (reached - level) * decay(end - begin)
    return reached / (1 - decay(PERIOD))


def filter_run(corner, duty):
    """Chop swap on the duty filter with the comparator as its load, drivers 10 ps of skew apart."""
    vdd = corner.vdd
    width_a = duty * PERIOD - WIDTH_DIFFERENCE / 2
    width_b = duty * PERIOD + WIDTH_DIFFERENCE / 2
    flat = lambda width: width - DRIVER_EDGE
    delay_a, delay_b = 0.1e-9, 0.1e-9 + PERIOD / 2
    stop = SWAP + AFTER_SWAP
    # B is high across t = 0, so its source is written from its falling edge
    # and the first period carries the whole pulse.
    fall_b = delay_b + DRIVER_EDGE / 2 + width_b - PERIOD
    first_a = first_section_level(delay_a + DRIVER_EDGE / 2, width_a, vdd)
    first_b = first_section_level(delay_b + DRIVER_EDGE / 2, width_b, vdd)
    ladder = (f".ic v(xfilt.mid_p)={first_a:.4f} v(xfilt.mid_n)={first_b:.4f} "
              f"v(xfilt.second_p)={vdd * width_a / PERIOD:.4f} v(xfilt.second_n)={vdd * width_b / PERIOD:.4f} "
              f"v(lp_p)={vdd * width_a / PERIOD:.4f} v(lp_n)={vdd * width_b / PERIOD:.4f}")
    body = "\n".join([
        "Vdd vdd 0 {vdd}", "Vpd pd 0 0", "Vclk cmp_clk 0 0",
        f"Va drv_a_src 0 pulse(0 {{vdd}} {delay_a:g} {DRIVER_EDGE:g} {DRIVER_EDGE:g} {flat(width_a):.6g} {PERIOD:g})",
        f"Vb drv_b_src 0 pulse({{vdd}} 0 {fall_b - DRIVER_EDGE / 2:.6g} {DRIVER_EDGE:g} {DRIVER_EDGE:g} "
        f"{flat(PERIOD - width_b):.6g} {PERIOD:g})",
        f"Ra drv_a_src drv_a {DRIVER_OHM}", f"Rb drv_b_src drv_b {DRIVER_OHM}",
        f"Vchop chop 0 pwl(0 0 {SWAP:g} 0 {SWAP + 50e-12:g} {{vdd}})",
        "Xfilt vdd 0 pd drv_a drv_b chop lp_p lp_n duty_filter",
        "Xcmp vdd 0 pd cmp_clk lp_p lp_n cmp strongarm",
        "Ccmp cmp 0 5f",
        ladder,
        # The ladder's mean level gathers every edge's charge, and with the
        # default trtol it came out 3 % off a run with 2 ps steps.
        ".option trtol=1",
        ".save v(lp_p) v(lp_n)",
        f".tran 10p {stop:.6g} 0 50p",
        ".control", "run",
        "let diff = v(lp_p) - v(lp_n)",
        "wrdata model_filter.txt diff",
        ".endc",
    ])
    bench.ngspice(corner, "model_filter", body)
    record = read_wrdata(corner.folder / "model_filter.txt", vectors=1)
    time, diff = record.time, record.values[0]

    before = mean_over_periods(time, diff, SWAP - 5 * PERIOD, PERIOD, 5)
    after = mean_over_periods(time, diff, stop - 5 * PERIOD, PERIOD, 5)
    skew = WIDTH_DIFFERENCE / 2 * 1e12
    settle = settling_time(time, diff, SWAP, PERIOD, STROBE_PHASE, SETTLE_TOLERANCE)
    return {
        "filter_settle_ns": settle * 1e9,
        "filter_ripple_mv": ripple(time, diff, stop - RIPPLE_PERIODS * PERIOD, stop, PERIOD) * 1e3,
        "detector_gain_mv_per_ps": (after - before) / (2 * skew) * 1e3,
    }


def main():
    corner = bench.Corner()
    gates = ic_values(bench.gate_preset(corner, MID_CODE))
    levels, running = dc_run(corner, gates)
    swing_a, swing_b = swings(*levels)
    error = gain_mismatch(swing_b, swing_a) * 100
    figures = {"gain_mismatch_pct": abs(error), "gain_error_pct": error}
    figures.update(skew_figures(corner, levels, running, gates))
    common_mode = (running["mean_a"] + running["mean_b"]) / 2
    figures["cmp_offset_mv"] = comparator_offset(corner, common_mode)
    # the model takes the filter's step response and ripple from its corner, so a mismatch sample skips them
    if not os.environ.get("SIGNOFF_SEED"):
        figures.update(filter_run(corner, common_mode / corner.vdd))
    bench.emit(**figures)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, WaveformError, ValueError) as failure:
        raise SystemExit(f"model bench failed: {failure}")
