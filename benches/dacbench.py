"""Shared pieces of the whole-circuit testbenches: decks, bench drive and ngspice runs."""

import os
import re
import subprocess
import sys
from pathlib import Path

from dataclasses import dataclass
from functools import partial

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wimpel.gates import LIMIT, SPREAD, GateError, check_offsets, gate_offsets, next_preset, worst  # noqa: E402
from wimpel.spectrum import cell_states  # noqa: E402
from wimpel.waveform import mean_over_periods, pulse_of, read_raw_last, read_wrdata, repeating_source  # noqa: E402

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


# Running state of the gates and the duty filter. Both drivers are high for
# about 0.62 of the period, because the phases overlap at both crossovers,
# and a gate sees about 0.88 of its driver's swing: the first guess only.
PRESET_RUN = 2.75e-9
# The preset runs take reltol 1e-3 whatever their deck runs with. A preset
# found at 1e-4 sat up to 0.5 mV under one found at 1e-3, so a deck at 1e-4
# reads a few tenths of a millivolt on both gates, which it checks itself.
PRESET_OPTIONS = ".option reltol=1e-3"
PRESET_TOLERANCE = 0.1e-3
# a run this close to vb moves the next preset to within a few hundredths of a millivolt
LINEAR = 2e-3
PRESET_RUNS = 5
# a gate's mean moves by about these shares of a change in its preset, gate A
# starting high and gate B low, because the switches add gate charge while on
FOLLOWS = (1.01, 1.04)
DUTY_PER_CODE = 0.49e-3


@dataclass
class Preset:
    """Gate, vb and ladder levels at t = 0 that the circuit itself runs with, and the run that showed it."""

    code: int
    gate_a: float
    gate_b: float
    vb: float
    duty_a: float
    duty_b: float
    vdd: float
    means: dict = None
    record: object = None
    state: dict = None

    @property
    def ic(self):
        gates = f".ic v(xdut.xmux.ga)={self.gate_a:.6f} v(xdut.xmux.gb)={self.gate_b:.6f} v(xdut.xmux.vb)={self.vb:.6f}"
        return "\n".join(["* gates and duty filter at their own running state", gates,
                          ladder_preset(self.vdd, self.duty_a, self.duty_b)])

    @property
    def offsets(self):
        """Each gate's mean minus vb's over the last period of its run."""
        return self.means["gate_a"] - self.means["vb"], self.means["gate_b"] - self.means["vb"]

    def shifted(self, shift):
        """The same preset with gate A and gate B moved by shift."""
        return Preset(self.code, self.gate_a + shift[0], self.gate_b + shift[1], self.vb, self.duty_a, self.duty_b,
                      self.vdd)

    def next(self, history, vb):
        """The preset for the next run, after this run's gate offsets join each gate's history.

        history holds each gate's (preset above vb, offset) pairs, and vb is a
        function of the two driver duties, this run's means, on which the gates ride.
        """
        for runs, level, offset in zip(history, (self.gate_a, self.gate_b), self.offsets):
            runs.append((level - self.vb, offset))
        duty_a, duty_b = self.means["drive_a"] / self.vdd, self.means["drive_b"] / self.vdd
        level = vb(duty_a, duty_b)
        gate_a, gate_b = (level + next_preset(runs, follows) for runs, follows in zip(history, FOLLOWS))
        return Preset(self.code, gate_a, gate_b, level, duty_a, duty_b, self.vdd)


def ic_lines(values):
    names = [f"{name}={value:.7g}" for name, value in values.items()]
    return "\n".join(".ic " + " ".join(names[index:index + 8]) for index in range(0, len(names), 8))


# the filter with the comparator as its load still wandered by 0.15 mV between 100 and 200 ns
# at typical, and held within 0.1 uV a period from 250 ns
REPLAY = 250e-9
# a filter still moving by this much a period has not reached its own steady state
REPLAY_DRIFT = 10e-6


