"""Supply current in power-down, bench and calibration clocks running, logic on the kit's cells."""

import os

import dacbench as bench
import steady_state

STDCELLS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
LOGIC = bench.ROOT / "build" / "synth" / "dac_cal.spice"
# Each deck starts from its power-down operating point with nothing preset, so
# only the clocks' share is left to settle. At fast, in the decks of 862b3ad
# (whose retimers were still preset), the mean over 150 to 250 ns came out
# 25 nA above the one over 1.0 to 1.1 us for the analog deck and 8 nA below it
# for the logic, so the shorter run read 17 nA high in all.
STOP = 300e-9
WINDOW_START = STOP - 100e-9
MID_CODE = 128
trim = " ".join(f"trim{bit}" for bit in range(7, -1, -1))

corner = bench.Corner()
if not LOGIC.is_file():
    raise bench.BenchError(f"{LOGIC} is missing: run make synth")


def mean_current(name, body, extra_includes=(), probes=False):
    """Mean supply current over the last 100 ns, from its own run, and the probes at its start."""
    body = "\n".join([
        body,
        # a mean over 100 ns of an idle circuit needs no tight tolerance
        ".option reltol=1e-3",
        ".save i(vdd)",
        *([steady_state.save_line()] if probes else []),
        f".tran 50p {STOP:g} 0 250p",
        ".control", "run",
        f"meas tran idd avg i(vdd) from={WINDOW_START:g} to={STOP:g}",
        *(steady_state.measure_lines(WINDOW_START) if probes else []),
        ".endc",
    ])
    text = bench.ngspice(corner, name, body, extra_includes)
    steady_state.check_start(text, name)
    found = bench.values(text)
    (idd,) = bench.need(found, "idd")
    return -idd, found


# The analog blocks and the logic share only the supply and static nets in
# power-down, so each runs in a deck of its own: together, the 2700 logic
# transistors had to follow every edge of the 1 GHz clock, and the run did not
# finish within the bench's 30 minutes. The trim pins hold the reset result
# that the logic shows.
analog, found = mean_current("powerdown_analog", "\n".join([
    bench.supplies(pd="{vdd}"), bench.clock_sources(),
    bench.static_gate_lines("a", 127, corner.vdd, ic=False),
    bench.static_gate_lines("b", 0, corner.vdd, ic=False),
    bench.trim_lines(MID_CODE, corner.vdd),
    "Vchop chop 0 0", "Vcmpclk cmp_clk 0 0",
    bench.dut(),
]), probes=True)
state = steady_state.window_state(found, corner.vdd)
logic, _ = mean_current("powerdown_logic", "\n".join([
    "Vdd vdd 0 {vdd}", "Vpd pd 0 {vdd}", "Vcmp cmp 0 0", "Vstart start 0 0",
    "Vcal cal_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)",
    "Rcal cal_src cal_clk 50",
    "Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})",
    f"Xcal vdd 0 cal_clk rst_n start pd cmp cmp_clk chop {trim} done clipped dac_cal",
    *(f"XCW{node} {node} 0 cparasitic c=5f" for node in ["cmp_clk", "chop", *trim.split()]),
]), [STDCELLS, str(LOGIC)])
bench.emit(idd_ua=(analog + logic) * 1e6, analog_ua=analog * 1e6, logic_ua=logic * 1e6, **state)
