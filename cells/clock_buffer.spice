* clock_buffer: phase A and phase B from the differential bench clock

.subckt clock_buffer vdd vss pd clk_p clk_n ph_a_raw ph_b

* power-down gate, static
XP9 pd_n pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN9 pd_n pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* phase A
* Both phases are gated at the first gate, so nothing inside toggles in power-down
* while the clock keeps running at the pins.
XPA1 a_n clk_p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XPA2 a_n pd_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XNA1 a_n clk_p a_stack vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XNA2 a_stack pd_n vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
* 12u/6u: delay_trim input and 5 fF of wire
XPA3 ph_a_raw a_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XNA3 ph_a_raw a_n vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XCA ph_a_raw vss cparasitic c=5f

* phase B, same gates and loads as phase A
XPB1 b_n clk_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XPB2 b_n pd_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XNB1 b_n clk_n b_stack vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XNB2 b_stack pd_n vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XPB3 b_raw b_n vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XNB3 b_raw b_n vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XCB b_raw vss cparasitic c=5f

* fixed falling-edge stage, delay_trim at mid code
XB b_raw ph_b vdd vss clock_buffer_fixed

.ends clock_buffer

* Copy of delay_trim with its trim gates tied to mid code, so that phase B sees
* the same devices and parasitics as phase A at trim = 128.
.subckt clock_buffer_fixed in out vdd vss
* input inverter, the fast path
XP0 in_inv in vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XN0 in_inv in vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* ramp driver
XP1 pull in vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XR1 pull ramp vss rppd w=0.5u l=1.4u b=0
XN1 ramp in vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* capacitor bank fixed at mid code (trim7 only)
XS0 tap0 vss ramp vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XK0 vdd tap0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS1 tap1 vss ramp vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XK1 vdd tap1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=2
XS2 tap2 vss ramp vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u m=2
XK2 vdd tap2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=4
XS3 tap3 vss ramp vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u m=4
XK3 vdd tap3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=8
XS4 tap4 vss ramp vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u m=8
XK4 vdd tap4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=16
XS5 tap5 vss ramp vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u m=16
XK5 vdd tap5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=32
XS6 tap6 vss ramp vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u m=32
XK6 vdd tap6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=64
XS7 tap7 vdd ramp vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u m=64
XK7 vdd tap7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u m=128

* output NAND, out = in or not ramp
XP2 out in_inv vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XP3 out ramp vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XN3 out in_inv stack vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.72p ad=2.72p ps=19u pd=19u
* 12u: the slow ramp trips the NAND near threshold rather than at mid-rail
XN2 stack ramp vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.72p ad=2.72p ps=19u pd=19u
.ends clock_buffer_fixed