def filter_state(corner, name, record, start, stop=REPLAY, chops=(False, True)):
    """Duty filter nodes in both chop states at stop, fed the recorded drivers until they repeat.

    The filter and the comparator run alone. Each driver is replayed as a
    trapezoid with the levels, edges and exact mean of its period from start
    in the record, which keeps ngspice's breakpoints to four a period. Time
    zero of the replay is start in the record, so stop picks the phase.
    """
    sources, means = [], []
    for side in ("a", "b"):
        driver = record[f"v(xdut.drv_{side})"]
        pulse = pulse_of(record.time, driver, start, PERIOD)
        means.append(mean_over_periods(record.time, driver, start, PERIOD, 1))
        sources.append(f"Vdrv{side} drv_{side} 0 {pulse.source()}")
    # the straight instance xs has chop low, the swapped one xw chop high
    instances = {False: ("xs", means[0], means[1], "0"), True: ("xw", means[1], means[0], "{vdd}")}
    presets, circuit = {}, []
    for chop in chops:
        instance, level_p, level_n, chop_level = instances[chop]
        for side, value in (("p", level_p), ("n", level_n)):
            for node in ("mid", "second"):
                presets[f"v({instance}.{node}_{side})"] = value
            presets[f"v({instance}_{side})"] = value
        circuit += [f"Vchop{instance} chop_{instance} 0 {chop_level}",
                    f"{instance} vdd 0 pd drv_a drv_b chop_{instance} {instance}_p {instance}_n duty_filter",
                    f"xc{instance[1]} vdd 0 pd cmp_clk {instance}_p {instance}_n cmp_{instance} strongarm"]
    watched = instances[chops[0]][0]
    body = "\n".join([
        "Vdd vdd 0 {vdd}", "Vpd pd 0 0", "Vcmpclk cmp_clk 0 0",
        *sources, *circuit,
        ic_lines(presets),
        f".tran 5p {stop:.6g} {stop - 2 * PERIOD:.6g} 50p",
        ".control", "run",
        f"let straight = v({watched}_p) - v({watched}_n)",
        f"meas tran drift_before avg straight from={stop - 2 * PERIOD:.6g} to={stop - PERIOD:.6g}",
        f"meas tran drift_after avg straight from={stop - PERIOD:.6g} to={stop:.6g}",
        "set filetype=ascii",
        f"write {name}.raw",
        ".endc",
    ])
    before, after = need(values(ngspice(corner, name, body)), "drift_before", "drift_after")
    if abs(after - before) > REPLAY_DRIFT:
        raise BenchError(f"{name}: the filter still moves by {abs(after - before) * 1e6:.1f} uV a period")
    state = read_raw_last(corner.folder / f"{name}.raw")
    return {chop: renamed(state, replay_names(instances[chop][0])) for chop in chops}


def replay_names(instance):
    """(replay prefix, whole-circuit prefix) of the filter, comparator and ladder output nodes of a replay instance."""
    return ((f"v({instance}.", "v(xdut.xfilt."), (f"v(xc{instance[1]}.", "v(xdut.xcmp."),
            (f"v({instance}_p)", "v(xdut.lp_p)"), (f"v({instance}_n)", "v(xdut.lp_n)"))


def renamed(nodes, prefixes):
    """The nodes whose names start with the first of a pair of prefixes, under the second; branch currents left out."""
    found = {}
    for key, value in nodes.items():
        for prefix, partner in prefixes:
            if key.startswith(prefix) and "#" not in key:
                found[partner + key[len(prefix):]] = value
                break
    return found


# A reading replay starts from the settled trapezoid replay, about 0.1 mV from its
# own state at typical, and the ladder's slowest mode is about 10 ns. Started
# 0.27 mV off, it held within 1 uV from 75 ns.
READING_REPLAY = 90e-9
# driver points within 0.5 mV of the record: 286 of 722 over three periods, and
# the reading within 5 uV of the unthinned replay's at typical
THINNING = 0.5e-3


