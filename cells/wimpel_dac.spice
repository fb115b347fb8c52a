* wimpel-dac top level: connects the blocks, nothing else
.subckt wimpel_dac vdd vss iref pd clk_p clk_n
+ a_p10 a_p9 a_p8 a_p7 a_p6 a_p5 a_p4 a_p3 a_p2 a_p1 a_p0
+ a_n10 a_n9 a_n8 a_n7 a_n6 a_n5 a_n4 a_n3 a_n2 a_n1 a_n0
+ b_p10 b_p9 b_p8 b_p7 b_p6 b_p5 b_p4 b_p3 b_p2 b_p1 b_p0
+ b_n10 b_n9 b_n8 b_n7 b_n6 b_n5 b_n4 b_n3 b_n2 b_n1 b_n0
+ trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 chop cmp_clk cmp out_p out_n

Xbias vdd vss iref pd vbp vcas_a vcas_b bias_gen

* sub-DACs A and B share vbp and have their own cascode lines
Xsuba vdd vbp vcas_a
+ a_p10 a_p9 a_p8 a_p7 a_p6 a_p5 a_p4 a_p3 a_p2 a_p1 a_p0
+ a_n10 a_n9 a_n8 a_n7 a_n6 a_n5 a_n4 a_n3 a_n2 a_n1 a_n0 sa_p sa_n subdac
Xsubb vdd vbp vcas_b
+ b_p10 b_p9 b_p8 b_p7 b_p6 b_p5 b_p4 b_p3 b_p2 b_p1 b_p0
+ b_n10 b_n9 b_n8 b_n7 b_n6 b_n5 b_n4 b_n3 b_n2 b_n1 b_n0 sb_p sb_n subdac

* clock path, trim on phase A only
Xclk vdd vss pd clk_p clk_n ph_a_raw ph_b clock_buffer
Xtrim vdd vss ph_a_raw ph_a trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 delay_trim

Xmux vdd vss pd ph_a ph_b sa_p sa_n sb_p sb_n out_p out_n dump_p dump_n drv_a drv_b mux_core
Xdummy dump_p dump_n vss dummy_load

* duty detector
Xfilt vdd vss pd drv_a drv_b chop lp_p lp_n duty_filter
Xcmp vdd vss pd cmp_clk lp_p lp_n cmp strongarm

* wiring between blocks
XCWVBP vbp vdd cparasitic c=60f
XCWSA_P sa_p vss cparasitic c=30f
XCWSA_N sa_n vss cparasitic c=30f
XCWSB_P sb_p vss cparasitic c=30f
XCWSB_N sb_n vss cparasitic c=30f
XCWPHA ph_a vss cparasitic c=15f
XCWPHB ph_b vss cparasitic c=15f
XCWDA drv_a vss cparasitic c=30f
XCWDB drv_b vss cparasitic c=30f
.ends wimpel_dac
