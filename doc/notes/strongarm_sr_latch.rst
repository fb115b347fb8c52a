StrongARM decisions lost in the set-reset latch
===============================================

With the latch outputs fed straight into a NAND set-reset latch, small inputs gave random decisions (4 mV the right way came out as 0). Both latch outputs fall to about 0.6 V together before the PMOS pair separates them, so both NAND inputs were briefly low. The latch outputs now pass through inverters with a trip point near 0.35 V (0.3u PMOS against 2u NMOS) into a NOR latch, and the latch pairs were shortened from 0.5u to 0.26u so that they regenerate before the common dip gets deep.
