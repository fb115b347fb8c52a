Operating points that fell back to gmin stepping
================================================

In the CI run on e5cdce8, 426 operating points of the wimpel_dac run fell back to dynamic gmin stepping (ngspice's "Starting dynamic gmin stepping" note in their logs). From nothing, the whole circuit's operating point takes 300 to 600 iterations of gmin stepping, at about 24 ms a load of its 730 PSP devices, so each such point cost 7 to 25 s. They came from three places:

- preset_vb solved its three held driver states from nothing, at every corner of every bench that presets the gates and at every mismatch sample of the model bench: 105 points.
- running_op, the solution that every later deck of a bench takes as its nodeset, was solved from nothing too, after preset_vb, because its gate presets need vb: 35 points.
- At slow every deck fell back, nodeset or not: every preset run, crossover and detector deck there. A run of one slow preset deck with gmin stepping switched off stopped with "trouble with node iref". The nodeset held only the nodes inside the circuit, so the bench's pins started from 0 V, and Newton from there sent the reference diode, a current into a diode-connected device, to NaN. A nodeset that also held iref, out_p, out_n and the clock pins converged in 4 iterations (1.9 s against 24.6 s).

Fix (dacbench): the solution now keeps every pin that no voltage source drives, and nodeset() leaves out only the nodes that the deck presets with .ic or ties to a source. The held clock state (A on, drivers held, gates at their operating point) is solved once a bench from nothing (held_op), preset_vb solves its three states from it, and running_op, the start of a running deck, is solved once from that. A nodeset taken from the held state alone did not serve a running deck: with the clock held the multiplexer gates sit at vb, the sub-DAC nodes near the supply and the filter empty, and Newton from there fell back in every preset run. The model bench's held levels take vb from the held operating point, so its mismatch samples need no preset_vb at all.

A nodeset only moves where Newton starts. The fullscale bench at slow read 286.09 mV, as in the CI run on abbb473, and took 156 s of CPU time (`signoff sim` of the fullscale bench on the work tree), where its decks had taken about 285 s in the CI run on e5cdce8 by tools/deck_times.py. The crossover bench at typical gave residue 0.006504 (0.006504 in that run), residue_diff 0.002265 (0.002291: its decks ran from other gate shifts) and code_after_off 69.764 ps (the same). The decks that judge a state the circuit reaches by itself (powerdown and the wake steady deck) take no nodeset, as before.
