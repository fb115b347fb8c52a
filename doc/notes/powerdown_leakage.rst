Power-down current over the limit at fast
=========================================

The first power-down run at fast (ff, 1.32 V, 85 C) drew 4.0 uA in the analog blocks, and the synthesised logic adds 1.8 uA, so the total of 5.8 uA missed the 5 uA limit. An operating point with each block on its own supply showed 0.9 uA in bias_gen, where the 2 um NMOS mirrors leak with their gates at ground, and 2.0 uA in mux_core, 1.5 uA of it in the vb divider. Each mirror leg now has a short series switch that opens in power-down, and the divider is twice as long (1.2 Mohm). The powerdown bench gives 2.47 uA for the analog blocks and 1.77 uA for the logic, 4.24 uA in all.

The first powerdown bench ran the logic's 2700 transistors in the same deck as the analog blocks. Every step then had to follow the 1 GHz clock at the pins, and the run did not finish within the bench's 30-minute limit. The two parts share only the supply and static nets in power-down, so the bench now runs them in two decks and adds their mean currents.

Starting from the power-down steady state
-----------------------------------------

The analog deck used to take the .ic line of the whole-circuit benches, which sets every retimer latch node and switch gate to the bench's first code. That left the retimer rails (xdut.xreta.vddr and xdut.xretb.vddr) near vdd on their 10 pF of decoupling, while a long power-down brings them down to their leakage balance with the header off. The deck now presets no node at all. Its transient starts from the operating point with pd high, where the rails already sit at that balance, and the current is still averaged from 200 to 300 ns.

A deck like this can go wrong in two quiet ways, and the bench stops on both. If the operating point fails, ngspice 45 starts a transient operating point instead, says only "Note: Transient op started" on stderr, and carries on with latches wherever its ramp left them. And the comparator's NOR set-reset latch (q and hold_n in the StrongARM) is bistable in power-down. The operating point puts both of its nodes near 0.72 V, and a latch that is still there draws far more than the limit. So the bench fails on that note, prints both latch nodes and the higher retimer rail at 200 ns (latch_q_v, latch_qn_v, retimer_rail_v), and fails unless one latch node is within 10 % of the supply of vdd and the other within 10 % of ground.

The two runs at fast (ff, 1.32 V, 85 C):

.. list-table::
   :header-rows: 1

   * - powerdown bench at fast
     - Retimers preset (65df867)
     - Nothing preset (2f95328)
   * - analog blocks
     - 3.009 uA
     - 2.984 uA
   * - logic
     - 1.758 uA
     - 1.758 uA
   * - idd_ua (limit 5 uA)
     - 4.768 uA
     - 4.742 uA
   * - retimer rail at 200 ns
     - not printed
     - 0.054 V
   * - latch q and hold_n at 200 ns
     - not printed
     - 1.320 V and 0.000 V

In both runs the analog and logic decks found their operating points by dynamic gmin stepping, and none fell back to a transient one.
