* duty_filter: chopper and three-section RC ladder on each driver phase

.subckt duty_filter vdd vss pd drv_a drv_b chop lp_p lp_n

* enables, all off in power-down
XP1 chop_n chop vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1 chop_n chop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2 straight_mid chop vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XP3 straight pd straight_mid vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XN2 straight chop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN3 straight pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP4 swapped_mid chop_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XP5 swapped pd swapped_mid vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XN4 swapped chop_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN5 swapped pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP6 straight_n straight vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN6 straight_n straight vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP7 swapped_n swapped vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN7 swapped_n swapped vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP8 run pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN8 run pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* chopper, at the drivers where both switch devices see a full swing
* A chopper after the first section carried mid-rail levels, where both devices
* of a gate are near threshold at slow, and the ladder then took 134 ns to settle.
* 1u/2u: about 1 kohm; larger gates couple more of the other driver's edges
* through the open switch, which lifts the gain by a few percent
XN10 drv_a straight head_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP10 drv_a straight_n head_p vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XN11 drv_b straight head_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP11 drv_b straight_n head_n vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XN12 drv_a swapped head_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP12 drv_a swapped_n head_n vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XN13 drv_b swapped head_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP13 drv_b swapped_n head_p vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u

* first section
* 6k/600f: the driver sees 6 kohm behind the switch and its edges stay put
XR1 head_p mid_p vss rppd w=0.5u l=11.4u b=0
XC1 mid_p vss cap_cmim w=20u l=20u
XR2 head_n mid_n vss rppd w=0.5u l=11.4u b=0
XC2 mid_n vss cap_cmim w=20u l=20u

* second and third sections
* 20k/180f and 40k/50f, with the comparator input on the last node; each
* section has the higher impedance, so it loads the one before lightly
XR3 mid_p second_p vss rppd w=0.5u l=38.6u b=0
XC3 second_p vss cap_cmim w=10.95u l=10.95u
XR4 second_p lp_p vss rppd w=0.5u l=77.6u b=0
XC4 lp_p vss cap_cmim w=5.77u l=5.77u
XR5 mid_n second_n vss rppd w=0.5u l=38.6u b=0
XC5 second_n vss cap_cmim w=10.95u l=10.95u
XR6 second_n lp_n vss rppd w=0.5u l=77.6u b=0
XC6 lp_n vss cap_cmim w=5.77u l=5.77u

.ends duty_filter
