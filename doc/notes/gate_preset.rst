Multiplexer gates preset to their own running state
===================================================

The gate bias resistors and coupling capacitors of mux_core have a time constant of about 1 us. A transient that starts from the DC operating point has both gates at vb, and once the drivers run the gate averages rise by about 0.4 V and decay back over microseconds. In a 40 ns bench the gate high reached 1.77 V, so every whole-circuit bench presets the gates with .ic.

The first presets took one coupling (0.88 of the driver swing) and one driver duty (0.62) for every corner and trim code. The gate bias then spends a microsecond correcting them, far longer than any deck, and each deck ran with its gates off their own means. In the slow tone at code 173 the means of ga and gb over the record were 0.665 and 0.680 V against vb = 0.654 V. The 14.5 mV between the two gates moved each switch edge by about 1.2 ps at the slow gate slope, which made 2.4 ps of output skew, and the sfdr bench read it as a 3.1 ps detector-to-output offset. The same deck with each gate's mean on vb gave an image of -51.1 dBc instead of -40.2 dBc. At typical, code 128, the old preset left gate A 19.2 mV under vb and gate B 3.0 mV over it, and at code 64 gate A was 52.9 mV under.

The circuit's own state has each gate's mean on vb, because in steady state no mean current flows in its bias resistor. dacbench.gate_preset finds that state at the bench's corner and trim code with short runs of the whole circuit (A at 127, B at 0, 2.75 ns, reltol 1e-3). Each run reads both gate means and vb's mean over its last period, moves each gate's preset by its miss over the share by which the mean follows the preset (about 1.01 for gate A and 1.04 for gate B, then the slope of the last two runs), and presets the ladder of the duty filter at the driver means it saw. It stops when both gates are within 0.1 mV of vb. A code next to one already found starts from that one, moved along the slope of gate A with the code. vb itself is preset at its running level (doc/notes/vb_running_level.rst), and the gates ride on it. Every deck that starts from the preset saves ga, gb and vb, prints ga_mean_mv and gb_mean_mv (its means minus vb's, the worst over its decks), and fails when either is beyond 1 mV or when they differ by more than 0.3 mV. At slow a millivolt between the gates is about 0.17 ps of output skew.

A deck's own data and tolerances move its gate means by up to a few millivolts from those of its static preset run. At slow, code 0, the crossover deck read +0.68 and -1.26 mV from a preset that its preset run held within 0.2 mV, and at fast a 30 ns deck at reltol 1e-4 read +1.7 mV on both gates. A deck that misses therefore runs once more with each gate's preset moved by its miss (dacbench.own_gates), which brought that crossover deck to -0.04 and -0.12 mV, and the bench fails if the second run misses too. The crossover decks start from the shifts of the deck before, since the data move the gates alike at every trim code. A detector deck of the sfdr bench continues from the state at the end of a preset run, where a gate's charge also sits on its coupling capacitor's inner node, so a miss there repeats the preset run with moved gates and continues from its end.

The preset runs take reltol 1e-3 whatever their deck runs with. Found both ways at typical, codes 64 and 192, the presets at 1e-4 sat 0.41 to 0.47 mV (gate A) and 0.15 to 0.53 mV (gate B) under those at 1e-3, and the driver and output means of the two runs moved by up to 0.6 mV. A deck at 1e-4 that starts from the 1e-3 preset therefore reads a few tenths of a millivolt on both gates. The gate means also follow the data by a few tenths of a millivolt. The fullscale deck at typical (A and B both at 127, then both at 0, reltol 1e-4) read +0.31 and +0.34 mV against +0.08 and +0.10 mV in its preset run, with 0.03 mV between the gates (`signoff sim` of the fullscale bench on the work tree that became commit 0b81c81).

In the CI run on e5cdce8 each trim code took two or three preset runs, the last of them only to show that the move from the run before had landed: a run within a few tenths of a millivolt of vb moved the next preset to within 0.03 mV of it (at typical: -0.441 and +0.239 mV, then +0.003 and +0.014 mV at code 192; +0.374 and -0.129, then -0.003 and -0.007 mV at code 169). A run within 2 mV of vb now hands the moved preset to the deck without that last run, and the deck checks its own gate means as before. A caller that takes its figures from the preset run itself (the sfdr sweep points and the model bench's skew runs) still gets a run within the deck check's limits.

The detector deck at fast ran twice in that CI run: continued from the end of a preset run at 1e-3, its gate means read +1.02 and +1.05 mV. Continued instead from a preset run at its own reltol of 1e-4, whose gates a first such run had moved to within +0.03 and +0.09 mV of vb, the deck still drifted to -0.17 and +0.26 mV over its 30 ns, 0.43 mV apart, and ran a second time (`signoff sim` of the sfdr bench at fast on a work tree after 28c456f, stopped there). The two extra runs at 1e-4 saved nothing, so the deck continues from the preset run at 1e-3 as before.
