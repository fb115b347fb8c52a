Detector null and image null 3 ps of skew apart
================================================

The first circuit's calibration ended at trim code 166 at typical, where the tone near 0.445 fs showed its image at -40.2 dBc, while tones at fixed codes put the image null near code 180. That looked like 3 ps of skew between what the detector sees and what the output does. A static run with A at 127 and B at 0 had its null at code 166 in both polarities (mean differential output +0.010 and -0.013 mV), so the offset had to come from something the data does, or from the measurement of the tone.

The cause was the measurement. The bench resampled the output at 16 points a sample before the FFT, a grid of 31 ps that is locked to the clock. The multiplexer hands over in two steps (the rising gate first, the falling gate about 130 ps later), and the edges of A's and B's pulses fall at different places on that grid, so part of their fast content folds into the image bin as an A/B difference. The same records at 166 and 190 give:

.. list-table::
   :header-rows: 1

   * - Points a sample
     - Image at code 166 (dBc)
     - Image at code 190 (dBc)
   * - 16
     - -40.18
     - -41.55
   * - 64
     - -54.22
     - -35.55
   * - 256
     - -54.32
     - -35.53
   * - 1024
     - -54.32
     - -35.53

The spectrum is now the Fourier series of the piecewise-linear record itself, integrated exactly between ngspice's time points (wimpel.spectrum.record_lines), so an edge counts wherever it falls. With it the image null of the same two tones projects to code 167.8, against 167.6 for the driver-duty null and 166 for the static output null, and SFDR at code 166 is 50.3 dBc. These runs, and the ones below, were made by hand at typical on the first circuit with its schematic multiplexer.

Runs made on the way, all at typical with the first circuit (tone in bin 57 unless noted):

.. list-table::
   :header-rows: 1

   * - Run
     - Result
     - Reading
   * - Both launches 50 ps earlier and later, code 166
     - image -39.3 and -39.6 dBc against -40.2 dBc (16 points)
     - the null moves by under one code, so neither launch nor settling
   * - Tone on A with B at code 64, and the reverse
     - the two images add up to the full tone's image within 4 %
     - no interaction between the sub-DACs, the error is linear
   * - Random codes on one sub-DAC, the other at 64
     - pulse areas of A and B 502.2 and 502.5 ps; their pulses rebuild the tone's 16-point image at -40.3 dBc
     - the circuit's pulses are equal in area, which is what the detector measures
   * - Bin 7 at code 166
     - image -52.6 dBc (16 points), -58.2 dBc exact
     - no image that a timing error would make at fs/16

With the retimers in and the multiplexer extracted, the sfdr bench put the two nulls 0.63, 3.1 and 0.45 ps of skew apart at typical, slow and fast, and that offset was put down to the A/B difference of the sub-DACs' step residues. That reading did not hold. The bench's gate presets left the two multiplexer gates 14.5 mV apart at slow, which made 2.4 ps of output skew that the driver-duty detector cannot see (doc/notes/gate_preset.rst). With each gate preset to its own running state the offset is gone.

The offset is now taken from the sweep itself. The static runs with A at 127 and B at 0 that place the detector's null also give the output's skew at each code from their mean differential output, against the held output levels of A and B, and the two settled detector decks at the code nearest the null give the output's own skew there. The output's null is that code less its skew over the output's skew per code, and detector_offset_ps is the code distance between the two nulls times the output's skew per code. The second tone is gone. In the `.ci/run` on commit abbb473:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Detector null (code)
     - 167.37
     - 172.81
     - 174.90
   * - Output's own null (code)
     - 166.70
     - 171.66
     - 174.07
   * - Output skew a code (ps)
     - 0.208
     - 0.169
     - 0.193
   * - detector_offset_ps
     - 0.14
     - 0.19
     - 0.16
   * - Image at the applied code (dBc)
     - -54.6
     - -55.7
     - -58.8

The step residues still differ between A and B at slow (residue_diff 0.0075 in the same run), so the part of the image across the trim axis is left for the residue rows.

Since commit 28c456f the sweep reads the detector in its straight chop state only, so the output's own skew at the near code comes from that one deck (doc/notes/detector_sweep_preset.rst). In the `.ci/run` on that commit the offsets were 0.1367, 0.1949 and 0.1625 ps at typical, slow and fast.