def filter_reading(corner, name, record, start, periods, nodes, stop=READING_REPLAY):
    """Settled chop-low filter output, fed the whole circuit's own drivers over whole periods from start.

    The filter and the comparator run alone from nodes (named as in the whole
    circuit), with each driver repeating its record thinned to THINNING.
    Trapezoids with the same levels, edges and means read up to 0.25 mV off,
    so the shape of the driver edges counts here. Returns the mean over the
    last `periods` periods, which must hold within REPLAY_DRIFT of the ones before.
    """
    span = periods * PERIOD
    sources = [f"Vdrv{side} drv_{side} 0 "
               + repeating_source(record.time, record[f"v(xdut.drv_{side})"], start, span, THINNING)
               for side in ("a", "b")]
    presets = renamed(nodes, [(circuit, replay) for replay, circuit in replay_names("xs")])
    if not any(key.startswith("v(xs.mid") for key in presets):
        raise BenchError(f"{name}: no ladder state to start from")
    before, after = stop - 2 * span, stop - span
    body = "\n".join([
        "Vdd vdd 0 {vdd}", "Vpd pd 0 0", "Vcmpclk cmp_clk 0 0", "Vchop chop_xs 0 0",
        *sources,
        "xs vdd 0 pd drv_a drv_b chop_xs xs_p xs_n duty_filter",
        "xcs vdd 0 pd cmp_clk xs_p xs_n cmp_xs strongarm",
        ic_lines(presets),
        f".tran 5p {stop:.6g} {before:.6g} 50p",
        ".control", "run",
        "let straight = v(xs_p) - v(xs_n)",
        f"meas tran reading_before avg straight from={before:.6g} to={after:.6g}",
        f"meas tran reading avg straight from={after:.6g} to={stop:.6g}",
        ".endc",
    ])
    earlier, reading = need(values(ngspice(corner, name, body)), "reading_before", "reading")
    if abs(reading - earlier) > REPLAY_DRIFT:
        raise BenchError(f"{name}: the filter still moves by {abs(reading - earlier) * 1e6:.1f} uV "
                         f"over {periods} periods")
    return reading


_vb = {}
_presets = {}
_predicted = {}


# (phase A on, drv_a high, drv_b high) of the three states that the drivers run through
DRIVER_STATES = {"a": (1, 1, 0), "b": (0, 0, 1), "both": (1, 1, 1)}


def held_clock_deck(corner):
    """The whole circuit with the clock held, phase A on where the parameter on_a is 1.

    A holds 127 and B 0, as in a running deck, each driver output is preset
    high or low by the parameters high_a and high_b, and the gates and vb
    are left to their operating point.
    """
    return "\n".join([".param on_a=1 high_a=1 high_b=0", supplies(),
                      "Vclkp clk_p 0 {vdd*on_a}", "Vclkn clk_n 0 {vdd*(1-on_a)}",
                      static_gate_lines("a", 127, corner.vdd), static_gate_lines("b", 0, corner.vdd),
                      trim_lines(128, corner.vdd), "Vchop chop 0 0", "Vcmpclk cmp_clk 0 0", dut(),
                      ".ic v(xdut.drv_a)={vdd*high_a} v(xdut.drv_b)={vdd*high_b}"])


def driver_states_vb(corner):
    """vb at the operating point with pd low in each state of the drivers: A high, B high, both high.

    vb settles over a few hundred nanoseconds. In power-down the hold gates
    tie the floating driver outputs to it and their leakage lifts it, by
    about 0.1 V at fast, so its power-down level is no preset for a running
    deck. With pd low it sits at the divider's level, which the driver states
    move a little, so vb is preset from these states, weighted by the time
    the drivers spend in each.
    """
    if corner.folder not in _vb:
        control = []
        for state, (phase_a, high_a, high_b) in DRIVER_STATES.items():
            control += [f"alterparam on_a={phase_a}", f"alterparam high_a={high_a}", f"alterparam high_b={high_b}",
                        "reset", "tran 1p 2p", f"meas tran vb_{state} find v(xdut.xmux.vb) at=1p"]
        body = held_clock_deck(corner)
        body = "\n".join([body, nodeset(corner, body, held_solution(corner)), ".save v(xdut.xmux.vb)",
                           ".control", *control, ".endc"])
        found = values(ngspice(corner, "preset_vb", body))
        _vb[corner.folder] = dict(zip(DRIVER_STATES, need(found, *(f"vb_{state}" for state in DRIVER_STATES))))
    return _vb[corner.folder]


