Hysteresis in the first offset bench
====================================

The first offset search strobed twice, 4 ns apart, through the 60 kohm source of the last filter section, and read the second decision. The kickback of the first decision had not decayed (the input time constant is about 9 ns), so the search found offsets of 6 to 10 mV with the sign of the previous decision. The search now decides on a single strobe from reset, and the decision-time test spaces its two strobes by 80 ns as the calibration does.
