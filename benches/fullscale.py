"""Differential full-scale swing with the multiplexer running: all codes high, then all low."""

import dacbench as bench
import headroom
from wimpel.waveform import read_wrdata

HALF = 8
TIMES = [0.0, HALF * bench.PERIOD]
CODES = [127, 0]
STOP = 2 * HALF * bench.PERIOD
# the first period after the operating point runs long at slow
SETTLED = 2 * bench.PERIOD
# Run both ways at typical, reltol 1e-3 moved the swing by 0.007 mV and the saturation
# margin by 0.005 mV. The crossover deck moved its residues by more than a tenth of their
# distance from the limits that way, so it stays at the configuration's 1e-4.
OPTIONS = ".option reltol=1e-3"


def window(first):
    return f"from={(first + 3) * bench.PERIOD:.6g} to={(first + HALF) * bench.PERIOD:.6g}"


def deck(gates):
    windows = {"high": window(0), "low": window(HALF)}
    body = "\n".join([
        bench.whole_circuit(corner, bench.gate_lines("a", TIMES, CODES, corner.vdd),
                            bench.gate_lines("b", TIMES, CODES, corner.vdd), 128, preset=preset.shifted(gates).ic),
        f".save v(out_p) v(out_n) {' '.join(bench.GATES)}",
        headroom.save_lines(),
        OPTIONS,
        f".tran 5p {STOP:.6g} 0 10p",
        ".control", "run",
        "let vout = v(out_p) - v(out_n)",
        f"meas tran high avg vout {window(0)}",
        f"meas tran low avg vout {window(HALF)}",
        *headroom.measure_lines(windows),
        "set wr_vecnames",
        f"wrdata fullscale.txt {' '.join(bench.GATES)}",
        ".endc",
    ])
    found = bench.values(bench.ngspice(corner, "fullscale", body))
    high, low = bench.need(found, "high", "low")
    record = read_wrdata(corner.folder / "fullscale.txt", vectors=3)
    return (high, low, *headroom.worst_margin(found, windows)), bench.record_offsets("fullscale", record, SETTLED, round((STOP - SETTLED) / bench.PERIOD))


corner = bench.Corner()
preset = bench.gate_preset(corner, 128)
(high, low, margin, vds), _ = bench.own_gates("fullscale", deck)
bench.emit(swing_mvpp=(high - low) * 1e3, sat_margin_mv=margin * 1e3, source_vds_mv=vds * 1e3, **bench.gate_figures())
