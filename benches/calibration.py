"""The successive-approximation search of dac_cal, in Icarus through d_cosim, on the whole circuit."""

import dacbench as bench

VVP = bench.ROOT / "build" / "cosim" / "dac_cal.vvp"
CAL_CLOCK = 10e-9
START = 40e-9
STOP = 1.46e-6
LOGIC_OHM = 500
TRIM = [f"trim{bit}" for bit in range(7, -1, -1)]


def logic_lines():
    """dac_cal in Icarus, its outputs through 500 ohm and 5 fF onto the circuit's pins."""
    digital = " ".join(f"d_{node}" for node in TRIM)
    driven = " ".join(f"{node}_drv" for node in TRIM)
    outputs = ["cmp_clk", "chop", *TRIM]
    return [
        f"Vcal cal_clk 0 pulse(0 {{vdd}} {CAL_CLOCK / 2:g} 50p 50p {CAL_CLOCK / 2 - 50e-12:g} {CAL_CLOCK:g})",
        "Vrst rst_n 0 pwl(0 0 20n 0 20.05n {vdd})",
        f"Vstart start 0 pwl(0 0 {START:g} 0 {START + 50e-12:g} {{vdd}} {START + 30e-9:g} {{vdd}} {START + 30.05e-9:g} 0)",
        ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
        ".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)",
        '.model cal_rtl d_cosim(simulation="ivlng" sim_args=["./dac_cal.vvp"])',
        "Ain [cal_clk rst_n start pd cmp] [d_clk d_rst_n d_start d_pd d_cmp] to_logic",
        f"Acal [d_clk d_rst_n d_start d_pd d_cmp] [d_cmp_clk d_chop {digital} d_done d_clipped] cal_rtl",
        f"Aout [d_cmp_clk d_chop {digital} d_done d_clipped] [cmp_clk_drv chop_drv {driven} done clipped] from_logic",
        *(f"R{node} {node}_drv {node} {LOGIC_OHM}" for node in outputs),
        *(f"XCW{node} {node} 0 cparasitic c=5f" for node in outputs),
    ]


corner = bench.Corner()
if not VVP.is_file():
    raise bench.BenchError(f"{VVP} is missing: run make")
link = corner.folder / "dac_cal.vvp"
link.unlink(missing_ok=True)
link.symlink_to(VVP)
body = "\n".join([
    bench.supplies(), bench.clock_sources(),
    bench.static_gate_lines("a", 127, corner.vdd), bench.static_gate_lines("b", 0, corner.vdd),
    bench.dut(), bench.gate_preset(corner, 128).ic, *logic_lines(),
])
body = "\n".join([
    body, bench.nodeset(corner, body),
    # the search decides through a filter that settles in 80 ns, so a looser reltol costs little here
    ".option reltol=1e-3",
    ".save v(done) v(clipped) " + " ".join(f"v({node})" for node in TRIM),
    f".tran 20p {STOP:g} 0 50p",
    ".control", "run",
    *(f"meas tran bit{bit} find v(trim{bit}) at={STOP:g}" for bit in range(8)),
    f"meas tran done_level find v(done) at={STOP:g}",
    f"meas tran clipped_level find v(clipped) at={STOP:g}",
    ".endc",
])
found = bench.values(bench.ngspice(corner, "calibration", body))
levels = bench.need(found, *(f"bit{bit}" for bit in range(8)), "done_level", "clipped_level")
half = corner.vdd / 2
if levels[8] < half:
    raise bench.BenchError("the search did not finish: done is low at the end of the run")
bench.emit(trim_code=sum(1 << bit for bit in range(8) if levels[bit] > half), clipped=int(levels[9] > half))
