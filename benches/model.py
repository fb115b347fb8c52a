"""Transistor figures for the real-number model: gain match, skew and trim step, comparator offset, duty filter."""

import os

import numpy as np

import dacbench as bench
from wimpel import dac_model
from wimpel.model_inputs import duty_skew_ps, line, null_code, output_skew_ps, ripple, settling_time, swings
from wimpel.skew import gain_mismatch
from wimpel.waveform import WaveformError, mean_over_periods, read_wrdata

PERIOD = bench.PERIOD
MID_CODE = 128
TRIM_CODES = (64, 192)
# held states: phase A on the output, and the bits of A and B
HELD = {"a_high": (True, 1, 0), "b_low": (False, 1, 0), "a_low": (True, 0, 1), "b_high": (False, 0, 1)}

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


def skew_figures(corner, levels, presets):
    """Output skew and driver duty at two trim codes, from the static runs that set each code's gate preset.

    Each run holds A at 127 and B at 0 with its gates on their own running
    means, and its last period gives the mean output and driver levels.
    """
    a_high, a_low, b_high, b_low = (levels[state] for state in ("a_high", "a_low", "b_high", "b_low"))
    output, duty = {}, {}
    for trim_code, preset in presets.items():
        bench.check_gates(f"preset run at code {trim_code}", preset.record, bench.PRESET_RUN - PERIOD, 1)
        output[trim_code] = output_skew_ps(preset.means["vout"], a_high, b_low)
        duty[trim_code] = duty_skew_ps(preset.means["drive_a"], preset.means["drive_b"], corner.vdd)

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
    }, output, duty


# trim bit weights

def bit_weights(corner):
    """Delay that each trim bit alone adds to phase A's falling edge (ps), from delay_trim and its neighbours.

    The clock buffer drives delay_trim as in the whole circuit, and ph_a
    carries the multiplexer and its wires. The retimer's own clock input (an
    rppd into a 12 um inverter) is left out. Each bit is set alone, and its
    weight is the move of ph_a's second falling edge from code 0 against the
    untrimmed phase.
    """
    trims = "\n".join(f"Vtrim{bit} trim{bit} 0 {{t{bit}}}" for bit in range(bench.TRIM_BITS))
    codes = (0, *(1 << bit for bit in range(bench.TRIM_BITS)))
    runs = []
    for code in codes:
        runs += [*(f"alterparam t{bit} = {corner.vdd if code >> bit & 1 else 0}" for bit in range(bench.TRIM_BITS)),
                 "reset", "run",
                 f"meas tran trimmed_{code} when v(ph_a)={corner.vdd / 2:.4f} fall=2",
                 f"meas tran untrimmed_{code} when v(ph_a_raw)={corner.vdd / 2:.4f} fall=2"]
    body = "\n".join([
        " ".join([".param", *(f"t{bit}=0" for bit in range(bench.TRIM_BITS))]),
        "Vdd vdd 0 {vdd}", "Vpd pd 0 0", bench.clock_sources(), trims,
        "Xclk vdd 0 pd clk_p clk_n ph_a_raw ph_b clock_buffer",
        "Xtrim vdd 0 ph_a_raw ph_a trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 delay_trim",
        "Xmux vdd 0 pd ph_a ph_b sa_p sa_n sb_p sb_n out_p out_n dump_p dump_n drv_a drv_b mux_core",
        "Xdummy dump_p dump_n 0 dummy_load",
        f"Rloadp out_p 0 {bench.LOAD_OHM}", f"Rloadn out_n 0 {bench.LOAD_OHM}",
        # the phase wires to the multiplexer and to the retimer, as on the top level
        "XCWPHA ph_a 0 cparasitic c=15f", "XCWRA ph_a 0 cparasitic c=10f",
        "XCWPHB ph_b 0 cparasitic c=25f",
        ".tran 2p 2.2n 0 5p",
        ".control", *runs, ".endc",
    ])
    found = bench.values(bench.ngspice(corner, "model_trim", body))
    delays = {}
    for code in codes:
        trimmed, untrimmed = bench.need(found, f"trimmed_{code}", f"untrimmed_{code}")
        delays[code] = (trimmed - untrimmed) * 1e12
    return [delays[1 << bit] - delays[0] for bit in range(bench.TRIM_BITS)]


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
        # the single pole that settles the same step to the same tolerance
        "filter_tau_ns": settle / np.log(abs(after - before) / SETTLE_TOLERANCE) * 1e9,
        "filter_ripple_mv": ripple(time, diff, stop - RIPPLE_PERIODS * PERIOD, stop, PERIOD) * 1e3,
        "detector_gain_mv_per_ps": (after - before) / (2 * skew) * 1e3,
    }


# the model

def model_figures(corner, levels, output, duty, weights, detector, cmp_offset_mv):
    """The real-number model's search and tone on this corner's transistor figures, and the parameters it took."""
    parameters = dac_model.from_transistors(levels, output, duty, weights, detector, cmp_offset_mv)
    found = dac_model.run(parameters, corner.folder / "model").figures
    return {
        "image_dbc": found["image_dbc"], "skew_ps": found["skew_ps"], "sfdr_dbc": found["sfdr_dbc"],
        "trim_code": found["trim_code"], "clipped": found["clipped"],
        "detector_offset_ps": found["detector_offset_ps"],
        "s_out0_ps": parameters.s_out0, "a_out": parameters.a_out,
        "s_duty0_ps": parameters.s_duty0, "a_duty": parameters.a_duty,
        **{f"trim_bit{bit}_ps": weight for bit, weight in enumerate(weights)},
    }


def main():
    corner = bench.Corner()
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    # A held state needs only one switch on and the other off: the gate levels
    # of code 64's own preset against the first guess moved both held levels by
    # 9 uV at typical, so vb is taken from the held clock's own operating point.
    levels = bench.held_levels(corner, bench.first_guess(corner, MID_CODE, bench.held_vb(corner)), HELD,
                               name="model_dc")
    swing_a, swing_b = swings(levels["a_high"], levels["a_low"], levels["b_high"], levels["b_low"])
    error = gain_mismatch(swing_b, swing_a) * 100
    figures = {"gain_mismatch_pct": abs(error), "gain_error_pct": error}
    # The skew runs, the filter's step response and ripple come from the corner,
    # so a mismatch sample gives its DC levels and comparator offset only.
    if sample:
        common_mode = corner.vdd * bench.DRIVER_DUTY
    else:
        presets = {code: bench.gate_preset(corner, code, final=True) for code in TRIM_CODES}
        found, output, duty = skew_figures(corner, levels, presets)
        figures.update(found)
        common_mode = np.mean([preset.means[side] for preset in presets.values() for side in ("drive_a", "drive_b")])
    figures["cmp_offset_mv"] = comparator_offset(corner, common_mode)
    if not sample:
        detector = filter_run(corner, common_mode / corner.vdd)
        figures.update(detector, **bench.gate_figures())
        figures.update(model_figures(corner, levels, output, duty, bit_weights(corner), detector,
                                     figures["cmp_offset_mv"]))
    bench.emit(**figures)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, WaveformError, ValueError, dac_model.ModelError) as failure:
        raise SystemExit(f"model bench failed: {failure}")
