Detector null and output null are 3 ps of skew apart
====================================================

At typical the calibration ends at trim code 166, where the tone near 0.445 fs shows its image at -40.4 dBc. Tone runs at fixed codes put the image at -33.9, -51.7 and -35.3 dBc for codes 150, 180 and 200, so the output's own null lies near code 180, 14 half steps (about 3.2 ps of skew) above the code that equalises the driver duty cycles. The detector therefore does not see what the output sees, by more than the 1 ps budget for residual skew.

This is still open and its cause has not been found. Two candidates are the unequal overlaps of the two crossovers once the trim has moved phase A's falling edge, and the different settling time that the 49 % bench clock leaves sub-DAC B after its code launch. The model bench is planned to measure the offset between the detector's null and the output's skew at every corner.
