"""Shared pieces of the whole-circuit testbenches: decks, bench drive and ngspice runs."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wimpel.spectrum import cell_states  # noqa: E402
from wimpel.waveform import read_raw_last  # noqa: E402

PERIOD = 1e-9
DUTY = 0.49
CLOCK_EDGE = 40e-12
CLOCK_SOURCE_OHM = 50
DATA_EDGE = 30e-12
DATA_SOURCE_OHM = 100
# near the middle of the retimers' capture edges after their bench clock edge, over corners and trim codes
CAPTURE = 525e-12
IREF = 50e-6
# share of the driver swing that reaches a multiplexer gate, and the drivers' duty cycle
COUPLING = 0.88
DRIVER_DUTY = 0.62
LOAD_OHM = 25
CELLS = 11
TRIM_BITS = 8


class BenchError(RuntimeError):
    pass


class Corner:
    """What signoff tells a command bench, or a plain typical corner by hand."""

    def __init__(self):
        self.folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bench"))
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = os.environ.get("SIGNOFF_HEADER", "")
        self.netlist = os.environ.get("SIGNOFF_NETLIST", "")
        if not self.header or not self.netlist:
            raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and the cells")
        self.name = os.environ.get("SIGNOFF_CORNER", "typ")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])


def deck(corner, name, body, extra_includes=()):
    includes = [corner.header, corner.netlist, str(ROOT / "cells" / "wimpel_dac.spice"), *extra_includes]
    text = [f"* {name} at {corner.name}"]
    text += [f'.include "{path}"' for path in includes]
    text += [body, ".end", ""]
    path = corner.folder / f"{name}.sp"
    path.write_text("\n".join(text))
    return path


ERRORS = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|singular matrix"
                    r"|unable to open|no such vector|could not find")


def ngspice(corner, name, body, extra_includes=()):
    """Run one deck and return its log. Any error line stops the bench."""
    path = deck(corner, name, body, extra_includes)
    log = path.with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    found = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    if done.returncode or found:
        raise BenchError(f"ngspice failed on {path}: {found[:3] or 'exit ' + str(done.returncode)}")
    return text


def values(text):
    """The last value printed for each 'name = number' line."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", text):
        found[name.lower()] = float(number)
    return found


