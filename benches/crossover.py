"""Make-before-break margin, gate high and off-switch share at trim codes 0, mid and maximum."""

import numpy as np

import dacbench as bench
import tone
from wimpel.waveform import crossings, read_wrdata

SWITCH_WIDTH = 100e-6
SWITCH_LENGTH = 0.13e-6
CYCLES = 12
SETTLED = 6
# constant-current threshold of the switch: 100 nA times W/L
THRESHOLD_CURRENT = 100e-9 * SWITCH_WIDTH / SWITCH_LENGTH

corner = bench.Corner()
margins, highs, shares, earliest, latest = [], [], [], [], []
for trim_code in (0, 128, 255):
    name = f"crossover_{trim_code}"
    stop = CYCLES * bench.PERIOD
    body = "\n".join([
        bench.whole_circuit(corner, bench.static_gate_lines("a", 127, corner.vdd),
                            bench.static_gate_lines("b", 0, corner.vdd), trim_code),
        "* switch replica for the threshold, source at the full-scale output level",
        "Vrs rs 0 0.15", "Vrd rd 0 {0.15 + 0.05}", "Vrg rg 0 0.6",
        f"Xreplica rd rg rs 0 sg13_lv_nmos w={SWITCH_WIDTH:g} l={SWITCH_LENGTH:g} ng=20 as=18.7p ad=17p ps=224u pd=204u",
        ".save v(out_p) v(xdut.xmux.ga) v(xdut.xmux.gb) i(vrd)",
        f".tran 5p {stop:.6g} 0 10p",
        ".control", "run",
        f"wrdata {name}.txt v(out_p) v(xdut.xmux.ga) v(xdut.xmux.gb)",
        "dc Vrg 0 1.3 2m",
        f"meas dc threshold when i(vrd)=-{THRESHOLD_CURRENT:.6g}",
        "alter Vrs 0", "alter Vrd 0.05",
        "dc Vrg 0 1.3 2m",
        f"meas dc threshold_ground when i(vrd)=-{THRESHOLD_CURRENT:.6g}",
        ".endc",
    ])
    threshold, on_level = bench.need(bench.values(bench.ngspice(corner, name, body)), "threshold", "threshold_ground")
    threshold -= 0.15
    record = read_wrdata(corner.folder / f"{name}.txt", vectors=3)
    time, out_p, gate_a, gate_b = record.time, *record.values
    settled = SETTLED * bench.PERIOD
    # gate crossings, where one switch hands the output to the other
    events = crossings(time, gate_a - gate_b, 0.0)
    events = events[events > settled]
    if len(events) < 4:
        raise bench.BenchError(f"only {len(events)} crossovers after {settled:g} s")
    crossing = np.interp(events, time, gate_a) - np.interp(events, time, out_p)
    margins.append(crossing.min() - threshold)
    window = time > settled
    highs.append(max(gate_a[window].max(), gate_b[window].max()))
    # out_p in the middle of the intervals with gate A on and with gate A off
    on, off = tone.gate_edges(time, gate_a)
    leak = tone.interval_means(time, out_p, off, on, settled, stop - bench.PERIOD)
    shares.append(leak / tone.interval_means(time, out_p, on, off, settled, stop - bench.PERIOD) * 100)
    early, late = tone.launch_margins(time, gate_a, gate_b, bench.launch_times("a", CYCLES),
                                      bench.launch_times("b", CYCLES), stop - bench.PERIOD, on_level)
    earliest.append(early)
    latest.append(late)

bench.emit(margin_v=min(margins), gate_high_v=max(highs), off_share_pct=max(shares),
           launch_early_ps=min(earliest) * 1e12, launch_late_ps=min(latest) * 1e12)
