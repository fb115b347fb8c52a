"""Supply current after 1 us in power-down, bench and calibration clocks running, logic on the kit's cells."""

import os

import dacbench as bench

STDCELLS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
LOGIC = bench.ROOT / "build" / "synth" / "dac_cal.spice"
STOP = 1.1e-6
trim = " ".join(f"trim{bit}" for bit in range(7, -1, -1))

corner = bench.Corner()
if not LOGIC.is_file():
    raise bench.BenchError(f"{LOGIC} is missing: run make synth")
body = "\n".join([
    bench.supplies(pd="{vdd}"), bench.clock_sources(),
    bench.static_gate_lines("a", 127, corner.vdd),
    bench.static_gate_lines("b", 0, corner.vdd),
    "Vcal cal_src 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)",
    "Rcal cal_src cal_clk 50",
    "Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})",
    "Vstart start 0 0",
    f"Xcal vdd 0 cal_clk rst_n start pd cmp cmp_clk chop {trim} done clipped dac_cal",
    bench.dut(),
    "* a mean over 100 ns of an idle circuit needs no tight tolerance, and the",
    "* 2700 logic transistors make every step of this 1.1 us run expensive",
    ".option reltol=1e-3",
    ".save i(vdd)",
    f".tran 50p {STOP:g} 0 250p",
    ".control", "run",
    f"meas tran idd avg i(vdd) from={STOP - 100e-9:g} to={STOP:g}",
    ".endc",
])
text = bench.ngspice(corner, "powerdown", body, extra_includes=[STDCELLS, str(LOGIC)])
(idd,) = bench.need(bench.values(text), "idd")
bench.emit(idd_ua=-idd * 1e6)
