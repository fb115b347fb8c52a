strongarm_offset: input offset by binary search, and decision time

.param vd=0 kick=0 vcm=0.55
.option rshunt=1e12

vdd vdd 0 {vdd}
vpd pd 0 0

* inputs through the impedance of the last filter section
* The kick term is zero during the search. For the decision time it holds the
* inputs 50 mV the wrong way at the first strobe, which clears cmp.
vip ip_dc 0 {vcm + vd/2}
vin in_dc 0 {vcm - vd/2}
vkp ip_src ip_dc pwl(0 {-kick/2} 40n {-kick/2} 41n 0)
vkn in_src in_dc pwl(0 {kick/2} 40n {kick/2} 41n 0)
rip ip_src in_p 60k
rin in_src in_n 60k
cip in_p 0 50f
cin in_n 0 50f

* strobes 80 ns apart, as in a calibration
vclk cmp_clk 0 pwl(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 82n 0 82.05n {vdd} 84n {vdd} 84.05n 0)

xcmp vdd 0 pd cmp_clk in_p in_n cmp strongarm
ccmp cmp 0 5f

.tran 2p 4n

.control
* search on the first strobe; cmp = 1 means in_p was taken as the higher input
let low = -0.04
let high = 0.04
let step = 0
while step < 13
  let mid = (low + high) / 2
  alterparam vd = $&mid
  reset
  run
  let decided = v(cmp)[length(v(cmp)) - 1]
  let supply = v(vdd)[0]
  set s_dec = "$&decided"
  set s_sup = "$&supply"
  setplot const
  if $s_dec > $s_sup / 2
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
end
let offset_mv = 1000 * (low + high) / 2
echo "offset_mv = $&offset_mv"

* decision time at the second strobe, 1 mV above the offset
let vtest = (low + high) / 2 + 0.001
alterparam vd = $&vtest
alterparam kick = 0.05
reset
tran 2p 86n
let half = v(vdd)[0] / 2
let tdec = -1
meas tran tdec trig v(cmp_clk) val=$&half rise=2 targ v(cmp) val=$&half td=80n rise=1
let decision_ps = tdec * 1e12
echo "decision_ps = $&decision_ps"
.endc

.end
