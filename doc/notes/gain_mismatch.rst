A/B gain mismatch from the cascode lines
========================================

The model bench puts the gain of A and B up to 0.61 % apart over the 16 mismatch samples at typical (rms 0.35 %), against 0.41 %. Unit mismatch alone accounts for about 0.09 % of sigma. The rest comes from the two cascode lines, each with its own mirror leg, rppd drop and diode. The array's current sources sit at about 0.22 V of Vds, close to their saturation voltage, so a few mV between vcas_a and vcas_b moves the two full scales apart.

The runs below are the model bench's DC run alone, 16 samples at typical on the schematic multiplexer. The samples of one variant cannot be compared one by one with another's, because a different device list draws different numbers, so only the spread is given.

.. list-table::
   :header-rows: 1

   * - Cascode bias
     - rms (%)
     - Worst (%)
   * - a generator for each line, 50 uA each (before)
     - 0.35
     - 0.61
   * - B's cascodes on line A, as a test of the cause
     - 0.10
     - 0.21
   * - a generator for each line, every device 4 times the area at 4 times the current
     - 0.19
     - 0.46
   * - the same at 8 times
     - 0.16
     - 0.42
   * - 8 times, each diode split into 8 instances
     - 0.18
     - 0.42

Scaling the generators helped little beyond four times, so part of their mismatch does not fall with area. The kit draws an absolute spread of the drawn length for each instance (2 nm, 1.5 % of a 0.13 um device), and the diodes and the series switches are 0.13 um devices.

A single generator removes the line mismatch, because lines that carry no DC sit at the same voltage. Two such variants were run, each keeping a line of its own for each sub-DAC behind a series rppd, with 5 pF on the shared node:

.. list-table::
   :header-rows: 1

   * - Shared generator
     - Gain, worst of 16 (%)
     - Residue difference at slow
     - sfdr at slow (dBc)
   * - none, a generator for each line (before)
     - 0.61
     - 0.021
     - 40.2
   * - 100 uA, 1 kohm to each line
     - 0.31
     - 0.022
     - 39.6
   * - 200 uA, about 250 ohm to each line
     - not run
     - 0.023
     - not run
   * - 100 uA, about 5 kohm to each line (kept)
     - 0.31
     - 0.0215
     - 39.6 at code 172, see below

A 20 fC kick on vcas_a peaks at 19.7 mV there in all three. It peaks at 3.0 mV on vcas_b with the 1 kohm lines and 3.2 mV with the 250 ohm lines, against nothing with separate generators, and 1 ns later vcas_a is still 17.7, 11.1 and 4.3 mV off (separate, 1 kohm, 250 ohm). The stiffer the line, the larger the residue difference that moves the output's image null from the detector's (doc/notes/detector_offset.rst), and at slow the 1 kohm variant takes sfdr under its 40 dBc row.

The lines now have about 5 kohm each, so a line recovers from a kick as slowly as one with its own generator does, and the residue difference at slow is that of the separate generators. The worst gain mismatch is 0.31 % (sample 15), and the rows that the bias touches (wake and wake_pause at every corner, powerdown_current at fast) moved by at most 0.02 LSB and 0.02 uA. sfdr at slow read 39.6 dBc in that run, at trim code 172. Its detector null was at code 172.45, where the separate generators had it at 172.52 and took code 173 (40.2 dBc), so the two differ only in how the sweep rounded a null that sits half way between two codes. The sweep now commits the code that dac_cal's two passes would, which is 173 for any null from 172 to 174 (doc/notes/detector_sweep_preset.rst). The slow corner keeps only 0.2 dB on the sfdr row until the detector offset is mended.

The second table comes from `signoff sim` runs on the extracted multiplexer: the model bench (16 samples, typical), and the crossover and sfdr benches at slow. The 5 kohm runs also ran wake and wake_pause at every corner and powerdown at fast. The kick is a short deck of bias_gen alone with 1.5 pF on each line, at typical.
