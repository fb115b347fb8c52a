* dac_cal RTL in Icarus through d_cosim, closing the loop with a behavioural detector

.param vdd=1.2
.param skew=7.3 step=0.5 offset=2

* bench signals
Vdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 2n 20p 20p 4.98n 10n)
Vrst rst_n 0 PWL(0 0 20n 0 20.02n {vdd})
Vstart start 0 PWL(0 0 63.3n 0 63.32n {vdd} 93.3n {vdd} 93.32n 0)
Vpd pd 0 0

* calibration logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.model cal_rtl d_cosim(simulation="ivlng" sim_args=["build/cosim/dac_cal.vvp"])

Ain [clk rst_n start pd cmp] [d_clk d_rst_n d_start d_pd d_cmp] to_logic
Acal [d_clk d_rst_n d_start d_pd d_cmp] [d_cmp_clk d_chop d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_done d_clipped] cal_rtl
Aout [d_cmp_clk d_chop d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_done d_clipped]
+ [cmp_clk chop t7 t6 t5 t4 t3 t2 t1 t0 done clipped] from_logic

* detector and comparator stand-in
* The output skew is skew + step * (code / 2 - 64) in ps. The chopper flips its sign ahead of
* the comparator offset, and cmp is the sign of what the comparator sees.
Bcode code 0 V = (v(t7)>{vdd/2})*128 + (v(t6)>{vdd/2})*64 + (v(t5)>{vdd/2})*32 + (v(t4)>{vdd/2})*16
+ + (v(t3)>{vdd/2})*8 + (v(t2)>{vdd/2})*4 + (v(t1)>{vdd/2})*2 + (v(t0)>{vdd/2})
Bseen seen 0 V = (v(chop)>{vdd/2} ? -1 : 1) * ({skew} + {step}*(v(code)/2 - 64)) + {offset}
Bcmp cmp 0 V = v(seen) > 0 ? {vdd} : 0

.control
tran 0.1n 1.5u
meas tran trim_code find v(code) at=1.5u
meas tran done_level find v(done) at=1.5u
meas tran clipped_level find v(clipped) at=1.5u
* the search ends at c1 = 45 and c2 = 53 for these plant values
if trim_code <> 99
  echo "Error: trim_code should be 99"
  quit 1
end
.endc

.end
