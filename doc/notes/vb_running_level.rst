vb runs 0.1 V under its power-down level at fast
================================================

Every bench used to preset vb, the bias of both multiplexer gates, at its value in the power-down operating point. At fast that is 722 mV, but with pd low the operating point puts vb at 623 mV. In power-down the hold gates tie each floating driver output to vb, and that operating point has both driver outputs at 722.7 mV, above vb, so the leakage into them lifts vb. With pd low the hold gates are off and vb sits at the divider's level. vb has a time constant of a few hundred nanoseconds, so a deck that started at 722 mV drifted down by about 0.2 mV/ns (detector deck of the sfdr bench at fast, code 176, from 721.0 mV near 2 ns to 714.2 mV at 26 to 30 ns) while the gates, with their 1 us bias, stayed where they were. Over a 64 ns tone record that is about 13 mV of gate offset against vb, and every earlier figure at fast was taken with both gates about 0.1 V above their running level.

vb is now preset at its running level. dacbench.driver_states_vb solves the operating point with pd low in the three states that the drivers pass through (A high, B high, both high: 622.8, 622.8 and 623.6 mV at fast), and running_vb weights them by the time the measured driver duties spend in each. The gates are preset relative to that level, as doc/notes/gate_preset.rst describes. At typical the two levels differ by only 0.2 mV (638.49 mV in power-down against 638.26 mV running), so the figures there barely moved.

The wake row already covers the real transition: the wake bench starts from the power-down operating point with nothing preset, so vb and both gates fall from their power-down level after pd is released, and the output was within 0.03 LSB of its running level 200 ns later at fast.

The detector deck is from the sfdr bench at fast on the work tree that became commit 59eb59e, and the 30 ns deck of static opposite codes from the new preset was run on the one that became dc76663.
