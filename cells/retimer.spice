* wimpel-dac retimer: one C2MOS flip-flop and switch driver a sub-DAC cell
.subckt retimer vdd vss pd ck d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ sw_p10 sw_p9 sw_p8 sw_p7 sw_p6 sw_p5 sw_p4 sw_p3 sw_p2 sw_p1 sw_p0
+ sw_n10 sw_n9 sw_n8 sw_n7 sw_n6 sw_n5 sw_n4 sw_n3 sw_n2 sw_n1 sw_n0

* supply header, off in power-down
* 200u/0.3u: 80 nA at fast and 85 C, an eighth of a 0.13u device's leakage
* for half its current; about 27 ohm at slow
XMH vddr pd vdd vdd sg13_lv_pmos w=200u l=0.3u ng=20 as=34.9p ad=34p ps=420u pd=414u
* 800 um2 of gate, about 10 pF at typical: holds the rail while the clock and
* the rising switch gates draw their charge
XMD vss vddr vss vss sg13_lv_nmos w=800u l=1u ng=80 as=137p ad=136p ps=1640u pd=1632u

* local clock
* The phase sees only the rppd into one small gate. Its length sets the code
* change after switch-off. 4.4u into the 2.75 times wider first inverter keeps
* the delay that 12u gave into the old one.
XR1 ck ck_rc vss rppd w=0.5u l=4.4u b=0
XP2 ck_s ck_rc vddr vddr sg13_lv_pmos w=8.25u l=0.13u ng=2 as=2.81p ad=1.57p ps=18.4u pd=9.19u
XN2 ck_s ck_rc vss vss sg13_lv_nmos w=4.125u l=0.13u as=1.4p ad=1.4p ps=10.1u pd=10.1u
* ckd falls first and opens the slaves' pull-ups, which pull switch gates low
* 2.75 times the first retimer's clock buffers, as the slaves and masters they load
XP3 ckd ck_s vddr vddr sg13_lv_pmos w=22u l=0.13u ng=4 as=5.23p ad=3.74p ps=36.9u pd=25.7u
XN3 ckd ck_s vss vss sg13_lv_nmos w=44u l=0.13u ng=8 as=9.35p ad=7.48p ps=64.4u pd=51.4u
* ckb rises a stage later, so the other gate of each pair rises after its partner has fallen
XP4 ckb ckd vddr vddr sg13_lv_pmos w=33u l=0.13u ng=6 as=6.6p ad=5.61p ps=51.4u pd=39.6u
XN4 ckb ckd vss vss sg13_lv_nmos w=16.5u l=0.13u ng=3 as=3.74p ad=2.81p ps=25.7u pd=18.4u

* binary cells
X0 vddr vss ckd ckb d0 sw_p0 sw_n0 retimer_cell units=1
X1 vddr vss ckd ckb d1 sw_p1 sw_n1 retimer_cell units=2
X2 vddr vss ckd ckb d2 sw_p2 sw_n2 retimer_cell units=4
X3 vddr vss ckd ckb d3 sw_p3 sw_n3 retimer_cell units=8

* unary cells
X4 vddr vss ckd ckb d4 sw_p4 sw_n4 retimer_cell units=16
X5 vddr vss ckd ckb d5 sw_p5 sw_n5 retimer_cell units=16
X6 vddr vss ckd ckb d6 sw_p6 sw_n6 retimer_cell units=16
X7 vddr vss ckd ckb d7 sw_p7 sw_n7 retimer_cell units=16
X8 vddr vss ckd ckb d8 sw_p8 sw_n8 retimer_cell units=16
X9 vddr vss ckd ckb d9 sw_p9 sw_n9 retimer_cell units=16
X10 vddr vss ckd ckb d10 sw_p10 sw_n10 retimer_cell units=16

* clock and rail wiring across 11 cells
XCWK ckb vss cparasitic c=10f
XCWD ckd vss cparasitic c=10f
XCWR vddr vss cparasitic c=20f
.ends retimer