def running_vb(corner, duty_a, duty_b):
    """vb's running level for these driver duties.

    The drivers are never both low, so each is high alone for one minus the
    other's duty, and both are high for the rest.
    """
    states = driver_states_vb(corner)
    return (1 - duty_b) * states["a"] + (1 - duty_a) * states["b"] + (duty_a + duty_b - 1) * states["both"]


def first_guess(corner, trim_code, vb=None):
    """At t = 0 phase A is high: gate A sits above its mean by the coupled swing times the time drv_a is low.

    vb is its running level unless given.
    """
    if vb is None:
        vb = running_vb(corner, DRIVER_DUTY, DRIVER_DUTY)
    coupled = COUPLING * corner.vdd
    return Preset(trim_code, vb + coupled * (1 - DRIVER_DUTY), vb - coupled * DRIVER_DUTY, vb,
                  DRIVER_DUTY, DRIVER_DUTY, corner.vdd)


def neighbour_guess(corner, known, trim_code):
    """From the nearest code already found, moving gate A and drv_a's duty with the code.

    The slopes are those between the two nearest codes where two are known.
    """
    codes = sorted(known, key=lambda code: abs(code - trim_code))
    nearest = known[codes[0]]
    gate_slope, duty_slope = -COUPLING * corner.vdd * DUTY_PER_CODE, DUTY_PER_CODE
    if len(codes) > 1:
        other = known[codes[1]]
        gate_slope = (other.gate_a - nearest.gate_a) / (other.code - nearest.code)
        duty_slope = (other.duty_a - nearest.duty_a) / (other.code - nearest.code)
    step = trim_code - nearest.code
    duty_a = nearest.duty_a + duty_slope * step
    return Preset(trim_code, nearest.gate_a + gate_slope * step, nearest.gate_b,
                  running_vb(corner, duty_a, nearest.duty_b), duty_a, nearest.duty_b, corner.vdd)


def preset_run(corner, preset, name):
    """Static opposite codes, A at 127 and B at 0, from a preset: means of the last period and the state at its end."""
    body = "\n".join([
        whole_circuit(corner, static_gate_lines("a", 127, corner.vdd), static_gate_lines("b", 0, corner.vdd),
                      preset.code, preset=preset.ic),
        PRESET_OPTIONS,
        f".tran 5p {PRESET_RUN:.6g} {PRESET_RUN - PERIOD - 0.1e-9:.6g} 10p",
        ".control", "run",
        "let vout = v(out_p) - v(out_n)",
        "set wr_vecnames",
        f"wrdata {name}.txt vout v(xdut.xmux.ga) v(xdut.xmux.gb) v(xdut.xmux.vb) v(xdut.drv_a) v(xdut.drv_b)",
        "set filetype=ascii",
        f"write {name}.raw",
        ".endc",
    ])
    ngspice(corner, name, body)
    state = read_raw_last(corner.folder / f"{name}.raw")
    if abs(state["time"] - PRESET_RUN) > 1e-15:
        raise BenchError(f"{name} ended at {state['time']:g} s")
    record = read_wrdata(corner.folder / f"{name}.txt", vectors=6)
    start = PRESET_RUN - PERIOD
    keys = ("vout", "gate_a", "gate_b", "vb", "drive_a", "drive_b")
    means = {key: mean_over_periods(record.time, values, start, PERIOD, 1) for key, values in zip(keys, record.values)}
    return means, record, state


