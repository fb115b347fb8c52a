* wimpel-dac linearity: DC sweep of all 128 codes of both sub-DACs
Vdd vdd 0 {vdd}
Iref 0 iref 50u
Vpd pd 0 0
Xbias vdd 0 iref pd vbp vcas_a vcas_b bias_gen
Vcode code 0 0

* code to switch gates: binary cells 0 to 3, unary cells 4 to 10
Ba_p0 a_p0 0 V = {vdd}*(1 - (floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2)))
Ba_n0 a_n0 0 V = {vdd}*(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2))
Ba_p1 a_p1 0 V = {vdd}*(1 - (floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4)))
Ba_n1 a_n1 0 V = {vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
Ba_p2 a_p2 0 V = {vdd}*(1 - (floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8)))
Ba_n2 a_n2 0 V = {vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
Ba_p3 a_p3 0 V = {vdd}*(1 - (floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16)))
Ba_n3 a_n3 0 V = {vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
Ba_p4 a_p4 0 V = {vdd}*(1 - u(floor((v(code)+0.25)/16) - 0 - 0.5))
Ba_n4 a_n4 0 V = {vdd}*u(floor((v(code)+0.25)/16) - 0 - 0.5)
Ba_p5 a_p5 0 V = {vdd}*(1 - u(floor((v(code)+0.25)/16) - 1 - 0.5))
Ba_n5 a_n5 0 V = {vdd}*u(floor((v(code)+0.25)/16) - 1 - 0.5)
Ba_p6 a_p6 0 V = {vdd}*(1 - u(floor((v(code)+0.25)/16) - 2 - 0.5))
Ba_n6 a_n6 0 V = {vdd}*u(floor((v(code)+0.25)/16) - 2 - 0.5)
Ba_p7 a_p7 0 V = {vdd}*(1 - u(floor((v(code)+0.25)/16) - 3 - 0.5))
Ba_n7 a_n7 0 V = {vdd}*u(floor((v(code)+0.25)/16) - 3 - 0.5)
Ba_p8 a_p8 0 V = {vdd}*(1 - u(floor((v(code)+0.25)/16) - 4 - 0.5))
Ba_n8 a_n8 0 V = {vdd}*u(floor((v(code)+0.25)/16) - 4 - 0.5)
Ba_p9 a_p9 0 V = {vdd}*(1 - u(floor((v(code)+0.25)/16) - 5 - 0.5))
Ba_n9 a_n9 0 V = {vdd}*u(floor((v(code)+0.25)/16) - 5 - 0.5)
Ba_p10 a_p10 0 V = {vdd}*(1 - u(floor((v(code)+0.25)/16) - 6 - 0.5))
Ba_n10 a_n10 0 V = {vdd}*u(floor((v(code)+0.25)/16) - 6 - 0.5)
Bb_p0 b_p0 0 V = {vdd}*(1 - (floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2)))
Bb_n0 b_n0 0 V = {vdd}*(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2))
Bb_p1 b_p1 0 V = {vdd}*(1 - (floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4)))
Bb_n1 b_n1 0 V = {vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
Bb_p2 b_p2 0 V = {vdd}*(1 - (floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8)))
Bb_n2 b_n2 0 V = {vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
Bb_p3 b_p3 0 V = {vdd}*(1 - (floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16)))
Bb_n3 b_n3 0 V = {vdd}*(floor((v(code)+0.25)/8) - 2*floor((v(code)+0.25)/16))
Bb_p4 b_p4 0 V = {vdd}*(1 - u(floor((v(code)+0.25)/16) - 0 - 0.5))
Bb_n4 b_n4 0 V = {vdd}*u(floor((v(code)+0.25)/16) - 0 - 0.5)
Bb_p5 b_p5 0 V = {vdd}*(1 - u(floor((v(code)+0.25)/16) - 1 - 0.5))
Bb_n5 b_n5 0 V = {vdd}*u(floor((v(code)+0.25)/16) - 1 - 0.5)
Bb_p6 b_p6 0 V = {vdd}*(1 - u(floor((v(code)+0.25)/16) - 2 - 0.5))
Bb_n6 b_n6 0 V = {vdd}*u(floor((v(code)+0.25)/16) - 2 - 0.5)
Bb_p7 b_p7 0 V = {vdd}*(1 - u(floor((v(code)+0.25)/16) - 3 - 0.5))
Bb_n7 b_n7 0 V = {vdd}*u(floor((v(code)+0.25)/16) - 3 - 0.5)
Bb_p8 b_p8 0 V = {vdd}*(1 - u(floor((v(code)+0.25)/16) - 4 - 0.5))
Bb_n8 b_n8 0 V = {vdd}*u(floor((v(code)+0.25)/16) - 4 - 0.5)
Bb_p9 b_p9 0 V = {vdd}*(1 - u(floor((v(code)+0.25)/16) - 5 - 0.5))
Bb_n9 b_n9 0 V = {vdd}*u(floor((v(code)+0.25)/16) - 5 - 0.5)
Bb_p10 b_p10 0 V = {vdd}*(1 - u(floor((v(code)+0.25)/16) - 6 - 0.5))
Bb_n10 b_n10 0 V = {vdd}*u(floor((v(code)+0.25)/16) - 6 - 0.5)

* both sub-DACs into the 25 ohm loads, the multiplexer held on each
Xsuba vdd vbp vcas_a a_p10 a_p9 a_p8 a_p7 a_p6 a_p5 a_p4 a_p3 a_p2 a_p1 a_p0 a_n10 a_n9 a_n8 a_n7 a_n6 a_n5 a_n4 a_n3 a_n2 a_n1 a_n0 sa_p sa_n subdac
Xsubb vdd vbp vcas_b b_p10 b_p9 b_p8 b_p7 b_p6 b_p5 b_p4 b_p3 b_p2 b_p1 b_p0 b_n10 b_n9 b_n8 b_n7 b_n6 b_n5 b_n4 b_n3 b_n2 b_n1 b_n0 sb_p sb_n subdac
Rap sa_p 0 25
Ran sa_n 0 25
Rbp sb_p 0 25
Rbn sb_n 0 25

.control
dc Vcode 0 127 1
let level_a = v(sa_p) - v(sa_n)
let level_b = v(sb_p) - v(sb_n)
wrdata linearity.txt level_a level_b
.endc
.end
