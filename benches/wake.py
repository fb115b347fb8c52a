"""Output levels 200 ns after power-down release, against the levels before power-down."""

import dacbench as bench
import tone
from wimpel.waveform import read_wrdata

RUN_BEFORE = 20e-9
POWER_DOWN = 300e-9
RELEASE = RUN_BEFORE + POWER_DOWN
WAKE = 200e-9
WINDOW = 12e-9
EDGE = 1e-9

corner = bench.Corner()
stop = RELEASE + WAKE + WINDOW
body = "\n".join([
    bench.whole_circuit(corner, bench.static_gate_lines("a", 127, corner.vdd), bench.static_gate_lines("b", 0, corner.vdd),
                        128, pd=f"pwl(0 0 {RUN_BEFORE:g} 0 {RUN_BEFORE + EDGE:g} {{vdd}} {RELEASE:g} {{vdd}} {RELEASE + EDGE:g} 0)"),
    ".save v(out_p) v(out_n) v(xdut.xmux.ga) v(xdut.xmux.gb)",
    f".tran 5p {stop:.6g} 0 20p",
    ".control", "run",
    "let vout = v(out_p) - v(out_n)",
    "wrdata wake.txt vout v(xdut.xmux.ga) v(xdut.xmux.gb)",
    ".endc",
])
bench.ngspice(corner, "wake", body)
record = read_wrdata(corner.folder / "wake.txt", vectors=3)
time, vout, gate_a, gate_b = record.time, *record.values
running = gate_a[time > RELEASE + WAKE]
on, off = tone.gate_edges(time, gate_a, (running.max() + running.min()) / 2)


def levels(start, stop):
    """Mean output in the middle of each interval with gate A on, and with it off."""
    return tone.interval_means(time, vout, on, off, start, stop), tone.interval_means(time, vout, off, on, start, stop)


before_a, before_b = levels(RUN_BEFORE - WINDOW, RUN_BEFORE - 1e-9)
after_a, after_b = levels(RELEASE + WAKE, stop - 1e-9)
lsb = (before_a - before_b) / 127
woken = (time > RELEASE) & (time < RELEASE + WAKE)
bench.emit(error_lsb=max(abs(after_a - before_a), abs(after_b - before_b)) / lsb,
           gate_peak_v=max(gate_a[woken].max(), gate_b[woken].max()),
           lsb_mv=lsb * 1e3)
