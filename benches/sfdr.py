"""Calibration of the delay trim by dac_cal in Icarus, then the tone near 0.445 fs with the code it found."""

import sys

import dacbench as bench
import tone

VVP = bench.ROOT / "build" / "cosim" / "dac_cal.vvp"
CAL_CLOCK = 10e-9
START = 40e-9
STOP = 1.46e-6
# The search is judged through a filter with a 80 ns step response, so a looser
# reltol costs little here and halves the run time of this 1.5 us transient.
CAL_RELTOL = 1e-3
LOGIC_OHM = 500


def calibration(corner):
    if not VVP.is_file():
        raise bench.BenchError(f"{VVP} is missing: run make synth")
    link = corner.folder / "dac_cal.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(VVP)
    trim_nodes = " ".join(f"trim{bit}" for bit in range(7, -1, -1))
    digital = " ".join(f"d_trim{bit}" for bit in range(7, -1, -1))
    driven = " ".join(f"trim{bit}_drv" for bit in range(7, -1, -1))
    logic_outputs = ["cmp_clk", "chop", *(f"trim{bit}" for bit in range(7, -1, -1))]
    body = "\n".join([
        "Vdd vdd 0 {vdd}", "Vpd pd 0 0",
        bench.clock_sources(),

        "* clock path, multiplexer and detector; the sub-DACs are idle during the search",
        "Xclk vdd 0 pd clk_p clk_n ph_a_raw ph_b clock_buffer",
        f"Xtrim vdd 0 ph_a_raw ph_a {trim_nodes} delay_trim",
        "Xmux vdd 0 pd ph_a ph_b sa_p sa_n sb_p sb_n out_p out_n dump_p dump_n drv_a drv_b mux_core",
        "Xdummy dump_p dump_n 0 dummy_load",
        "Xfilt vdd 0 pd drv_a drv_b chop lp_p lp_n duty_filter",
        "Xcmp vdd 0 pd cmp_clk lp_p lp_n cmp strongarm",
        f"Rloadp out_p 0 {bench.LOAD_OHM}", f"Rloadn out_n 0 {bench.LOAD_OHM}",

        "* calibration logic",
        f"Vcal cal_clk 0 pulse(0 {{vdd}} {CAL_CLOCK / 2:g} 50p 50p {CAL_CLOCK / 2 - 50e-12:g} {CAL_CLOCK:g})",
        "Vrst rst_n 0 pwl(0 0 20n 0 20.05n {vdd})",
        f"Vstart start 0 pwl(0 0 {START:g} 0 {START + 50e-12:g} {{vdd}} {START + 30e-9:g} {{vdd}} {START + 30.05e-9:g} 0)",
        ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)",
        ".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)",
        '.model cal_rtl d_cosim(simulation="ivlng" sim_args=["./dac_cal.vvp"])',
        "Ain [cal_clk rst_n start pd cmp] [d_clk d_rst_n d_start d_pd d_cmp] to_logic",
        f"Acal [d_clk d_rst_n d_start d_pd d_cmp] [d_cmp_clk d_chop {digital} d_done d_clipped] cal_rtl",
        f"Aout [d_cmp_clk d_chop {digital} d_done d_clipped] [cmp_clk_drv chop_drv {driven} done clipped] from_logic",
        *(f"R{node} {node}_drv {node} {LOGIC_OHM}" for node in logic_outputs),
        *(f"XCW{node} {node} 0 cparasitic c=5f" for node in logic_outputs),

        bench.gate_preset(corner, 128).replace("xdut.", ""),
        f".option reltol={CAL_RELTOL:g}",
        ".save v(done) v(clipped) " + " ".join(f"v({node})" for node in trim_nodes.split()),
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
    code = sum(1 << bit for bit in range(8) if levels[bit] > half)
    return code, int(levels[9] > half)


corner = bench.Corner()
if len(sys.argv) > 1:
    trim_code, clipped = int(sys.argv[1]), 0
else:
    trim_code, clipped = calibration(corner)
figures = tone.run(corner, "sfdr", tone_bin=57, trim_code=trim_code)
bench.emit(**figures, clipped=clipped)
