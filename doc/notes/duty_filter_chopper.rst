Chopper position in duty_filter
===============================

Moving the chopper behind the first RC section (to keep the other driver's edges off the open switches) made the slow corner settle in 134 ns instead of under 80 ns (detector bench, settle_ns at slow). Behind the first section every switch passes a mid-rail level, where both devices of a transmission gate are near threshold at ss, 1.08 V and -20 C. The chopper stays at the drivers, where one device of each gate always sees the full swing, with 1u/2u gates; the coupling through the open gates leaves the gain 3 to 5 percent above vdd times the width difference, with no offset after chopping.
