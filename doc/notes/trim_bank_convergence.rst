Operating point of the trim bank at slow
========================================

With most bank switches on, ngspice found no operating point at the slow corner ('timestep too small' at the initial point). The taps of the switched-off units float between a gate and a junction. The benches set rshunt=1e12, which gives those nodes a DC path and changes nothing in the transient.
