* wimpel-dac sub-DAC: 7 unary cells of 16 units and 4 binary cells
.subckt subdac vdd vbp vcas sw_p10 sw_p9 sw_p8 sw_p7 sw_p6 sw_p5 sw_p4 sw_p3 sw_p2 sw_p1 sw_p0
+ sw_n10 sw_n9 sw_n8 sw_n7 sw_n6 sw_n5 sw_n4 sw_n3 sw_n2 sw_n1 sw_n0 out_p out_n

* binary cells
X0 vdd vbp vcas sw_p0 sw_n0 out_p out_n subdac_cell units=1
X1 vdd vbp vcas sw_p1 sw_n1 out_p out_n subdac_cell units=2
X2 vdd vbp vcas sw_p2 sw_n2 out_p out_n subdac_cell units=4
X3 vdd vbp vcas sw_p3 sw_n3 out_p out_n subdac_cell units=8

* unary cells
X4 vdd vbp vcas sw_p4 sw_n4 out_p out_n subdac_cell units=16
X5 vdd vbp vcas sw_p5 sw_n5 out_p out_n subdac_cell units=16
X6 vdd vbp vcas sw_p6 sw_n6 out_p out_n subdac_cell units=16
X7 vdd vbp vcas sw_p7 sw_n7 out_p out_n subdac_cell units=16
X8 vdd vbp vcas sw_p8 sw_n8 out_p out_n subdac_cell units=16
X9 vdd vbp vcas sw_p9 sw_n9 out_p out_n subdac_cell units=16
X10 vdd vbp vcas sw_p10 sw_n10 out_p out_n subdac_cell units=16

* output and bias wiring across 11 cells
XCWP out_p vdd cparasitic c=40f
XCWN out_n vdd cparasitic c=40f
XCWB vbp vdd cparasitic c=30f
XCWC vcas vdd cparasitic c=30f
.ends subdac

* One cell of the sub-DAC, units times the 47.2 uA unit. Every cell is its own
* instance, so each draws its own mismatch.
.subckt subdac_cell vdd vbp vcas sw_p sw_n out_p out_n units=1
* 12u/0.5u a unit: 6 um2, sigma(I)/I near 0.7 % from the sizing tables' PMOS
* mismatch at gm/ID about 8, Vdsat about 0.2 V
XMS src vbp vdd vdd sg13_lv_pmos w={12u*units} l=0.5u ng={units}
+ as={12u*0.34u*units} ad={12u*0.34u*units} ps={2*(12u+0.34u)*units} pd={2*(12u+0.34u)*units}
* 12u/0.13u a unit: near weak inversion, saturated at about 0.12 V
XMC com vcas src vdd sg13_lv_pmos w={12u*units} l=0.13u ng={units}
+ as={12u*0.34u*units} ad={12u*0.34u*units} ps={2*(12u+0.34u)*units} pd={2*(12u+0.34u)*units}
* 4u/0.13u a unit: low Vsg keeps the common source near 0.7 V at slow
XMP out_p sw_p com vdd sg13_lv_pmos w={4u*units} l=0.13u ng={units}
+ as={4u*0.34u*units} ad={4u*0.34u*units} ps={2*(4u+0.34u)*units} pd={2*(4u+0.34u)*units}
XMN out_n sw_n com vdd sg13_lv_pmos w={4u*units} l=0.13u ng={units}
+ as={4u*0.34u*units} ad={4u*0.34u*units} ps={2*(4u+0.34u)*units} pd={2*(4u+0.34u)*units}
.ends subdac_cell
