"""Detector sweep for the trim code and the output's own null, then the tone near 0.445 fs at that code."""

import re
import sys

import numpy as np

import dacbench as bench
import tone
from wimpel.model_inputs import output_skew_ps
from wimpel.sweep import SweepError, interpolate_null, search_code
from wimpel.waveform import mean_over_periods, read_wrdata

FIRST_CODES = (64, 192)
# Each point continues from the full state at the end of its preset run,
# taken where both bench clocks are flat, so that no start-up cycle disturbs the filter.
STATE_AT = bench.PRESET_RUN
PHASE = STATE_AT % bench.PERIOD
# The drivers of the continued deck settle within about 9 ns at reltol 1e-4
# (typical, code 169), while the ladder takes some 80 ns. So the deck runs until
# its drivers repeat, and the filter alone reads their last three periods.
DECK_NS = 15
DRIVER_PERIODS = 3
# 0.02 mV of driver duty is about 0.03 trim code
DRIVERS_SETTLED = 20e-6
FILTER_NODES = ("v(xdut.xfilt.", "v(xdut.xcmp.", "v(xdut.lp_p)", "v(xdut.lp_n)")
DRIVEN = re.compile(r"_src\)$|^v\((vdd|pd|chop|cmp_clk|trim\d)\)$")
# A on the output, at 127, and B at 0; then B on the output at 0
HELD = {"a_high": (True, 1, 0), "b_low": (False, 1, 0)}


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


def run_state(corner, code):
    """The preset run at a code: A at 127 and B at 0, its last period's means, record and end state."""
    preset = bench.gate_preset(corner, code, final=True)
    bench.check_gates(f"preset run at code {code}", preset.record, STATE_AT - bench.PERIOD, 1)
    return preset


def filter_output(corner, preset, filter_nodes):
    """Settled filter output, chop low, for the whole circuit's drivers continued from a preset run's end.

    The whole circuit runs for DECK_NS at its own tolerance and the filter
    alone then replays its last DRIVER_PERIODS periods of driver waveforms
    until the ladder settles. Also gives the mean differential output over the
    deck's last four periods. Where the gate means miss, the preset run is
    repeated from moved gate presets and the deck continues from its end
    instead: the charge of a gate sits on its coupling capacitor's inner node
    too, so moving the gate node of a continued state alone does not move its mean.
    """
    code = preset.code
    name = f"detector_{code}_straight"
    drivers = ["v(xdut.drv_a)", "v(xdut.drv_b)"]
    vectors = ["vout", *bench.GATES, *drivers]
    span = DRIVER_PERIODS * bench.PERIOD
    start = (DECK_NS - 4) * 1e-9
    stop = DECK_NS * 1e-9

    def deck(gates):
        state = preset.state
        if gates != (0.0, 0.0):
            _, _, state = bench.preset_run(corner, preset.shifted(gates), f"{name}_preset")
        kept = {key: value for key, value in state.items()
                if key.startswith("v(") and "#" not in key and not DRIVEN.search(key)
                and not key.startswith(FILTER_NODES)}
        kept.update(filter_nodes)
        body = "\n".join([
            bench.supplies(), clock_from_phase(), bench.static_gate_lines("a", 127, corner.vdd),
            bench.static_gate_lines("b", 0, corner.vdd), bench.trim_lines(code, corner.vdd),
            "Vchop chop 0 0", "Vcmpclk cmp_clk 0 0", bench.dut(),
            bench.ic_lines(kept),
            f".save v(out_p) v(out_n) {' '.join(bench.GATES)} {' '.join(drivers)}",
            f".tran 5p {stop:.6g} {stop - 2 * span - 0.1e-9:.6g} 10p",
            ".control", "run",
            "let vout = v(out_p) - v(out_n)",
            "set wr_vecnames",
            f"wrdata {name}.txt {' '.join(vectors)}",
            ".endc",
        ])
        bench.ngspice(corner, name, body)
        record = read_wrdata(corner.folder / f"{name}.txt", vectors=len(vectors))
        vout = mean_over_periods(record.time, record["vout"], start, bench.PERIOD, 4)
        return (record, vout), bench.record_offsets(name, record, start, 4)

    (record, vout), _ = bench.own_gates(name, deck)
    duty = [mean_over_periods(record.time, record[drivers[0]] - record[drivers[1]], begin, span, 1)
            for begin in (stop - 2 * span, stop - span)]
    if abs(duty[1] - duty[0]) > DRIVERS_SETTLED:
        raise bench.BenchError(f"{name}: the driver duty still moves by {abs(duty[1] - duty[0]) * 1e6:.0f} uV "
                               f"over {DRIVER_PERIODS} periods")
    level = bench.filter_reading(corner, f"reading_{code}", record, stop - span, DRIVER_PERIODS, filter_nodes)
    return level, vout


