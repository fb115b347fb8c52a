"""Multiplexer crossover and retimed code changes at trim codes 0, mid and maximum."""

import numpy as np

import dacbench as bench
from wimpel.retiming import code_after_off, data_margin, overlaps, residue_figures, step_residues
from wimpel.waveform import crossings, read_wrdata

SWITCH_WIDTH = 100e-6
SWITCH_LENGTH = 0.13e-6
# constant-current threshold of the switch: 100 nA times W/L
THRESHOLD_CURRENT = 100e-9 * SWITCH_WIDTH / SWITCH_LENGTH
# Full-scale falls: A in cycle 2 while B holds 127, then B in cycle 4 while A holds 0. Each
# sub-DAC's level moves with the other's code (0.37 % of the step at slow, code 128), so the other holds
# still around a step.
CODES_A = [127, 127, 0, 0, 0, 0]
CODES_B = [127, 127, 127, 127, 0, 0]
CYCLES = len(CODES_A)
SETTLED = 1
# gate means from the third period on: the first period after the operating point runs long at slow
GATES_FROM = 2 * bench.PERIOD
# Off-switch share from static codes, A at 0 and B at 127, so out_n carries only A's leak while A
# is off. In a running clock the leak is hidden under each handover's settling, so the clock is held.
SHARE_HELD = 3e-9
SIDES = ("a", "b")


def switch_gates(side):
    return [f"xdut.{side}_{polarity}{cell}" for polarity in "pn" for cell in range(bench.CELLS)]


def thresholds(corner):
    """Switch threshold above its source at the full-scale output level, and with the source at ground."""
    body = "\n".join([
        "Vrs rs 0 0.15", "Vrd rd 0 {0.15 + 0.05}", "Vrg rg 0 0.6",
        f"Xreplica rd rg rs 0 sg13_lv_nmos w={SWITCH_WIDTH:g} l={SWITCH_LENGTH:g} ng=20 as=18.7p ad=17p ps=224u pd=204u",
        ".control",
        "dc Vrg 0 1.3 2m",
        f"meas dc threshold when i(vrd)=-{THRESHOLD_CURRENT:.6g}",
        "alter Vrs 0", "alter Vrd 0.05",
        "dc Vrg 0 1.3 2m",
        f"meas dc threshold_ground when i(vrd)=-{THRESHOLD_CURRENT:.6g}",
        ".endc",
    ])
    above, ground = bench.need(bench.values(bench.ngspice(corner, "crossover_threshold", body)),
                               "threshold", "threshold_ground")
    return above - 0.15, ground


def off_share(corner):
    """A's current through its off switch into out_n, as a percentage of its current through the on switch.

    The clock is held, B on the output for SHARE_HELD and then A, so that no
    handover disturbs the output while the leak is read. The coupling
    capacitors keep the running gate levels over these few nanoseconds.
    """
    flip = SHARE_HELD
    stop = 2 * SHARE_HELD
    preset = bench.gate_preset(corner, 128)
    high, low, vb = (f"{value:.6f}" for value in (preset.gate_a, preset.gate_b, preset.vb))
    body = "\n".join([
        bench.supplies(), bench.static_gate_lines("a", 0, corner.vdd), bench.static_gate_lines("b", 127, corner.vdd),
        bench.trim_lines(128, corner.vdd), "Vchop chop 0 0", "Vcmpclk cmp_clk 0 0", bench.dut(),
        f"Vclkp clkp_src 0 pwl(0 0 {flip:.6g} 0 {flip + bench.CLOCK_EDGE:.6g} {{vdd}})",
        f"Vclkn clkn_src 0 pwl(0 {{vdd}} {flip:.6g} {{vdd}} {flip + bench.CLOCK_EDGE:.6g} 0)",
        f"Rclkp clkp_src clk_p {bench.CLOCK_SOURCE_OHM}", f"Rclkn clkn_src clk_n {bench.CLOCK_SOURCE_OHM}",
        f".ic v(xdut.xmux.ga)={low} v(xdut.xmux.gb)={high} v(xdut.xmux.vb)={vb}",
    ])
    body = "\n".join([
        body, bench.nodeset(corner, body),
        ".save v(out_n)",
        f".tran 5p {stop:.6g} 0 10p",
        ".control", "run",
        f"meas tran leak avg v(out_n) from={flip - 1e-9:.6g} to={flip:.6g}",
        f"meas tran level avg v(out_n) from={stop - 1e-9:.6g} to={stop:.6g}",
        ".endc",
    ])
    leak, level = bench.need(bench.values(bench.ngspice(corner, "crossover_share", body)), "leak", "level")
    return leak / level * 100


