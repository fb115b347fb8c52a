"""Differential full-scale swing with the multiplexer running: all codes high, then all low."""

import dacbench as bench
import headroom

corner = bench.Corner()
half = 8
times = [0.0, half * bench.PERIOD]
codes = [127, 0]
stop = 2 * half * bench.PERIOD
window = lambda first: f"from={(first + 3) * bench.PERIOD:.6g} to={(first + half) * bench.PERIOD:.6g}"
windows = {"high": window(0), "low": window(half)}
body = "\n".join([
    bench.whole_circuit(corner, bench.gate_lines("a", times, codes, corner.vdd),
                        bench.gate_lines("b", times, codes, corner.vdd), 128),
    ".save v(out_p) v(out_n)",
    headroom.save_lines(),
    f".tran 5p {stop:.6g} 0 10p",
    ".control", "run",
    "let vout = v(out_p) - v(out_n)",
    f"meas tran high avg vout {window(0)}",
    f"meas tran low avg vout {window(half)}",
    *headroom.measure_lines(windows),
    ".endc",
])
found = bench.values(bench.ngspice(corner, "fullscale", body))
high, low = bench.need(found, "high", "low")
margin, vds = headroom.worst_margin(found, windows)
bench.emit(swing_mvpp=(high - low) * 1e3, sat_margin_mv=margin * 1e3, source_vds_mv=vds * 1e3)
