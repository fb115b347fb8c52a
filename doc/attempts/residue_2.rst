Residue attempt 2: retimer supply header twice as wide
=======================================================

Commit 455a5b3, on top of attempt 1, changed cells/retimer.spice. The
retimer's supply header went from 200u/0.3u to 400u/0.3u, about 14 ohm at slow instead
of 27 ohm. With the stronger drivers the retimer rail fell about 70 mV when a
full-scale code changed and took about 270 ps to recover, which kept the off
gates rising and delayed the code change.

The crossover bench was run on commit 455a5b3 at slow
and fast, and the powerdown bench at fast.

.. list-table::
   :header-rows: 1

   * - Figure
     - Attempt 1 (d9eece3)
     - Attempt 2 (455a5b3)
   * - residue at slow
     - 0.0150
     - 0.0133
   * - residue_diff at slow
     - 0.0068
     - 0.0068
   * - residue at fast
     - 0.0021
     - 0.0025
   * - residue_diff at fast
     - 0.00075
     - 0.00095
   * - code_after_off_ps at slow and fast
     - 102.9 and 44.0
     - 87.7 and 39.8
   * - powerdown idd_ua at fast
     - 4.779
     - 4.923

The code changed 15 ps sooner at slow, which bought 0.2 % of residue, and
the header's leakage took 0.14 uA of the 0.22 uA left under the 5 uA
power-down limit. Reverted in 5e1a6a6.
