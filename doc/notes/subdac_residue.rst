Sub-DAC step residue at switch-on
=================================

The crossover bench steps each sub-DAC from full scale to zero on the dummy and reads its level as its multiplexer switch turns on again. Before the work below it read 2.0 %, 3.5 % and 0.8 % at typical, slow and fast against the 2e-3 budget, and A and B differed by 1.0, 2.2 and 0.3 % (the results table on 862b3ad, whose cells are those of 65df867). We used to put this down to the time constant of the sub-DAC node that had just been switched off. Probing shows that this node settles in 26 ps and that the tail came from the switch gates.

How it was probed
-----------------

We took the slow deck at trim code 255 (crossover_255, the worst one) from a bench run on 65df867 and ran copies of it outside the repository. Each copy has 0 V sources in the cascode drain and in both switch drains of every sub-DAC cell, and the multiplexer's dump switches are split by sub-DAC so that the currents of A and B into the dummy can be read apart. The copy reproduces the bench's dump waveform within 0.4 mV. A level in the period of a step is compared with the level at the same phase one period later, when the codes are the same and nothing moves.

For the time constants, 20 fC was put into a node during a quiet dummy window (1 mA for 20 ps, and 6 fC into one cell's common source), and the run was subtracted from the same run without it.

What the probing shows
----------------------

In A's fall at slow, 30 ps before its switch turned on, dump_p was still 19 mV above its final level and dump_n only 1.7 mV. Nearly all of the residue sat on the side that had just stopped carrying current, and it came from the switch gates. The retimer's 3u pull-up gives 0.3 mA at slow against 1.24 mA from the 5u pull-down, and a unary switch gate takes about 60 fC from 0 to 1.08 V. The gate that turns a switch off therefore rose at 3.7 mV/ps for about 400 ps and was still at 0.64 V when the multiplexer switch turned on. An off switch has about 21 fF from gate to drain (a unary cell at 1 V), so the rising gates pushed 0.6 to 0.8 mA into the sub-DAC node while the switches themselves turned off late. The tail of about 80 ps that the bench saw is the end of that ramp, not an RC decay.

The time constants at slow are these:

.. list-table::
   :header-rows: 1

   * - Node
     - Time constant
     - Note
   * - sub-DAC node without current (sa_p after a fall)
     - 26 ps
     - 25 ohm dummy and the dump switch, as expected
   * - sub-DAC node carrying the current (sa_n after a fall)
     - 55 to 61 ps
     - the common sources of the on cells hang on this node, and its dump switch has 18 ohm (100 mV at 5.5 mA, gate at 1.03 V, source at 0.157 V)
   * - cell common source (com)
     - 28 ps
     - its charge reaches the dummy through the carrying node with an 80 to 90 ps tail
   * - cascode source (src) and vcas_a
     - 48 to 65 ps
     - moved by under 2 mV in the tests
   * - rising switch gate (3u pull-up)
     - about 400 ps from 0 to 1 V
     - slew-limited, still rising at switch-on
   * - falling switch gate (5u pull-down)
     - 95 ps from 90 to 10 %
     -

Copies with ideal parts, at slow and trim code 255, sorted the causes:

.. list-table::
   :header-rows: 1

   * - Copy
     - A
     - B
   * - as built
     - +3.5 %
     - +2.1 %
   * - pull-up four times stronger through an ideal buffer
     - -3.2 %
     - -2.6 %
   * - pull-up four times and pull-down twice as strong, ideal buffers
     - -1.1 %
     - -1.0 %

With only the pull-up stronger, the pair crossed at 0.30 V instead of 0.10 V, both switches were nearly off together, the common source jumped to 0.82 V, and the sub-DAC overshot. With both edges stronger the pair crossed at 0.11 V again, and what was left was an overshoot on the side that carries the current.

The bench measures the residue correctly. The level one period after a step agrees with the following periods within 0.1 mV (0.03 %), so the bench compares with a settled level. The reading is taken in the first picoseconds of the switch-on edge, but that happens in every period, and reading 10 ps earlier moves the as-built figure from 3.5 to 4.1 %, as a real tail would. A's -0.6 % at trim code 0 before this work is the sum of this positive tail and a negative term of the kind described below, and it passes through zero about 40 ps before switch-on.

The change
----------

The retimer's switch gate drivers are now 10u (pull-down) and 12u (pull-up) for a unary gate. The slaves follow the drivers through their own width formula, and the masters, the clock buffers and the first clock inverter are 2.75 times wider to drive them, because a 1.2u/0.6u master left m at 0.85 V when ckd fell at slow once the slaves had grown. XR1 went from 12u to 4.4u to keep the clock delay into the wider inverter. The pair now crosses at 0.16 V at slow.

.. list-table::
   :header-rows: 1

   * - Crossover run
     - residue typ / slow / fast
     - residue_diff typ / slow / fast
     - code_after_off_ps typ / slow / fast
   * - before (862b3ad, results table)
     - 0.0202 / 0.0348 / 0.0084
     - 0.0098 / 0.0215 / 0.0034
     - 72.8 / 109.0 / 47.4
   * - stronger drivers (d9eece3)
     - 0.0077 / 0.0150 / 0.0021
     - 0.0040 / 0.0068 / 0.00075
     - 67.3 / 102.9 / 44.0

The other crossover figures stay met on d9eece3 (margin_v 0.315, 0.241 and 0.479 V, gate_high_v 1.087, 1.078 and 1.208 V, data_margin_ps 298, 308 and 208, off_share_pct at most 0.0036 %). The fullscale bench gives 286.2 mV at slow, as before, and the powerdown bench 4.779 uA at fast against 4.768 uA. The retimer sits behind its header in power-down, so its larger devices add almost no leakage. A copy of the typical crossover_255 deck draws 19.9 mA over 1 to 6 ns against 18.5 mA with the old retimer, so the power row (22.3 mW on 862b3ad, at most 45 mW) should rise by about 1.7 mW. The sfdr bench that prints it was not run.

Two more changes were run and not kept, and they are recorded as residue attempts 2 and 3. A header twice as wide moved the code change 15 ps sooner at slow and took the residue there from 0.0150 to 0.0133, but its leakage used 0.14 uA of the 0.22 uA left under the power-down limit and the fast residue rose to 0.0025. Three times the rail decoupling met both residue rows at fast (0.0017 and 0.00082) but left the slow residue at 0.0150 and widened the slow A/B difference to 0.0090.

What is left
------------

With both edges fast the residue has changed sign. At slow it is an overshoot of 0.8 to 1.5 % on the side that carries the current, and it decays with 85 to 140 ps. Two things feed it. The rising gate puts its gate-source charge on the common source, and that charge comes back through the on switch and the carrying node (the 80 to 90 ps tail above). The retimer rail also falls about 70 mV when the stronger drivers switch and takes about 270 ps to recover through the 27 ohm header and 10 pF, so every off gate keeps rising after its edge and the code changes later. In the copies, an ideal retimer rail brought trim code 0 from -0.8 and -1.5 % (A, B) to -0.3 and -0.9 % and moved the code change from 107 to 69 ps after switch-off. An ideal vcas on each line made the overshoot slightly larger (-1.75 and -1.63 % at trim code 255), so the cascode lines are not the cause. An ideal 8 ohm switch beside each dump switch, which brings the carrying side to about 5 ohm, also made it larger (-1.85 %), so the dump switch sets the carrying node's time constant but not the overshoot.

The 2e-3 budget at slow is not reached with changes to the sub-DAC, retimer and bias cells. At trim code 255 the dummy window of A at slow is 318 ps from switch-off to switch-on (B's is 356 ps). The code changes about 100 ps into it and the edges take 75 to 165 ps, and the side that carries the current would then need some 6 time constants of 55 to 90 ps. A shorter code delay helps little, because a window 118 ps longer (trim code 0 against 255) moves A's overshoot only from -1.2 to -0.8 %. The next steps are a smaller charge on the common source when a switch turns off and a retimer rail that does not move with the code.

How firmly the figure sits
--------------------------

Each crossover deck started from its gate preset moved by the miss of a static run at reltol 1e-4 (instead of by the shift of the deck before) put the fast residue at 0.00225 and residue_diff at 0.00079, against 0.00192 and 0.00047 in the CI run on 13ff6f8, with every deck's gate means within the check (worst +0.12 and +0.30 mV, against +0.07 and +0.19 mV in that run); the slow figures moved from 0.01524 to 0.01523 (`signoff sim` of the crossover bench at slow and fast on a work tree after 13ff6f8). The fast residue therefore is not firmly met: two acceptable gate presets put it on either side of its 2e-3 limit. The new start saved four of the five second runs at slow and fast, about 5 CPU minutes over the bench and the planted fault's run of it, and the bench keeps its start from the deck before, so that its figures stay comparable with the runs before.
