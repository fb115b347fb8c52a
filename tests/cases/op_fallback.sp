* cross-coupled inverters whose operating point is cut short, so ngspice falls back to a transient one
.lib cornerMOSlv.lib mos_tt
.option itl1=1 gminsteps=0 srcsteps=0 noopiter
Vdd vdd 0 1.2
XP1 q qn vdd vdd sg13_lv_pmos w=2u l=0.13u
XN1 q qn 0 0 sg13_lv_nmos w=1u l=0.13u
XP2 qn q vdd vdd sg13_lv_pmos w=2u l=0.13u
XN2 qn q 0 0 sg13_lv_nmos w=1u l=0.13u
XP3 a qn vdd vdd sg13_lv_pmos w=2u l=0.13u
XN3 a qn 0 0 sg13_lv_nmos w=1u l=0.13u
C1 a 0 10f
.tran 10p 2n
.control
run
print v(q)[0] v(qn)[0]
.endc
.end
