* delay_trim: falling-edge delay of phase A, binary MOS capacitor bank

.subckt delay_trim vdd vss in out trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0

* input inverter, the fast path
XP0 in_inv in vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XN0 in_inv in vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* ramp driver
* Driven from in itself, so the ramp starts with the fast path. Through an
* extra inverter pair the falling edge lost 65 ps against the rising one,
* and that overlap of the two phases came out of the sub-DAC update window.
* 32u against about 860 ohm of rppd: the resistor sets most of the slope, so the step holds over corners
XP1 pull in vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XR1 pull ramp vss rppd w=0.5u l=1.4u b=0
* 8u: clears the full bank well inside the 490 ps high phase
XN1 ramp in vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* capacitor bank, one unit is a half step (about 0.45 ps)
* Every bit is made of identical units (minimum switch finger, 0.3u PMOS
* capacitor held inverted by vdd) so the weights stay exactly binary.
XS0 tap0 trim0 ramp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XK0 vdd tap0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1 tap1 trim1 ramp vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XK1 vdd tap1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=2
XS2 tap2 trim2 ramp vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u m=2
XK2 vdd tap2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=4
XS3 tap3 trim3 ramp vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u m=4
XK3 vdd tap3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=8
XS4 tap4 trim4 ramp vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u m=8
XK4 vdd tap4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=16
XS5 tap5 trim5 ramp vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u m=16
XK5 vdd tap5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=32
XS6 tap6 trim6 ramp vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u m=32
XK6 vdd tap6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=64
XS7 tap7 trim7 ramp vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u m=64
XK7 vdd tap7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=128

* output NAND, out = in or not ramp
* 6u: 25 fF of driver input and wire
XP2 out in_inv vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
* weak holder, keeps its own share of the rising edge negligible
XP3 out ramp vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* in_inv next to out so that ramp falling never reaches out on a rising edge
XN3 out in_inv stack vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.72p ad=2.72p ps=19u pd=19u
* 12u: the slow ramp trips the NAND near threshold rather than at mid-rail
XN2 stack ramp vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.72p ad=2.72p ps=19u pd=19u

.ends delay_trim
