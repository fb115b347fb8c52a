* fingers, extracted by Magic
.subckt fingers vdd vss in out mid
X0 out in vss vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=2.3p pd=12.08u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=2.3p ps=12.08u w=5u l=0.13u pre_layout=0
X3 out in mid vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X4 out in vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X5 out in vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.13u pre_layout=0
X6 vdd in out vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X7 mid vss vss rhigh l=22u w=0.5u
X8 out vss cap_cmim l=26u w=26u
Cw0 in out 1.5e-15
Cw1 out vss 2.25e-15
Rfloat0 mid 0 1e15
.ends fingers
