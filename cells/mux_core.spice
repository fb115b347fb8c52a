* wimpel-dac multiplexer core: drivers, level shifters, divider and triode switches
.subckt mux_core vdd vss pd ph_a ph_b a_p a_n b_p b_n out_p out_n dump_p dump_n drv_a drv_b

* power-down inverter
XMPI pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* phase A driver
XDA vdd vss pd pdb ph_a drv_a mux_core_driver
* phase B driver, the mirror image of A
XDB vdd vss pd pdb ph_b drv_b mux_core_driver

* level shifters: the driver swing rides on vb through the coupling capacitor
* 52u x 52u, 4 pF: about 3.3 times the gate load, so the gate sees 0.77 of the swing
XCA ga drv_a cap_cmim w=52u l=52u
XCB gb drv_b cap_cmim w=52u l=52u
XCPA drv_a vss cparasitic c=50f
XCPB drv_b vss cparasitic c=50f
* 200 kohm: 1 us with the coupling capacitor, far below the 1 GHz clock
XRGA vb ga vss rhigh w=0.5u l=73.5u b=0
XRGB vb gb vss rhigh w=0.5u l=73.5u b=0

* vb tracks the switch threshold: rhigh divider stacked on a diode-connected switch replica
* 1.2 Mohm in all: 0.7 uA at fast, since the divider stays on in power-down
XRD1 vdd vb vss rhigh w=0.5u l=440u b=0
XRD2 vb vr vss rhigh w=0.5u l=198u b=0
XMRP vr vr vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCVB vb vss cap_cmim w=26u l=26u

* triode switches, 100u/0.13u: 7 ohm at 1.2 V of Vgs from the sizing tables'
* Ron*W of 691 ohm*um, the gate load kept near 1 pF
XSA1 a_p ga out_p vss sg13_lv_nmos w=100u l=0.13u ng=20 as=18.7p ad=17p ps=224u pd=204u
XSA2 a_n ga out_n vss sg13_lv_nmos w=100u l=0.13u ng=20 as=18.7p ad=17p ps=224u pd=204u
XSA3 a_p gb dump_p vss sg13_lv_nmos w=100u l=0.13u ng=20 as=18.7p ad=17p ps=224u pd=204u
XSA4 a_n gb dump_n vss sg13_lv_nmos w=100u l=0.13u ng=20 as=18.7p ad=17p ps=224u pd=204u
XSB1 b_p gb out_p vss sg13_lv_nmos w=100u l=0.13u ng=20 as=18.7p ad=17p ps=224u pd=204u
XSB2 b_n gb out_n vss sg13_lv_nmos w=100u l=0.13u ng=20 as=18.7p ad=17p ps=224u pd=204u
XSB3 b_p ga dump_p vss sg13_lv_nmos w=100u l=0.13u ng=20 as=18.7p ad=17p ps=224u pd=204u
XSB4 b_n ga dump_n vss sg13_lv_nmos w=100u l=0.13u ng=20 as=18.7p ad=17p ps=224u pd=204u

* gate and output wiring
XCWGA ga vss cparasitic c=40f
XCWGB gb vss cparasitic c=40f
XCWOP out_p vss cparasitic c=20f
XCWON out_n vss cparasitic c=20f
.ends mux_core

* One gate driver. The last stage has separate gates for its PMOS and NMOS, so
* power-down can leave the output floating and the coupling capacitor keeps its
* running charge.
.subckt mux_core_driver vdd vss pd pdb in out
XMP1 n1 in vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN1 n1 in vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 n2 n1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=2.72p ad=1.36p ps=19.4u pd=8.68u
XMN2 n2 n1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=0.68p ps=10.7u pd=4.68u

* pg = nand(n2, pdb): PMOS gate, high in power-down
XMP3A pg n2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=3.4p ad=1.7p ps=23.4u pd=10.7u
XMP3B pg pdb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN3A pg n2 x3 vss sg13_lv_nmos w=20u l=0.13u ng=2 as=3.4p ad=1.7p ps=23.4u pd=10.7u
XMN3B x3 pdb vss vss sg13_lv_nmos w=20u l=0.13u ng=2 as=3.4p ad=1.7p ps=23.4u pd=10.7u
* ng = nor(n2, pd): NMOS gate, low in power-down
XMP4A y4 n2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=3.4p ad=1.7p ps=23.4u pd=10.7u
XMP4B ng pd y4 vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=3.4p ad=1.7p ps=23.4u pd=10.7u
XMN4A ng n2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=0.68p ps=10.7u pd=4.68u
XMN4B ng pd vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* 120u/60u final stage: about 15 ohm into 1 pF for a 35 ps gate edge, each
* stage before it near fanout 4 (sizing tables, FO4 58 ps at typical)
XMP5 out pg vdd vdd sg13_lv_pmos w=120u l=0.13u ng=12 as=22.1p ad=20.4p ps=264u pd=244u
XMN5 out ng vss vss sg13_lv_nmos w=60u l=0.13u ng=12 as=11p ad=10.2p ps=144u pd=124u
.ends mux_core_driver
