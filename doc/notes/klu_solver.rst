ngspice's KLU solver
====================

ngspice 45 here is built with KLU as well as its default Sparse solver, and `.option klu` selects it. We tried it on the whole project with the option in the [spice] options of signoff/wimpel_dac.toml, running one bench at one corner with `signoff sim` both ways on copies of commit 5e6f3c6. KLU solved the same time points (the same number of data rows) and gave the same figures to the fourth digit, and it was faster:

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Sparse (CPU s)
     - KLU (CPU s)
   * - crossover, typical
     - 514
     - 475
   * - fullscale, typical
     - 238
     - 219
   * - wake, typical
     - 587
     - 536
   * - powerdown analog deck, fast
     - 279
     - 237

It was not kept. In an operating point where a latch node floats, KLU reports a singular matrix and goes on with gmin stepping, where Sparse pivots through. The benches stop on that warning, and it came up in the held clock state at slow (the master node of a retimer flip-flop, xreta.x2.ma) and in the logic's power-down deck at fast (an internal noise node of a standard cell's device). The trapezoid filter replay of the sfdr bench at fast also drifted by 15.7 uV a period at its end under KLU, past its 10 uV check, where Sparse held. Accepting the warning would need a check that ngspice recovered in every deck, and the replay would need a longer run, for a gain of about a tenth.