corner = bench.Corner()
threshold, on_level = thresholds(corner)
figures = {name: [] for name in ("margin", "high", "after_off", "residue", "residue_diff", "data")}
crossovers = {}
shift = (0.0, 0.0)
figures["share"] = [off_share(corner)]
for trim_code in (0, 128, 255):
    name = f"crossover_{trim_code}"
    stop = (CYCLES + 0.5) * bench.PERIOD
    launches = {side: bench.launch_times(side, CYCLES) for side in SIDES}
    vectors = ["v(out_p)", "v(out_n)", "v(xdut.xmux.ga)", "v(xdut.xmux.gb)", "v(xdut.dump_p)", "v(xdut.dump_n)",
               "v(xdut.xmux.vb)",
               *(f"v(xdut.xret{side}.{clock})" for side in SIDES for clock in ("ckd", "ckb")),
               *(f"v({node})" for side in SIDES for node in switch_gates(side))]
    preset = bench.gate_preset(corner, trim_code)

    def deck(gates):
        body = "\n".join([
            bench.whole_circuit(corner, bench.gate_lines("a", launches["a"], CODES_A, corner.vdd),
                                bench.gate_lines("b", launches["b"], CODES_B, corner.vdd), trim_code,
                                preset=preset.shifted(gates).ic),
            ".save " + " ".join(vectors),
            f".tran 5p {stop:.6g} 0 10p",
            ".control", "run",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {name}.txt " + " ".join(vectors),
            ".endc",
        ])
        bench.ngspice(corner, name, body)
        record = read_wrdata(corner.folder / f"{name}.txt", vectors=len(vectors), singlescale=True)
        return record, bench.record_offsets(name, record, GATES_FROM, round((stop - GATES_FROM) / bench.PERIOD))

    # the data move both gate means alike at every code, so each deck starts from the shifts of the one before
    record, shift = bench.own_gates(name, deck, shift)
    time = record.time
    out_p, _, gate_a, gate_b, dump_p, dump_n, vb = record.values[:7]
    clocks = {side: record.values[7 + 2 * index:9 + 2 * index] for index, side in enumerate(SIDES)}
    gates = {"a": record.values[11:11 + 2 * bench.CELLS], "b": record.values[11 + 2 * bench.CELLS:]}
    multiplexer = {"a": gate_a, "b": gate_b}
    settled = SETTLED * bench.PERIOD

    # both switches on: incoming gate rising through threshold to the outgoing one falling through it
    crossovers[f"overlap_ab_{trim_code}_ps"] = overlaps(time, gate_b, gate_a, on_level, settled).mean() * 1e12
    crossovers[f"overlap_ba_{trim_code}_ps"] = overlaps(time, gate_a, gate_b, on_level, settled).mean() * 1e12

    # gate crossings, where one switch hands the output to the other
    events = crossings(time, gate_a - gate_b, 0.0)
    events = events[events > settled]
    if len(events) < 4:
        raise bench.BenchError(f"only {len(events)} crossovers after {settled:g} s")
    crossing = np.interp(events, time, gate_a) - np.interp(events, time, out_p)
    figures["margin"].append(crossing.min() - threshold)
    window = time > settled
    figures["high"].append(max(gate_a[window].max(), gate_b[window].max()))

    # least time from a gate falling through threshold to a switch gate of its sub-DAC falling through mid-rail
    figures["after_off"].append(min(code_after_off(time, multiplexer[side], on_level, gates[side], corner.vdd)
                                    for side in SIDES))

    # step residue: each sub-DAC's differential dummy level as its gate rises through threshold
    residues = {}
    for side, codes in (("a", CODES_A), ("b", CODES_B)):
        turn_on = crossings(time, multiplexer[side], on_level, "rise")
        # A takes the output 0.1 to 1.1 periods after clk_p rises in its cycle, B half a period later
        cycle = np.floor(turn_on / bench.PERIOD - (0.1 if side == "a" else 0.6)).astype(int)
        levels = np.full(CYCLES, np.nan)
        for when, m in zip(turn_on, cycle):
            if 0 <= m < CYCLES:
                levels[m] = np.interp(when, time, dump_p - dump_n)
        residues[side] = step_residues(levels, codes)
    worst, difference = residue_figures(residues["a"], residues["b"])
    figures["residue"].append(worst)
    figures["residue_diff"].append(difference)

    # least time the scheduled data changes keep from a capture, ckd falling to ckb rising
    margins = []
    for side in SIDES:
        ckd, ckb = clocks[side]
        starts = crossings(time, ckd, corner.vdd / 2, "fall")
        shut = crossings(time, ckb, corner.vdd / 2, "rise")
        starts = starts[starts < shut.max()]
        ends = [shut[shut > start].min() for start in starts]
        margins.append(data_margin(starts, ends, launches[side][1:], bench.DATA_EDGE))
    figures["data"].append(min(margins))

bench.emit(margin_v=min(figures["margin"]), gate_high_v=max(figures["high"]), off_share_pct=max(figures["share"]),
           code_after_off_ps=min(figures["after_off"]) * 1e12, residue=max(figures["residue"]),
           residue_diff=max(figures["residue_diff"]), data_margin_ps=min(figures["data"]) * 1e12, **crossovers,
           **bench.gate_figures())
