* wimpel-dac bias generator
.subckt bias_gen vdd vss iref pd vbp vcas_a vcas_b

* power-down inverter
XMPI pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reference diode, 50 uA from the bench
XMR iref iref vss vss sg13_lv_nmos w=8u l=2u ng=2 as=1.36p ad=0.68p ps=10.7u pd=5.36u
* dumps the reference and kills the mirrors in power-down
XMRD iref pd vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* mirror legs: 200 uA for vbp (25 pF of gate to recharge on wake), 100 uA for the cascode lines
* The 2 um mirrors leak about 1 uA at fast and 85 C with their gates at ground,
* so each leg has a short series switch that opens in power-down.
XMN1 nbp iref vss vss sg13_lv_nmos w=32u l=2u ng=8 as=5.44p ad=5.44p ps=42.7u pd=42.7u
XMN2 ncas iref vss vss sg13_lv_nmos w=16u l=2u ng=4 as=2.72p ad=2.72p ps=21.4u pd=21.4u
XMN4 ncas_r iref vss vss sg13_lv_nmos w=8u l=2u ng=2 as=1.36p ad=0.68p ps=10.7u pd=5.36u
XMW1 vbp pdb nbp vss sg13_lv_nmos w=16u l=0.13u ng=4 as=2.72p ad=2.72p ps=20.7u pd=20.7u
XMW2 vcas pdb ncas vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=10.7u pd=10.7u
XMW4 vcas_r pdb ncas_r vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u

* vbp replica: the unit cell at 200 uA / 47.2 uA = 4.24 units, cascoded like the array
XMB src_r vbp vdd vdd sg13_lv_pmos w=50.85u l=0.5u ng=4 as=8.64p ad=8.64p ps=60u pd=60u
XMBC vbp vcas_r src_r vdd sg13_lv_pmos w=50.85u l=0.13u ng=4 as=8.64p ad=8.64p ps=60u pd=60u

* cascode bias: 0.22 V across an rppd for the current source's Vds, then a
* diode at the cascode's own density, so the array's sources sit 0.22 V below vdd
XRV vdd y vss rppd w=2u l=16.6u b=0
XRVR vdd yr vss rppd w=1u l=16.6u b=0
XMV vcas vcas y vdd sg13_lv_pmos w=25.4u l=0.13u ng=4 as=4.32p ad=4.32p ps=28.2u pd=28.2u
XMVR vcas_r vcas_r yr vdd sg13_lv_pmos w=12.7u l=0.13u ng=2 as=2.16p ad=1.08p ps=14.1u pd=7.04u

* One generator feeds both cascode lines, because a generator for each line put
* their mismatch into the A/B gain (0.61 % worst of 16 samples). Each line has
* its own rppd of about 5 kohm from the 5 pF node, as soft as a line with its own generator.
XCV vcas vdd cap_cmim w=58u l=58u
XRIA vcas vcas_a vss rppd w=1u l=18u b=0
XRIB vcas vcas_b vss rppd w=1u l=18u b=0

* pull-ups: all bias lines at vdd in power-down
XMUB vbp pdb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMUA vcas_a pdb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMUC vcas_b pdb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMUR vcas_r pdb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bias_gen
