Residue attempt 1: stronger switch gate drivers in the retimer
===============================================================

Commit d9eece3 changed cells/retimer.spice. The switch gate drivers of a
unary cell went from a 5u pull-down and 3u pull-up to 10u and 12u. The slaves
follow the driver width through their own formula, and the masters
(3.3u/1.65u), the clock buffers (2.75 times) and the first clock inverter
(8.25u/4.125u) grew with them. XR1 went from 12u to 4.4u to keep the clock
delay.

The crossover bench was run on commit d9eece3 at
typical, slow and fast, the fullscale bench at slow and the powerdown bench
at fast.

.. list-table::
   :header-rows: 1

   * - Row
     - Typical
     - Slow
     - Fast
   * - residue (before: 0.0202, 0.0348, 0.0084)
     - 0.0077
     - 0.0150
     - 0.0021
   * - residue_diff (before: 0.0098, 0.0215, 0.0034)
     - 0.0040
     - 0.0068
     - 0.00075
   * - code_after_off_ps
     - 67.3
     - 102.9
     - 44.0
   * - data_margin_ps
     - 298.1
     - 307.9
     - 208.0
   * - margin_v
     - 0.315
     - 0.241
     - 0.479

The fullscale bench gives 286.2 mV at slow (as before) and the powerdown bench
4.779 uA at fast (4.768 uA before). A copy of the typical crossover deck at trim
code 255 draws 19.9 mA over 1 to 6 ns against 18.5 mA with the old retimer,
about 1.7 mW more at 1.2 V.

The slow rising gate is gone, and the residue at slow is now an overshoot
(-0.8 to -1.5 %), the charge that the rising gate puts on the common source
coming back through the current-carrying sub-DAC node. Kept.
