detector: duty_filter into the strongarm, gain, ripple and settling after a chop swap

* pulse width difference of the two drivers (20 ps is 10 ps of skew)
.param dpw=20p
.option rshunt=1e12

vdd vdd 0 {vdd}
vpd pd 0 0
vclk cmp_clk 0 0

* drivers: 500 ps and 500 ps + dpw at 50%, 40 ps edges, a few ohms of output
va drv_a_src 0 pulse(0 {vdd} 100p 40p 40p 460p 1n)
vb drv_b_src 0 pulse(0 {vdd} 600p 40p 40p {460p + dpw} 1n)
ra drv_a_src drv_a 5
rb drv_b_src drv_b 5

* chop swaps at 150 ns
vchop chop 0 pwl(0 0 150n 0 150.05n {vdd})

xf vdd 0 pd drv_a drv_b chop lp_p lp_n duty_filter
xcmp vdd 0 pd cmp_clk lp_p lp_n cmp strongarm
ccmp cmp 0 5f

.ic v(xf.mid_p)={vdd/2} v(xf.second_p)={vdd/2} v(lp_p)={vdd/2}
.ic v(xf.mid_n)={vdd/2} v(xf.second_n)={vdd/2} v(lp_n)={vdd/2}

.save v(lp_p) v(lp_n) v(vdd) v(drv_a) v(drv_b)
.tran 2p 300n

.control
run
let half = v(vdd)[0] / 2
let diff = v(lp_p) - v(lp_n)

* pulse widths as the filter receives them
let width_a = -1
let width_b = -1
meas tran width_a trig v(drv_a) val=$&half rise=100 targ v(drv_a) val=$&half fall=100
meas tran width_b trig v(drv_b) val=$&half rise=100 targ v(drv_b) val=$&half fall=100

* averages over ten clock periods before the swap and at the end
let before = 0
let after = 0
meas tran before avg diff from=140n to=150n
meas tran after avg diff from=290n to=300n

* the averages move by vdd times the width difference over 1 ns, twice over at the swap
let skew = (width_b - width_a) / 2
let gain_mv_ps = (after - before) / (2 * skew) * 1e-9
echo "gain_mv_ps = $&gain_mv_ps"
let residual_mv = 1000 * (after + before) / 2
echo "residual_mv = $&residual_mv"
let step_mv = 1000 * (after - before)
echo "step_mv = $&step_mv"

* ripple at the comparator input, ten periods after settling
let top = 0
let bottom = 0
meas tran top max diff from=290n to=300n
meas tran bottom min diff from=290n to=300n
let ripple_mv = 1000 * (top - bottom)
echo "ripple_mv = $&ripple_mv"

* settling: one sample a period at the same phase, which leaves the ripple out
let error = 0
let settle_ns = -1
linearize v(lp_p) v(lp_n)
let strobe = v(lp_p) - v(lp_n)
let dt = time[1] - time[0]
let ifinal = floor(299.25e-9 / dt + 0.5)
let final = strobe[ifinal]
let k = 298
while k >= 150
  let idx = floor((k * 1e-9 + 0.25e-9) / dt + 0.5)
  let error = abs(strobe[idx] - final)
  if error > 0.3e-3
    let settle_ns = k + 1 - 150
    break
  end
  let k = k - 1
end
echo "settle_ns = $&settle_ns"
.endc

.end
