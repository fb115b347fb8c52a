"""Differential full-scale swing with the multiplexer running: all codes high, then all low."""

import dacbench as bench
from wimpel.waveform import read_wrdata

corner = bench.Corner()
half = 8
times = [0.0, half * bench.PERIOD]
codes = [127, 0]
stop = 2 * half * bench.PERIOD
window = lambda first: f"from={(first + 3) * bench.PERIOD:.6g} to={(first + half) * bench.PERIOD:.6g}"
gates = "v(xdut.xmux.ga) v(xdut.xmux.gb) v(xdut.xmux.vb)"
body = "\n".join([
    bench.whole_circuit(corner, bench.gate_lines("a", times, codes, corner.vdd),
                        bench.gate_lines("b", times, codes, corner.vdd), 128),
    f".save v(out_p) v(out_n) {gates}",
    f".tran 5p {stop:.6g} 0 10p",
    ".control", "run",
    "let vout = v(out_p) - v(out_n)",
    f"meas tran high avg vout {window(0)}",
    f"meas tran low avg vout {window(half)}",
    "set wr_vecnames",
    f"wrdata fullscale.txt {gates}",
    ".endc",
])
high, low = bench.need(bench.values(bench.ngspice(corner, "fullscale", body)), "high", "low")
record = read_wrdata(corner.folder / "fullscale.txt", vectors=3)
bench.check_gates("fullscale", record, bench.PERIOD, 2 * half - 1)
bench.emit(swing_mvpp=(high - low) * 1e3, **bench.gate_figures())
