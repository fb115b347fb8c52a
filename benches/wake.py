"""Output levels 200 ns after power-down release, after a short pause or from the power-down steady state."""

import sys

import dacbench as bench
import steady_state
import tone
from wimpel.waveform import read_wrdata

RUN_BEFORE = 6e-9
PAUSE = 20e-9
WAKE = 200e-9
WINDOW = 6e-9
EDGE = 1e-9
STEADY_RELEASE = 1e-9
MID_CODE = 128


def run(corner, name, pd, stop, probe_at=None):
    """One deck with static opposite codes: the differential output and both gates until stop.

    With probe_at, the deck presets nothing and starts from its operating point
    with pd high, and the latch and retimer rails are read at probe_at.
    """
    steady = probe_at is not None
    lines_a = bench.static_gate_lines("a", 127, corner.vdd, ic=not steady)
    lines_b = bench.static_gate_lines("b", 0, corner.vdd, ic=not steady)
    preset = "* no preset: the run starts from the power-down operating point" if steady else None
    body = "\n".join([
        bench.whole_circuit(corner, lines_a, lines_b, MID_CODE, pd=pd, preset=preset, start=not steady),
        ".save v(out_p) v(out_n) v(xdut.xmux.ga) v(xdut.xmux.gb)",
        *([steady_state.save_line()] if steady else []),
        # Levels to a tenth of an LSB need no tighter tolerances, and a wake deck
        # is 200 ns long. trtol=20 takes 40 % of the iterations off and moved the
        # running level by 0.05 LSB at typical.
        ".option reltol=1e-3 trtol=20",
        f".tran 5p {stop:.6g} 0 20p",
        ".control", "run",
        *(steady_state.measure_lines(probe_at) if steady else []),
        "let vout = v(out_p) - v(out_n)",
        f"wrdata {name}.txt vout v(xdut.xmux.ga) v(xdut.xmux.gb)",
        ".endc",
    ])
    text = bench.ngspice(corner, name, body)
    state = {}
    if steady:
        steady_state.check_start(text, name)
        state = steady_state.window_state(bench.values(text), corner.vdd)
    record = read_wrdata(corner.folder / f"{name}.txt", vectors=3)
    return (record.time, *record.values), state


def levels(time, vout, gate_a, start, stop):
    """Mean output in the middle of each interval with gate A on, and with it off."""
    running = gate_a[time > stop - WINDOW]
    on, off = tone.gate_edges(time, gate_a, (running.max() + running.min()) / 2)
    return (tone.interval_means(time, vout, on, off, start, stop),
            tone.interval_means(time, vout, off, on, start, stop))


def woken(time, vout, gate_a, gate_b, release, before, lsb):
    """Largest error of either output level at the wake time, in LSB, and the gate peak on the way."""
    stop = release + WAKE + WINDOW
    after = levels(time, vout, gate_a, release + WAKE, stop - 1e-9)
    error = max(abs(after[0] - before[0]), abs(after[1] - before[1])) / lsb
    waking = (time > release) & (time < release + WAKE)
    return error, max(gate_a[waking].max(), gate_b[waking].max())


def reference(corner):
    """Running output levels, A on and A off, from a short run with the coupling capacitors preset."""
    (time, vout, gate_a, _), _ = run(corner, "wake_running", "0", WINDOW)
    return levels(time, vout, gate_a, 2e-9, WINDOW - 1e-9)


corner = bench.Corner()
case = sys.argv[1] if len(sys.argv) > 1 else ""
if case == "pause":
    # short pause, with the coupling capacitors preset to their running charge
    release = RUN_BEFORE + PAUSE
    pause_pd = f"pwl(0 0 {RUN_BEFORE:g} 0 {RUN_BEFORE + EDGE:g} {{vdd}} {release:g} {{vdd}} {release + EDGE:g} 0)"
    (time, vout, gate_a, gate_b), state = run(corner, "wake_pause", pause_pd, release + WAKE + WINDOW)
    before = levels(time, vout, gate_a, 2e-9, RUN_BEFORE - 1e-9)
elif case == "steady":
    # from the power-down operating point, nothing preset, against the running levels of a short run
    before = reference(corner)
    release = STEADY_RELEASE
    steady_pd = f"pwl(0 {{vdd}} {release:g} {{vdd}} {release + EDGE:g} 0)"
    (time, vout, gate_a, gate_b), state = run(corner, "wake_steady", steady_pd, release + WAKE + WINDOW,
                                              probe_at=release + WAKE)
else:
    raise SystemExit("wake.py takes the case: pause or steady")
lsb = (before[0] - before[1]) / 127
error, peak = woken(time, vout, gate_a, gate_b, release, before, lsb)
bench.emit(error_lsb=error, gate_peak_v=peak, lsb_mv=lsb * 1e3, **state)
