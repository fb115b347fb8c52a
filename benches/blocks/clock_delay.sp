clock_delay: clock_buffer and delay_trim, phase delays and trim step

.param t0=0 t1=0 t2=0 t3=0 t4=0 t5=0 t6=0 t7=1
.option rshunt=1e12

vdd vdd 0 {vdd}
vpd pd 0 0

* bench clock, 49% duty, 40 ps edges, 50 ohm
vcp clk_p_src 0 pulse(0 {vdd} 100p 40p 40p 450p 1n)
vcn clk_n_src 0 pulse({vdd} 0 100p 40p 40p 450p 1n)
rcp clk_p_src clk_p 50
rcn clk_n_src clk_n 50

vt0 trim0 0 {vdd*t0}
vt1 trim1 0 {vdd*t1}
vt2 trim2 0 {vdd*t2}
vt3 trim3 0 {vdd*t3}
vt4 trim4 0 {vdd*t4}
vt5 trim5 0 {vdd*t5}
vt6 trim6 0 {vdd*t6}
vt7 trim7 0 {vdd*t7}

xbuf vdd 0 pd clk_p clk_n ph_a_raw ph_b clock_buffer
xtrim vdd 0 ph_a_raw ph_a trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 delay_trim

* first driver inverter of each mux_core chain, plus wire
xlpa drv_a ph_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlna drv_a ph_a 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwa ph_a 0 10f
cla drv_a 0 10f
xlpb drv_b ph_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xlnb drv_b ph_b 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwb ph_b 0 10f
clb drv_b 0 10f

.tran 1p 3.7n

.control
* codes on both sides of every transition of bits 4 to 7, plus the ends
set codes = ( 0 1 2 15 16 31 32 63 64 95 96 127 128 129 159 160 191 192 223 224 254 255 )
let ncode = 22
setplot const
let code = vector(ncode)
let pwdiff = vector(ncode)
let arise = vector(ncode)
let afall = vector(ncode)
let brise = vector(ncode)
let bfall = vector(ncode)
let failed = 0
let i = 0
foreach c $codes
  let cv = $c
  let b0 = cv % 2
  let b1 = floor(cv/2) % 2
  let b2 = floor(cv/4) % 2
  let b3 = floor(cv/8) % 2
  let b4 = floor(cv/16) % 2
  let b5 = floor(cv/32) % 2
  let b6 = floor(cv/64) % 2
  let b7 = floor(cv/128) % 2
  alterparam t0=$&b0
  alterparam t1=$&b1
  alterparam t2=$&b2
  alterparam t3=$&b3
  alterparam t4=$&b4
  alterparam t5=$&b5
  alterparam t6=$&b6
  alterparam t7=$&b7
  reset
  run
  let half = v(vdd)[0]/2
  let ar = -1
  let af = -1
  let br = -1
  let bf = -1
  let pwa = -1
  let pwb = -1
  meas tran ar trig v(clk_p) val=$&half rise=3 targ v(ph_a) val=$&half rise=3
  meas tran af trig v(clk_p) val=$&half fall=3 targ v(ph_a) val=$&half fall=3
  meas tran br trig v(clk_n) val=$&half rise=3 targ v(ph_b) val=$&half rise=3
  meas tran bf trig v(clk_n) val=$&half fall=4 targ v(ph_b) val=$&half fall=4
  meas tran pwa trig v(ph_a) val=$&half rise=3 targ v(ph_a) val=$&half fall=3
  meas tran pwb trig v(ph_b) val=$&half rise=3 targ v(ph_b) val=$&half fall=4
  let bad = (ar <= 0) + (af <= 0) + (br <= 0) + (bf <= 0) + (pwa <= 0) + (pwb <= 0)
  set s_bad = "$&bad"
  set s_ar = "$&ar"
  set s_af = "$&af"
  set s_br = "$&br"
  set s_bf = "$&bf"
  let dpw = pwa - pwb
  set s_dpw = "$&dpw"
  setplot const
  let failed = failed + $s_bad
  let code[i] = $c
  let arise[i] = $s_ar * 1e12
  let afall[i] = $s_af * 1e12
  let brise[i] = $s_br * 1e12
  let bfall[i] = $s_bf * 1e12
  let pwdiff[i] = $s_dpw * 1e12
  let i = i + 1
end

* index of each code in the list
let k0 = 0
let k127 = 11
let k128 = 12
let k129 = 13
let k255 = 21

echo "meas_failed = $&failed"
let ins_a_rise = arise[k128]
let ins_a_fall = afall[k128]
let ins_b_rise = brise[k128]
let ins_b_fall = bfall[k128]
echo "ins_a_rise = $&ins_a_rise"
echo "ins_a_fall = $&ins_a_fall"
echo "ins_b_rise = $&ins_b_rise"
echo "ins_b_fall = $&ins_b_fall"
let mid_rise_ab = arise[k128] - brise[k128]
let mid_fall_ab = afall[k128] - bfall[k128]
echo "mid_rise_ab = $&mid_rise_ab"
echo "mid_fall_ab = $&mid_fall_ab"

let pwdiff_c0 = pwdiff[k0]
let pwdiff_c127 = pwdiff[k127]
let pwdiff_c128 = pwdiff[k128]
let pwdiff_c129 = pwdiff[k129]
let pwdiff_c255 = pwdiff[k255]
echo "pwdiff_c0 = $&pwdiff_c0"
echo "pwdiff_c127 = $&pwdiff_c127"
echo "pwdiff_c128 = $&pwdiff_c128"
echo "pwdiff_c129 = $&pwdiff_c129"
echo "pwdiff_c255 = $&pwdiff_c255"

* a full step is two codes, a half step one; the skew step is half of each
let step_full = pwdiff[k129] - pwdiff[k127]
let step_half = pwdiff[k129] - pwdiff[k128]
let step_half_below = pwdiff[k128] - pwdiff[k127]
let step_full_mean = (pwdiff[k255] - pwdiff[k0]) / 127.5
let skew_step = step_full / 2
echo "step_full = $&step_full"
echo "step_half = $&step_half"
echo "step_half_below = $&step_half_below"
echo "step_full_mean = $&step_full_mean"
echo "skew_step = $&skew_step"
let range = pwdiff[k255] - pwdiff[k0]
echo "range = $&range"

let rise_shift = maximum(arise) - minimum(arise)
echo "rise_shift = $&rise_shift"

* smallest change between neighbouring codes of the list
let smallest = 1e3
let j = 0
while j < ncode - 1
  if code[j+1] - code[j] = 1
    let diff = pwdiff[j+1] - pwdiff[j]
    if diff < smallest
      let smallest = diff
    end
  end
  let j = j + 1
end
echo "min_code_step = $&smallest"
.endc

.end