def sweep(corner):
    """Null of the chopped filter output over the trim code, and the output's own null from the same runs.

    The driver means at FIRST_CODES place the null and give the slope. At the
    code nearest that null the filter's differential output is read on the
    whole circuit, and the null is moved from that code by the reading over
    the slope. The filter's gain over the driver means (about 1.04) changes
    the result by a few hundredths of a code there. The applied code is the
    one that dac_cal's two passes commit for the nulls of the two chop
    states, an odd code within a code of the null.

    Chopping cancels the offset of the filter and comparator, which mismatch
    sets; at a corner there is none, and in the run on e5cdce8 the swapped
    state read the mirror of the straight one at all three corners (half
    their sum 0.003, 0.0002 and 0.003 mV, at most 0.005 code). So the sweep
    reads the straight state only and gives the swapped pass the same null;
    the offset that chopping removes is the model bench's, from its mismatch
    samples.

    The same static runs give the output's skew at each code from their mean
    differential output, against the held levels of A at 127 and B at 0, and
    the reading deck at the near code gives the output's own, as for the filter.
    """
    duty, output = {}, {}
    runs = {code: run_state(corner, code) for code in FIRST_CODES}
    near = int(np.clip(round(interpolate_null({code: run.means["drive_a"] - run.means["drive_b"]
                                                for code, run in runs.items()})), 1, 254))
    runs[near] = run_state(corner, near)
    levels = bench.held_levels(corner, runs[near], HELD)
    for code, run in runs.items():
        duty[code] = run.means["drive_a"] - run.means["drive_b"]
        output[code] = output_skew_ps(run.means["vout"], levels["a_high"], levels["b_low"])
    nodes = bench.filter_state(corner, f"replay_{near}", runs[near].record, STATE_AT - bench.PERIOD, chops=(False,))
    reading, vout_near = filter_output(corner, runs[near], nodes[False])
    codes = sorted(duty)
    slope = np.polyfit(codes, [duty[code] for code in codes], 1)[0]
    if slope <= 0:
        raise bench.BenchError(f"the driver duty falls with the trim code ({slope:.3g} V a code)")
    null = near - reading / slope
    code, clipped = search_code(null, null)
    # the short static runs give the output's skew per code, and the settled
    # reading deck at the near code places its null, as for the detector
    output_step = np.polyfit(codes, [output[code] for code in codes], 1)[0]
    if output_step <= 0:
        raise bench.BenchError(f"the output skew falls with the trim code ({output_step:.3g} ps a code)")
    output_near = output_skew_ps(vout_near, levels["a_high"], levels["b_low"])
    return code, {
        "sweep_null_code": null,
        "clipped": int(clipped),
        "filter_reading_mv": reading * 1e3,
        # skew is half the hold-time difference, and each code moves only drv_a's width
        "duty_skew_per_code_ps": slope / corner.vdd * bench.PERIOD / 2 * 1e12,
        "output_null_code": near - output_near / output_step,
        "skew_per_code_ps": output_step,
    }


corner = bench.Corner()
if len(sys.argv) > 1:
    figures, _ = tone.run(corner, "sfdr", tone_bin=57, trim_code=int(sys.argv[1]))
    bench.emit(**figures, **bench.gate_figures())
    sys.exit()

try:
    code, found = sweep(corner)
except SweepError as error:
    raise bench.BenchError(f"detector sweep: {error}")
figures, spectrum = tone.run(corner, "sfdr", tone_bin=57, trim_code=code)
offset = abs(found["output_null_code"] - found["sweep_null_code"]) * found["skew_per_code_ps"]
bench.emit(**figures, **found, detector_offset_ps=offset, **bench.gate_figures())
