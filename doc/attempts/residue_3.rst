Residue attempt 3: retimer rail decoupling three times larger
==============================================================

Commit eca611a, on top of attempt 1, changed cells/retimer.spice. The NMOS
decoupling on the retimer rail went from 800u/1u (about 10 pF) to 2400u/1u
(about 30 pF), with the 200u header of attempt 1. The aim was to cut the
70 mV droop of the rail when a full-scale code changes, which the off gates
follow back up after their edge.

The crossover bench was run on commit eca611a at slow
and fast.

.. list-table::
   :header-rows: 1

   * - Figure
     - Attempt 1 (d9eece3)
     - Attempt 3 (eca611a)
   * - residue at slow (A at trim codes 0, 128, 255)
     - -0.0082, -0.0117, -0.0120
     - -0.0048, -0.0093, -0.0150
   * - residue at slow (B at trim codes 0, 128, 255)
     - -0.0150, -0.0116, -0.0117
     - -0.0138, -0.0116, -0.0117
   * - residue and residue_diff at slow
     - 0.0150 and 0.0068
     - 0.0150 and 0.0090
   * - residue and residue_diff at fast
     - 0.0021 and 0.00075
     - 0.0017 and 0.00082
   * - code_after_off_ps at slow and fast
     - 102.9 and 44.0
     - 90.7 and 40.6

The code changed 12 ps sooner at slow, and A's overshoot moved with the trim
code instead of shrinking. The worst residue stayed at 0.0150 and the A/B
difference at slow grew, so the 30 pF of gate (2400 um2 a retimer) was not
kept. Reverted in 2294fb6.