def gate_preset(corner, trim_code, final=False):
    """Gates, vb and duty filter preset to the running state at this corner and trim code.

    The gate bias takes about 1 us and the ladder 60 to 80 ns, far longer
    than a bench runs, so both start preset. Each gate must start where its
    mean over a period equals vb, which depends on the corner, the trim code
    and the coupled gate charge, so short runs with static opposite codes
    find it: each one moves the presets by what the last missed. Once a run
    is within LINEAR of vb, the next preset lands within a few hundredths of
    a millivolt (as the runs that checked it showed), so it is handed to the
    longer deck without a run of its own, and the deck checks its own gate
    means. A caller that takes its figures from the last preset run itself
    (final) gets a run that is within the deck check's limits. The ladder
    takes the driver means of the run before.
    """
    known = _presets.setdefault(corner.folder, {})
    predicted = _predicted.setdefault(corner.folder, {})
    history = ([], [])
    vb = partial(running_vb, corner)
    if trim_code in known:
        preset = known[trim_code]
        try:
            check_offsets(*preset.offsets, PRESET_TOLERANCE if not final else LIMIT, SPREAD)
            return preset
        except GateError:
            pass
        if trim_code in predicted and not final:
            return predicted[trim_code]
        preset = predicted.get(trim_code) or preset.next(history, vb)
    elif known:
        preset = neighbour_guess(corner, known, trim_code)
    else:
        preset = first_guess(corner, trim_code)
    for run in range(PRESET_RUNS):
        name = f"preset_{trim_code}_{len(history[0])}"
        preset.means, preset.record, preset.state = preset_run(corner, preset, name)
        offsets = preset.offsets
        print(f"{name}: gates {offsets[0] * 1e3:+.3f} and {offsets[1] * 1e3:+.3f} mV off vb", file=sys.stderr)
        known[trim_code] = preset
        try:
            check_offsets(*offsets, PRESET_TOLERANCE if not final else LIMIT, SPREAD)
            return preset
        except GateError:
            if run == PRESET_RUNS - 1:
                break
        preset = preset.next(history, vb)
        if not final and max(map(abs, offsets)) <= LINEAR:
            print(f"preset at trim code {trim_code}: moved by the last run's miss, checked by the deck", file=sys.stderr)
            predicted[trim_code] = preset
            return preset
    # A search that stalls short of PRESET_TOLERANCE still leaves the deck to
    # check its own gate means, and run again from moved presets where they miss.
    try:
        check_offsets(*offsets)
    except GateError as error:
        raise BenchError(f"gate preset at trim code {trim_code}: {error} after {PRESET_RUNS} runs") from None
    print(f"gate preset at trim code {trim_code}: not within {PRESET_TOLERANCE * 1e3:g} mV after {PRESET_RUNS} runs, "
          "left to the deck's own check", file=sys.stderr)
    return preset


# Retimer storage nodes, each with whether it follows the data bit or its
# inverse: master output m, slave outputs y_p and y_n.
RETIMER_NODES = (("m", False), ("y_p", True), ("y_n", False))
HELD_TOLERANCE = 20e-6
HELD_TIME = 20e-12