def need(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no value for {', '.join(missing)}")
    return [found[name] for name in names]


# bench drive

def clock_sources():
    """Differential 1 GHz clock with a 49 % duty cycle, 40 ps edges, through 50 ohm.

    clk_p is high from t = 0, so sub-DAC A holds the output in the operating point.
    """
    fall = DUTY * PERIOD - CLOCK_EDGE / 2
    low = (1 - DUTY) * PERIOD - CLOCK_EDGE
    return "\n".join([
        f"Vclkp clkp_src 0 pulse({{vdd}} 0 {fall:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} {low:.6g} {PERIOD:.6g})",
        f"Vclkn clkn_src 0 pulse(0 {{vdd}} {fall:.6g} {CLOCK_EDGE:.6g} {CLOCK_EDGE:.6g} {low:.6g} {PERIOD:.6g})",
        f"Rclkp clkp_src clk_p {CLOCK_SOURCE_OHM}",
        f"Rclkn clkn_src clk_n {CLOCK_SOURCE_OHM}",
    ])


def clock_stopped(phase_a_on):
    """Static clock: phase A on the output, or phase B."""
    high, low = ("{vdd}", "0") if phase_a_on else ("0", "{vdd}")
    return f"Vclkp clk_p 0 {high}\nVclkn clk_n 0 {low}"


def gate_lines(side, times, codes, vdd, ic=True):
    """PWL drives of one sub-DAC's 11 data pins, a high bit steering its cell to out_p.

    codes[k] is presented at times[k]; the first code holds from t = 0. The
    retimer takes each code on its next capture edge.

    The retimer's latches float in an operating point. A first capture from
    mid-rail switch gates kicked vcas down by 0.3 V, and 4 ns later it was
    still 0.18 V low, so the switch gates and every latch node start at the
    first code, as a running retimer would hold them. ic=False leaves that
    .ic line out, for a deck that starts from the power-down operating point.
    """
    states = np.array([cell_states(int(code)) for code in codes])
    lines = []
    preset = []
    for cell in range(CELLS):
        high = states[0, cell] == 1
        preset += [f"v(xdut.{side}_p{cell})={0 if high else vdd:.4g}", f"v(xdut.{side}_n{cell})={vdd if high else 0:.4g}",
                   f"v(xdut.xret{side}.x{cell}.m)={0 if high else vdd:.4g}",
                   f"v(xdut.xret{side}.x{cell}.mi)={vdd if high else 0:.4g}",
                   f"v(xdut.xret{side}.x{cell}.y_p)={vdd if high else 0:.4g}",
                   f"v(xdut.xret{side}.x{cell}.y_n)={0 if high else vdd:.4g}"]
        level = np.where(states[:, cell] == 1, vdd, 0.0)
        points = [(0.0, level[0])]
        for time, before, after in zip(times[1:], level[:-1], level[1:]):
            if before != after:
                points += [(time, before), (time + DATA_EDGE, after)]
        pwl = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
        node = f"{side}{cell}"
        lines.append(f"V{node} {node}_src 0 pwl({pwl})")
        lines.append(f"R{node} {node}_src {node} {DATA_SOURCE_OHM}")
    if ic:
        lines.append(".ic " + " ".join(preset))
    return "\n".join(lines)


def static_gate_lines(side, code, vdd, ic=True):
    return gate_lines(side, [0.0], [code], vdd, ic)


def trim_lines(code, vdd):
    return "\n".join(f"Vtrim{bit} trim{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(TRIM_BITS))


def dut(name="xdut"):
    bus = lambda prefix: " ".join(f"{prefix}{cell}" for cell in range(CELLS - 1, -1, -1))
    trim = " ".join(f"trim{bit}" for bit in range(TRIM_BITS - 1, -1, -1))
    return (f"{name} vdd 0 iref pd clk_p clk_n {bus('a')} {bus('b')} "
            f"{trim} chop cmp_clk cmp out_p out_n wimpel_dac")


def supplies(pd="0"):
    return "\n".join([
        "Vdd vdd 0 {vdd}",
        f"Iref 0 iref {IREF:g}",
        f"Vpd pd 0 {pd}",
        f"Rloadp out_p 0 {LOAD_OHM}",
        f"Rloadn out_n 0 {LOAD_OHM}",
    ])


def launch_times(side, cycles, start=0.0):
    """When each code reaches a sub-DAC's data pins: half a period ahead of the middle of its capture window.

    Sub-DAC A holds the output while clk_p is high, so its retimer takes the
    code for cycle m after clk_p falls in cycle m - 1. B holds it while clk_n
    is high, so its code for cycle m is taken after clk_p rises in cycle m.
    """
    m = np.arange(cycles)
    edge = (m - 1) * PERIOD + DUTY * PERIOD if side == "a" else m * PERIOD
    return start + edge + CAPTURE - PERIOD / 2


def ladder_preset(vdd, duty_a, duty_b):
    """Duty filter nodes preset to the driver averages that reach them.

    The filter loads the drivers, so a ladder left at its operating point
    moves the driver means by some 1.3 mV (about two trim codes) over the
    first 15 ns while it charges.
    """
    nodes = [f"v(xdut.xfilt.{node}_p)={vdd * duty_a:.4f}" for node in ("mid", "second")]
    nodes += [f"v(xdut.xfilt.{node}_n)={vdd * duty_b:.4f}" for node in ("mid", "second")]
    nodes += [f"v(xdut.lp_p)={vdd * duty_a:.4f}", f"v(xdut.lp_n)={vdd * duty_b:.4f}"]
    return ".ic " + " ".join(nodes)


_presets = {}


def gate_preset(corner, trim_code):
    """Coupling capacitors preset to their running charge, from a power-down operating point.

    The gate bias has a time constant of about 1 us, so a bench that started
    from an unbiased capacitor would spend microseconds settling. The op run
    finds vb. At t = 0 phase A is high, so gate A starts at vb plus the coupled
    swing times the time drv_a spends low, and gate B at vb minus the swing
    times the time drv_b spends high. Both drivers are high for about 0.62 of
    the period, because the phases overlap at both crossovers.
    """
    key = (corner.folder, trim_code)
    if key in _presets:
        return _presets[key]
    body = "\n".join([supplies(pd="{vdd}"), clock_stopped(False), static_gate_lines("a", 0, corner.vdd),
                      static_gate_lines("b", 0, corner.vdd), trim_lines(trim_code, corner.vdd),
                      "Vchop chop 0 0", "Vcmpclk cmp_clk 0 0", dut(),
                      ".control", "op", "print v(xdut.xmux.vb)", ".endc"])
    text = ngspice(corner, "preset_op", body)
    match = re.search(r"v\(xdut\.xmux\.vb\)\s*=\s*(\S+)", text)
    if not match:
        raise BenchError("the preset run printed no vb")
    vb = float(match[1])
    coupled = COUPLING * corner.vdd
    high = vb + coupled * (1 - DRIVER_DUTY)
    low = vb - coupled * DRIVER_DUTY
    _presets[key] = f".ic v(xdut.xmux.ga)={high:.4f} v(xdut.xmux.gb)={low:.4f} v(xdut.xmux.vb)={vb:.4f}"
    return _presets[key]


def whole_circuit(corner, lines_a, lines_b, trim_code, pd="0", preset=None, chop="0", start=True):
    """The circuit with its bench drive, the clock running, the gates preset and the comparator idle.

    preset takes the .ic line of an earlier gate_preset, which saves its
    operating point. start adds the running circuit's solution as a nodeset,
    for a deck that starts with pd low.
    """
    body = "\n".join([
        supplies(pd), clock_sources(), lines_a, lines_b, trim_lines(trim_code, corner.vdd),
        f"Vchop chop 0 {chop}", "Vcmpclk cmp_clk 0 0", dut(), preset or gate_preset(corner, trim_code),
    ])
    return "\n".join([body, nodeset(corner, body)]) if start else body


# operating point from a running solution

_solutions = {}


def running_solution(corner):
    """Every node inside the circuit at the start of a running deck, A at 127 and B at 0, solved once a bench.

    From nothing, the whole circuit's operating point takes about 600
    iterations of gmin stepping (some 20 s). Started from this solution, a
    deck of the same bench finds its own in a few dozen.
    """
    if corner.folder not in _solutions:
        body = "\n".join([
            whole_circuit(corner, static_gate_lines("a", 127, corner.vdd), static_gate_lines("b", 0, corner.vdd), 128,
                          start=False),
            ".tran 1p 1p", ".control", "run", "set filetype=ascii", "write running_op.raw", ".endc",
        ])
        ngspice(corner, "running_op", body)
        state = read_raw_last(corner.folder / "running_op.raw")
        _solutions[corner.folder] = {name: value for name, value in state.items()
                                     if name.startswith("v(xdut.") and "#" not in name}
    return _solutions[corner.folder]


def nodeset(corner, body):
    """.nodeset lines from the running solution for every node that body does not preset with .ic.

    A nodeset only moves where Newton starts, so the deck's own operating
    point is unchanged. An .ic line added to the deck after this still holds
    its node, over the nodeset.
    """
    preset = set(re.findall(r"(v\([^)]*\))=", " ".join(line for line in body.splitlines() if line.startswith(".ic"))))
    names = [f"{name}={value:.6g}" for name, value in running_solution(corner).items() if name not in preset]
    return "\n".join(".nodeset " + " ".join(names[index:index + 8]) for index in range(0, len(names), 8))


def emit(**figures):
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise BenchError(f"{name} has no finite value")
        print(f"{name} = {value:.6g}")
