Saturation margin of the unit current sources
=============================================

Each sub-DAC cell is a PMOS current source (XMS, 12u/0.5u a unit) under a PMOS cascode (XMC, 12u/0.13u a unit) whose gate is vcas. bias_gen sets vcas with an rppd of about 0.22 V below vdd followed by a diode (XMV) at the cascode's own current density, so the source of the cascode, and with it the drain of XMS, should sit about one rppd drop below vdd. The unit current source is sized for gm/ID near 8, where the sizing tables give a saturation voltage of about 0.22 V at L = 0.5 um, so there was little room to begin with.

The fullscale bench now prints this margin as sat_margin_mv. It is the Vds of XMS less the drain saturation voltage that the kit's PSP model reports for that device at its own bias (the operating-point output vdss of the PSP instance inside sg13_lv_pmos, for example @n.xdut.xsuba.x4.xms.nsg13_lv_pmos[vdss]). Both are averaged over the all-high and the all-low windows of the bench, and the figure is the worst over the 22 cells of sub-DACs A and B and both windows. The bench also prints that source's Vds as source_vds_mv. The 22 sources and the two windows agree to within 0.3 mV.

.. list-table:: fullscale bench on 2f95328
   :header-rows: 1

   * - Corner
     - rppd drop (vdd - y)
     - Vds of XMS
     - vdss
     - sat_margin_mv
   * - typ (tt, 1.2 V, 27 C)
     - 215 mV
     - 202 mV
     - 224 mV
     - -21.7
   * - slow (ss, 1.08 V, -20 C)
     - 218 mV
     - 187 mV
     - 199 mV
     - -12.2
   * - fast (ff, 1.32 V, 85 C)
     - 205 mV
     - 207 mV
     - 250 mV
     - -43.7

The drops come from the operating point of each corner's running_op deck, the rest from the bench. So at every corner the unit current sources sit below the model's saturation voltage. Two things add up. The drop itself is short of 0.22 V at typ and fast. And the array's cascode runs at a higher Vsg than the diode in bias_gen, by 13 mV at typ and 32 mV at slow (1.5 mV lower at fast). The diode has its whole Vsg across it (0.53, 0.61 and 0.43 V at typ, slow and fast), while the cascode in the array has 0.33, 0.17 and 0.50 V, and the threshold of the short device rises as its Vds falls.

To see what the model's vdss means for this device, one unit (12u/0.5u, one finger) was swept in a separate DC run (ngspice 45 with the corner headers of the runs above) with its gate at each corner's vbp (0.603, 0.436 and 0.784 V) and its Vds from 0 to 0.6 V:

.. list-table:: DC sweep of one unit source at each corner's bias
   :header-rows: 1

   * - Corner
     - gds at the bench's Vds over gds at Vds = 0.4 V
     - Vds where gds is 3 times its value at 0.4 V
     - Current at the bench's Vds over that at 0.4 V
   * - typ
     - 5.0
     - 239 mV
     - 0.918
   * - slow
     - 5.0
     - 223 mV
     - 0.910
   * - fast
     - 5.8
     - 255 mV
     - 0.914

vdss falls where gds is 3 to 4 times its saturated value, so the bench's figure tracks the output conductance of the device. The current source loses about a factor of 5 of its output resistance, and a threshold mismatch of a cascode now moves its unit current through gds as well.

The vbp replica in bias_gen (XMB under XMBC) sits at a Vds of 204, 204 and 197 mV at typ, slow and fast, close to the array's 202, 187 and 207 mV, so most of the lost current is put back by the mirror. The rest follows the Vds difference along the DC sweep. At slow the array sources carry about 1.8 % less than the replica sets, and at fast about 1.3 % more, which is part of the spread of the fullscale rows (302.2, 286.2 and 315.1 mV on the runs above, unchanged by the new lines).