def held_levels(corner, preset, states, name="held"):
    """Differential output with the clock held, each state an operating point.

    states maps a name to (phase A on, bit of A, bit of B), every cell of a
    sub-DAC at that bit. The gate on the output starts at the running high
    level of the preset and the other at its low level, for A and B alike,
    and the retimers hold the codes. Each state runs for HELD_TIME and must
    not move by more than HELD_TOLERANCE.
    """
    vdd = corner.vdd
    nodes = []
    for side in ("a", "b"):
        for cell in range(CELLS):
            for node, follows in RETIMER_NODES:
                level = f"bit_{side}" if follows else f"(1-bit_{side})"
                nodes.append(f"v(xdut.xret{side}.x{cell}.{node})={{vdd*{level}}}")
            nodes += [f"v(xdut.{side}_p{cell})={{vdd*(1-bit_{side})}}", f"v(xdut.{side}_n{cell})={{vdd*bit_{side}}}"]
    on, off = preset.gate_a, preset.gate_b
    control = []
    for state, (phase_a, bit_a, bit_b) in states.items():
        control += [f"alterparam on_a={int(phase_a)}", f"alterparam bit_a={bit_a}", f"alterparam bit_b={bit_b}",
                    "reset", f"tran 2p {HELD_TIME:g} 0 2p",
                    "let vout = v(out_p) - v(out_n)",
                    f"meas tran {state}_early avg vout from=0 to={HELD_TIME / 2:g}",
                    f"meas tran {state} avg vout from={HELD_TIME / 2:g} to={HELD_TIME:g}"]
    body = "\n".join([
        ".param on_a=1 bit_a=1 bit_b=0",
        supplies(),
        "Vclkp clk_p 0 {vdd*on_a}", "Vclkn clk_n 0 {vdd*(1-on_a)}",
        *(f"V{side}{cell} {side}{cell} 0 {{vdd*bit_{side}}}" for side in ("a", "b") for cell in range(CELLS)),
        trim_lines(preset.code, vdd), "Vchop chop 0 0", "Vcmpclk cmp_clk 0 0", dut(),
        f".ic v(xdut.xmux.ga)={{on_a*{on:.6f} + (1-on_a)*{off:.6f}}} "
        f"v(xdut.xmux.gb)={{on_a*{off:.6f} + (1-on_a)*{on:.6f}}} v(xdut.xmux.vb)={preset.vb:.6f}",
        ".ic " + " ".join(nodes),
        ladder_preset(vdd, preset.duty_a, preset.duty_b),
    ])
    body = "\n".join([body, nodeset(corner, body), ".save v(out_p) v(out_n)", ".control", *control, ".endc"])
    text = ngspice(corner, name, body)
    if "IC on non-existent node" in text:
        raise BenchError("a held state presets a node that the circuit does not have (retimer changed?)")
    found = values(text)
    levels = {}
    for state in states:
        early, level = need(found, f"{state}_early", state)
        if abs(level - early) > HELD_TOLERANCE:
            raise BenchError(f"{state} moved by {(level - early) * 1e6:.1f} uV within its held state")
        levels[state] = level
    return levels


_gate_offsets = []


GATES = ("v(xdut.xmux.ga)", "v(xdut.xmux.gb)", "v(xdut.xmux.vb)")


def record_offsets(name, record, start, count):
    """Gate means of a deck's own record minus its vb's, over count periods from start.

    The record must carry the vectors named in GATES.
    """
    offsets = gate_offsets(record.time, *(record[vector] for vector in GATES), start, PERIOD, count)
    print(f"{name}: gate means {offsets[0] * 1e3:+.3f} and {offsets[1] * 1e3:+.3f} mV off vb", file=sys.stderr)
    return offsets


def accept_gates(name, offsets):
    """Gate offsets of a deck that has no second run; a miss stops the bench."""
    try:
        check_offsets(*offsets)
    except GateError as error:
        raise BenchError(f"{name}: {error}") from None
    _gate_offsets.append(offsets)
    return offsets


def check_gates(name, record, start, count):
    """Gate means of a deck's own record against its vb, where the deck is not run again."""
    return accept_gates(name, record_offsets(name, record, start, count))


def own_gates(name, run_deck, shift=(0.0, 0.0)):
    """A deck run from the gate preset and, where its own gate means miss, once more with the presets moved.

    The gate means follow the deck's data and tolerances by up to a few
    millivolts (at slow, code 0, the crossover deck read +0.7 and -1.3 mV
    from a preset that its static preset run held within 0.2 mV), so a deck
    that misses runs again with each gate's preset moved by its miss.
    run_deck takes the shifts of gate A and gate B in volts, starting from
    shift, and returns (result, offsets). Returns the result and the shifts
    it ran with. The bench fails if the second run misses too.
    """
    for attempt in (1, 2):
        result, offsets = run_deck(shift)
        try:
            check_offsets(*offsets)
        except GateError as error:
            if attempt == 2:
                raise BenchError(f"{name}: {error}, after a second preset") from None
            shift = (shift[0] - offsets[0] / FOLLOWS[0], shift[1] - offsets[1] / FOLLOWS[1])
            continue
        _gate_offsets.append(offsets)
        return result, shift


def gate_figures():
    """The worst gate offset of each gate over every deck checked, in mV."""
    if not _gate_offsets:
        raise BenchError("no deck checked its gate means")
    return {"ga_mean_mv": worst(offset[0] for offset in _gate_offsets) * 1e3,
            "gb_mean_mv": worst(offset[1] for offset in _gate_offsets) * 1e3}


