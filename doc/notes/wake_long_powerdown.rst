Wake from a long power-down
===========================

In power-down the last stage of each multiplexer driver had both devices off, so the driver output floated and the coupling capacitor kept its running charge. That holds for a short pause only. Over a long power-down at 85 C the 120u PMOS leaks more than the 60u NMOS, each driver output drifts towards vdd, and each gate relaxes to vb through its 200 kohm resistor. On wake both gates then swing about half a swing low and creep back with the 1 us gate-bias time constant.

The wake bench now starts its second case from the power-down operating point (pd high, nothing preset). At fast the first circuit woke with gate B peaking at only 0.86 V and missed the wake row by a wide margin (hand runs of the wake deck at fast on the circuit before the retimers, schematic multiplexer, 50 ns pause):

.. list-table::
   :header-rows: 1

   * - mux_core at fast (schematic)
     - Error after a 50 ns pause
     - Error from the power-down steady state
   * - driver outputs floating in power-down
     - 0.062 LSB
     - 3.34 LSB
   * - driver outputs held at vb in power-down
     - 0.074 LSB
     - 0.055 LSB

Each driver output is now held at vb by a small transmission gate (XNHA/XPHA, XNHB/XPHB) while pd is high, so the capacitor settles to the charge vb minus vb instead of a leakage-defined one. The running charge is vb minus the driver mean, about 0.53 to 0.6 of vdd, so on wake a gate starts at most about 0.1 V off its running level and the output is within a tenth of an LSB after 200 ns. The hold devices take no current from the divider in operation. The price is a higher first gate peak after a short pause (1.31 V at fast against 1.21 V), which stays below the 1.45 V row.

No presets in the steady case
-----------------------------

The steady case used to take the .ic line of the whole-circuit benches, which sets every retimer latch node and switch gate to the bench's first code, so its retimer rails started near vdd. After a long power-down they sit at their leakage balance on 10 pF of decoupling (0.054 V at fast in the powerdown bench). The wake_steady deck now has no .ic and no .nodeset. It starts from its operating point with pd high, pd falls at 1 ns, and the error is read 200 ns later as before. The running reference (wake_running) and the pause case keep their presets, because they stand for a circuit that was running.

The deck fails when ngspice falls back to a transient operating point ("Note: Transient op started"), and it prints the comparator latch nodes (q and hold_n) and the higher retimer rail at 201 ns, where the error is read. It fails unless one latch node is within 10 % of the supply of vdd and the other within 10 % of ground. In the operating point both latch nodes sit near 0.72 V.

.. list-table::
   :header-rows: 1

   * - wake bench, steady case
     - typ
     - slow
     - fast
   * - error_lsb, retimers preset (CI run on 862b3ad)
     - 0.226
     - 0.294
     - 0.024
   * - error_lsb, nothing preset (2f95328)
     - 0.226
     - 0.294
     - 0.024
   * - gate_peak_v, retimers preset (862b3ad)
     - 1.146
     - 1.066
     - 1.253
   * - gate_peak_v, nothing preset (2f95328)
     - 1.146
     - 1.066
     - 1.253
   * - latch q and hold_n at 201 ns (2f95328)
     - 0.000 and 1.200 V
     - 0.000 and 1.080 V
     - 0.000 and 1.320 V
   * - retimer rail at 201 ns (2f95328)
     - 1.190 V
     - 1.076 V
     - 1.312 V

Every steady deck found its operating point by dynamic gmin stepping, and none fell back. The errors moved by at most 0.0005 LSB and the gate peaks by less than 1 mV, so the state of the retimers in power-down does not show at the output 200 ns after wake.