* One flip-flop a cell. The master follows d while ckd is high, and each
* slave drives one switch gate through its own inverter. When ckd falls, a
* high d pulls sw_p low and then lets sw_n rise, which steers the cell to out_p.
.subckt retimer_cell vdd vss ckd ckb d sw_p sw_n units=16
* 5 fF of wire on each switch gate counts as 1.3 units of gate
.param fraction={(units + 1.3)/17.3}
.param wn={10u*fraction} wp={12u*max(fraction, 0.25)}
.param ws={max(2u*(wn+wp)/8u, 0.3u)}

* master, transparent while ckd is high
* 3.3u/1.65u: the 1.2u/0.6u master left m at 0.85 V when ckd fell at slow
* once the slaves had grown for the stronger drivers
XMP1 ma d vdd vdd sg13_lv_pmos w=3.3u l=0.13u as=1.12p ad=1.12p ps=7.28u pd=7.28u
XMP2 m ckb ma vdd sg13_lv_pmos w=3.3u l=0.13u as=1.12p ad=1.12p ps=7.28u pd=7.28u
XMN2 m ckd mb vss sg13_lv_nmos w=1.65u l=0.13u as=0.56p ad=0.56p ps=3.98u pd=3.98u
XMN1 mb d vss vss sg13_lv_nmos w=1.65u l=0.13u as=0.56p ad=0.56p ps=3.98u pd=3.98u
XMP3 mi m vdd vdd sg13_lv_pmos w=3.3u l=0.13u as=1.12p ad=1.12p ps=7.28u pd=7.28u
XMN3 mi m vss vss sg13_lv_nmos w=1.65u l=0.13u as=0.56p ad=0.56p ps=3.98u pd=3.98u

* slaves, transparent while ckd is low
* scaled with the driver that they feed, so the binary and unary gates fall together
XAP1 ya m vdd vdd sg13_lv_pmos w={ws*2} l=0.13u as={ws*0.68u} ad={ws*0.68u} ps={2*(ws*2+0.34u)} pd={2*(ws*2+0.34u)}
XAP2 y_p ckd ya vdd sg13_lv_pmos w={ws*2} l=0.13u as={ws*0.68u} ad={ws*0.68u} ps={2*(ws*2+0.34u)} pd={2*(ws*2+0.34u)}
XAN2 y_p ckb yb vss sg13_lv_nmos w={ws} l=0.13u as={ws*0.34u} ad={ws*0.34u} ps={2*(ws+0.34u)} pd={2*(ws+0.34u)}
XAN1 yb m vss vss sg13_lv_nmos w={ws} l=0.13u as={ws*0.34u} ad={ws*0.34u} ps={2*(ws+0.34u)} pd={2*(ws+0.34u)}
XBP1 za mi vdd vdd sg13_lv_pmos w={ws*2} l=0.13u as={ws*0.68u} ad={ws*0.68u} ps={2*(ws*2+0.34u)} pd={2*(ws*2+0.34u)}
XBP2 y_n ckd za vdd sg13_lv_pmos w={ws*2} l=0.13u as={ws*0.68u} ad={ws*0.68u} ps={2*(ws*2+0.34u)} pd={2*(ws*2+0.34u)}
XBN2 y_n ckb zb vss sg13_lv_nmos w={ws} l=0.13u as={ws*0.34u} ad={ws*0.34u} ps={2*(ws+0.34u)} pd={2*(ws+0.34u)}
XBN1 zb mi vss vss sg13_lv_nmos w={ws} l=0.13u as={ws*0.34u} ad={ws*0.34u} ps={2*(ws+0.34u)} pd={2*(ws+0.34u)}

* switch gate drivers
* 10u pull-down and 12u pull-up for a unary gate. The gate takes about 60 fC
* from 0 to 1.08 V, and at slow a 3u pull-up gave 0.3 mA against 1.24 mA of a
* 5u pull-down, so the rising gate took 400 ps and was still rising when the
* multiplexer switch turned on again. The pull-up still starts a stage later,
* so a pair crosses low (0.16 V at slow).
XDP1 sw_p y_p vdd vdd sg13_lv_pmos w={wp} l=0.13u
+ as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XDN1 sw_p y_p vss vss sg13_lv_nmos w={wn} l=0.13u
+ as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XDP2 sw_n y_n vdd vdd sg13_lv_pmos w={wp} l=0.13u
+ as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XDN2 sw_n y_n vss vss sg13_lv_nmos w={wn} l=0.13u
+ as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
.ends retimer_cell
