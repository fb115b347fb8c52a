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
# Levels to a tenth of an LSB need no tighter tolerances, and a wake deck is
# 200 ns long. trtol=20 takes 40 % of the iterations off and moved the
# running level by 0.05 LSB at typical.
OPTIONS = ".option reltol=1e-3 trtol=20"


def run(corner, name, pd, stop, running=None, gates=None, probe_at=None):
    """One deck with static opposite codes: the shifts of its gate presets, its record and its steady-state probes.

    running is the end of the stretch, from 2 ns, that runs on from the gate
    preset; its gate means are checked against vb. Where gates (the shifts of
    the gate presets) are not given, a deck that misses runs again from
    presets moved by its miss. With probe_at instead, the deck presets
    nothing and starts from its operating point with pd high, and the latch
    and retimer rails are read at probe_at. Returns the shifts, the time and
    the output and both gates, and the probes.
    """
    steady = probe_at is not None
    used = {}

    def deck(shift):
        used["gates"] = shift
        lines_a = bench.static_gate_lines("a", 127, corner.vdd, ic=not steady)
        lines_b = bench.static_gate_lines("b", 0, corner.vdd, ic=not steady)
        preset = ("* no preset: the run starts from the power-down operating point" if steady
                  else bench.gate_preset(corner, MID_CODE).shifted(shift).ic)
        body = "\n".join([
            bench.whole_circuit(corner, lines_a, lines_b, MID_CODE, pd=pd, preset=preset, start=not steady),
            f".save v(out_p) v(out_n) {' '.join(bench.GATES)}",
            *([steady_state.save_line()] if steady else []),
            OPTIONS,
            f".tran 5p {stop:.6g} 0 20p",
            ".control", "run",
            *(steady_state.measure_lines(probe_at) if steady else []),
            "let vout = v(out_p) - v(out_n)",
            "set wr_vecnames",
            f"wrdata {name}.txt vout {' '.join(bench.GATES)}",
            ".endc",
        ])
        text = bench.ngspice(corner, name, body)
        record = read_wrdata(corner.folder / f"{name}.txt", vectors=4)
        if steady:
            steady_state.check_start(text, name)
            return (record, steady_state.window_state(bench.values(text), corner.vdd)), None
        return (record, {}), bench.record_offsets(name, record, 2e-9, round((running - 2e-9) / bench.PERIOD))

    if steady:
        (record, state), _ = deck((0.0, 0.0))
    elif gates is None:
        (record, state), _ = bench.own_gates(name, deck)
    else:
        (record, state), offsets = deck(gates)
        bench.accept_gates(name, offsets)
    return used["gates"], (record.time, *record.values[:3]), state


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
    gates, (time, vout, gate_a, _), _ = run(corner, "wake_running", "0", WINDOW, running=WINDOW)
    return gates, levels(time, vout, gate_a, 2e-9, WINDOW - 1e-9)


corner = bench.Corner()
case = sys.argv[1] if len(sys.argv) > 1 else ""
if case == "pause":
    # short pause, with the coupling capacitors preset to their running charge
    release = RUN_BEFORE + PAUSE
    pause_pd = f"pwl(0 0 {RUN_BEFORE:g} 0 {RUN_BEFORE + EDGE:g} {{vdd}} {release:g} {{vdd}} {release + EDGE:g} 0)"
    # The short running deck finds the gate presets that this deck's own first 6 ns hold on vb,
    # so that the long deck runs once.
    gates, _ = reference(corner)
    _, (time, vout, gate_a, gate_b), state = run(corner, "wake_pause", pause_pd, release + WAKE + WINDOW,
                                                 running=RUN_BEFORE, gates=gates)
    before = levels(time, vout, gate_a, 2e-9, RUN_BEFORE - 1e-9)
elif case == "steady":
    # from the power-down operating point, nothing preset, against the running levels of a short run
    _, before = reference(corner)
    release = STEADY_RELEASE
    steady_pd = f"pwl(0 {{vdd}} {release:g} {{vdd}} {release + EDGE:g} 0)"
    _, (time, vout, gate_a, gate_b), state = run(corner, "wake_steady", steady_pd, release + WAKE + WINDOW,
                                                 probe_at=release + WAKE)
else:
    raise SystemExit("wake.py takes the case: pause or steady")
lsb = (before[0] - before[1]) / 127
error, peak = woken(time, vout, gate_a, gate_b, release, before, lsb)
bench.emit(error_lsb=error, gate_peak_v=peak, lsb_mv=lsb * 1e3, **state, **bench.gate_figures())
