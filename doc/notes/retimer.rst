Binary cells of the retimer switching first
===========================================

In the first retimer every cell had the same slaves (4u/4u pull-up stack, 2u/2u pull-down stack), and only the switch gate drivers were scaled with the cell's units. The slave of a binary cell then drove a driver input a fraction of the unary one's, so the binary switch gates fell 20 to 30 ps ahead of the unary ones. In the crossover bench at fast the code changed 18 ps after the multiplexer switch had turned off (sw_n1 to sw_n3 at trim code 255), against 33 ps for the unary cells. The slaves are now scaled with the driver that they feed (0.3u at the least), and the drivers with the cell's gate and its 5 fF of wire. The gates of all cells now fall within 8 ps of each other at fast and 27 ps at slow, and the first one 36 ps after switch-off at fast.

A related trap was met in the benches. The latches of the retimer float in an operating point, so the switch gates started near mid-rail, and the first capture edge moved every cell's common node at once. That kicked vcas_a down by 0.3 V, and 4 ns later it was still 0.18 V low, with the full-scale level on the dummy about 12 % high. dacbench.gate_lines now presets the switch gates and the latch nodes to the first code with .ic, as a running retimer would hold them. The power-down bench and the steady case of the wake bench leave that line out (ic=False), because they start from the circuit's own power-down state.
