Current sources in triode from the cascode bias
===============================================

The first bias_gen made vcas with a plain diode-connected PMOS (8u/0.75u at 50 uA), sized for 0.7 V below vdd. The cascode (6u/0.2u a unit) needed 0.61 V of Vsg, not the 0.5 V assumed, so the current sources sat at 87 mV of Vds at typical and 65 mV at slow, deep in triode, and full scale moved by 12 % over corners. Each cascode line now drops 0.22 V across an rppd before a diode-connected PMOS at the cascode's own current density, so the array's current sources sit about 0.2 V below vdd at every corner, and the cascode is widened to 12u/0.13u a unit to stay near weak inversion.