def whole_circuit(corner, lines_a, lines_b, trim_code, pd="0", preset=None, chop="0", start=True):
    """The circuit with its bench drive, the clock running, the gates preset and the comparator idle.

    preset takes .ic lines of the deck's own; by default the gates and the
    duty filter start from gate_preset at the deck's trim code.
    start adds the running circuit's solution as a nodeset, for a deck that
    starts with pd low.
    """
    if preset is None:
        preset = gate_preset(corner, trim_code).ic
    body = "\n".join([
        supplies(pd), clock_sources(), lines_a, lines_b, trim_lines(trim_code, corner.vdd),
        f"Vchop chop 0 {chop}", "Vcmpclk cmp_clk 0 0", dut(), preset,
    ])
    return "\n".join([body, nodeset(corner, body)]) if start else body


# operating point from a running solution

_solutions = {}
_held = {}


def solution(corner, name, body):
    """Every node voltage at the end of a one-picosecond run of body, by name."""
    ngspice(corner, name, "\n".join([body, ".tran 1p 1p", ".control", "run",
                                      "set filetype=ascii", f"write {name}.raw", ".endc"]))
    state = read_raw_last(corner.folder / f"{name}.raw")
    return {node: value for node, value in state.items()
            if node.startswith("v(") and "#" not in node and not node.endswith("_src)")}


def held_solution(corner):
    """Every node with the clock held, A on at 127 and B at 0, drv_a high and drv_b low, solved once a bench.

    From nothing, the whole circuit's operating point takes 300 to 600
    iterations of gmin stepping (10 to 25 s); from this solution the three
    driver states of preset_vb take a few dozen each.
    """
    if corner.folder not in _held:
        _held[corner.folder] = solution(corner, "held_op", held_clock_deck(corner))
    return _held[corner.folder]


def held_vb(corner):
    """vb in the operating point with the clock held, phase A on: near enough its running level to start Newton from."""
    return held_solution(corner)["v(xdut.xmux.vb)"]


def running_solution(corner):
    """Every node where a running deck starts, A on at 127 and B at 0, from a first guess at code 128, solved once a bench.

    With the clock held the multiplexer gates sit at vb, the sub-DAC nodes
    near the supply and the filter empty, too far from a running deck for
    Newton, so the start of a running deck is solved once from there, and a
    deck of the same bench finds its own from this in a few iterations. The
    pins are kept too: at slow, Newton from a nodeset of the inner nodes
    alone failed on iref (a current into a diode) in every deck and fell
    back to gmin stepping.
    """
    if corner.folder not in _solutions:
        body = whole_circuit(corner, static_gate_lines("a", 127, corner.vdd), static_gate_lines("b", 0, corner.vdd),
                             128, preset=first_guess(corner, 128, held_vb(corner)).ic, start=False)
        body = "\n".join([body, nodeset(corner, body, held_solution(corner))])
        _solutions[corner.folder] = solution(corner, "running_op", body)
    return _solutions[corner.folder]


def nodeset(corner, body, start=None):
    """.nodeset lines from a solution (by default the running one) for every node that body neither presets nor drives.

    A nodeset only moves where Newton starts, so the deck's own operating
    point is unchanged. An .ic line added to the deck after this still holds
    its node, over the nodeset. A node tied to a voltage source gets none.
    """
    lines = body.splitlines()
    preset = set(re.findall(r"(v\([^)]*\))=", " ".join(line for line in lines if line.startswith(".ic"))))
    driven = {f"v({node.lower()})" for line in lines if line[:1] in "Vv" and len(line.split()) > 3
              for node in line.split()[1:3] if node != "0"}
    start = running_solution(corner) if start is None else start
    names = [f"{name}={value:.6g}" for name, value in start.items() if name not in preset and name not in driven]
    return "\n".join(".nodeset " + " ".join(names[index:index + 8]) for index in range(0, len(names), 8))


def emit(**figures):
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise BenchError(f"{name} has no finite value")
        print(f"{name} = {value:.6g}")
