Rising edge of delay_trim moving with the code
==============================================

The rising edge of out moved by 1 to 1.8 ps over the trim range in the first versions. With ramp on the NAND device next to out, that device stayed on until ramp fell and out had to charge the stack node too, and the fall of ramp (fast at low codes) also kicked the gate stack. The fix puts in_inv next to out, which keeps out from charging the stack node. A separate inverter for the ramp stage (in_late) cut the shift to 0.13 ps, but it was later dropped because it delayed every falling edge (see the note on phase overlap). The shift is now at most 0.9 ps over all codes at fast, in the same direction as the trim, so the trim stays monotonic.
