Power-down current over the limit at fast
=========================================

The first power-down run at fast (ff, 1.32 V, 85 C) drew 4.0 uA in the analog blocks, and the synthesised logic adds 1.8 uA, so the total of 5.8 uA missed the 5 uA limit. An operating point with each block on its own supply showed 0.9 uA in bias_gen, where the 2 um NMOS mirrors leak with their gates at ground, and 2.0 uA in mux_core, 1.5 uA of it in the vb divider. Each mirror leg now has a short series switch that opens in power-down, and the divider is twice as long (1.2 Mohm). The powerdown bench gives 2.47 uA for the analog blocks and 1.77 uA for the logic, 4.24 uA in all.

The first powerdown bench ran the logic's 2700 transistors in the same deck as the analog blocks. Every step then had to follow the 1 GHz clock at the pins, and the run did not finish within the bench's 30-minute limit. The two parts share only the supply and static nets in power-down, so the bench now runs them in two decks and adds their mean currents.
