Detector sweep points that start from the driver means
======================================================

The first detector sweep preset the three ladder nodes on each side to the mean of the driver that feeds them and read the filter's differential output after 8 ns. At typical (a hand run on the circuit before the retimers) it put the null at trim code 92, against 168 for the output. Two things were wrong with that start. The operating point has drv_a high and drv_b low, while at t = 0 of a running clock drv_a is still low for about 0.45 ns (the insertion delay) and drv_b still high. That first distorted cycle puts tens of millivolts into the first ladder section. A preset to the mean is also wrong at any given instant by the ripple of the first section, about 30 mV at mid_n. Both errors follow the drivers, so chopping does not cancel them, and they decay with the ladder's slowest mode of about 13 ns. A 100 ns run at code 64 passed through -13 mV at 8 ns on its way to -64 mV.

A sweep point now continues from the full state of a short run, taken at 4.75 ns where both bench clocks are flat, with the clock restarted at that phase (the drivers then match the longer run within 0.06 ps). The ladder, the chopper and the comparator start from a replay of the filter alone, fed for 100 ns with trapezoids that have the recorded drivers' levels, edges and exact means. That replay still differs from the whole circuit by about 1.8 mV at code 166, so the reading on the whole circuit runs for 40 ns, three times the slowest mode, and the bench fails if the output still moves by more than 50 uV in its last 2 ns. In hand runs at typical on the circuit before the retimers, with the schematic multiplexer, the sweep read -0.60 mV at code 168, where 120 ns runs of the whole circuit at code 166 settled at -1.83 mV (straight) and +1.84 mV (swapped), which the slope of 0.61 mV a code carries to -0.62 mV at 168.

Most of that 1.8 mV came from the short runs that feed the replay. Their ladder started at its operating point, and because the filter loads the drivers, the A/B difference of the driver means at code 173 fell from 4.2 mV at 3 ns to 3.0 mV at 15 ns (a 16 ns run at typical), against 2.7 mV on the continued deck, whose ladder was already running. The means were also taken with ngspice's `meas avg`, which runs its window on to the next output point. On a driver edge that adds up to 3 mV to a mean (a 49 % pulse of 1.2 V read 0.591 V instead of 0.588 V). The short runs now preset the ladder at the drivers' usual duty, and take each mean over the last whole period of the record.

With both changes, a sweep run at every corner on the retimed circuit with the extracted multiplexer gave these readings on the whole circuit, each against its own value at 40 ns:

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Reading at 40 ns (mV), straight and swapped
     - Largest distance on the way (mV)
     - Distance at 30 ns (mV)
   * - typical, 169
     - +0.427, -0.419
     - 0.66
     - 0.066
   * - slow, 171
     - -0.700, +0.701
     - 0.20
     - 0.044
   * - fast, 177
     - +0.559, -0.559
     - 0.84
     - 0.043

The reading now ends at 30 ns. The remaining error is about a tenth of a trim code, and the bench still fails if the output moves by more than 50 uV in the last 2 ns. The nulls of that run were codes 168.3, 172.4 and 176.0 at typical, slow and fast, against 168.2, 172.5 and 176.1 in the CI run on efa883d. The replay itself ran for 150 ns, because at fast its filter still moved by 11 uV a period after 100 ns.

The sweep applied the code nearest its null, which dac_cal cannot do. Each of its passes tries even codes only and ends at the largest one under the null of its chop state, and the committed result c1 + c2 + 1 is odd whenever both passes agree. With a comparator that has no offset, as at a corner without mismatch, any null from 172 to 174 gives 173. The sweep now applies the code that the two passes would commit for the nulls of its two chop states (wimpel.sweep.search_code). At slow the null sits near 172.5, where the nearest code was 172 in one run and 173 in another, and sfdr there is 39.6 dBc at 172 and 40.2 dBc at 173.

Later changes
-------------

A sweep point is now the gate preset's own last run (A at 127 and B at 0, 2.75 ns, reltol 1e-3, doc/notes/gate_preset.rst), and the detector decks continue from its state at 2.75 ns. At typical, code 170, the replay still moved by 11.6 uV a period at 150 ns. Run on to 300 ns it settled near 60 ns, then wandered by about 0.15 mV between 100 and 200 ns and held within 0.1 uV a period from 250 ns, so the replay now runs for 250 ns.

The two 30 ns detector decks cost more than the tone, so they were run both ways at typical (code 170, the decks of a `signoff sim` of the sfdr bench on the work tree that became commit f3c7030). At reltol 1e-3 the chopped reading came out 0.87 mV against 1.27 mV at 1e-4, which moves the null by about 0.66 code, and the mean output by 0.07 mV, about 0.2 ps of output skew. Both are more than a tenth of the detector offset's 0.5 ps, so the detector decks stay at 1e-4.

The two detector decks of a corner, 30 ns each at reltol 1e-4, took 37 of the 310 ngspice minutes of the CI run on e5cdce8, and a second run of the straight deck at slow and at fast (its gate means missed) took 13 more. Chopping cancels the offset of the filter and the comparator, which comes from mismatch, and a corner has none: in that run the swapped deck read the mirror of the straight one at every corner (straight and swapped +0.9733 and -0.9675 mV at typical, -0.4057 and +0.4054 mV at slow, +0.6227 and -0.6165 mV at fast), half their sum at most 0.003 mV or 0.005 code. The sweep now reads the straight state only and gives both of dac_cal's passes its null, and the reading's filter replay runs the straight instance only. The offset that chopping removes is measured in the model bench's mismatch samples.

Two ways to read the filter more cheaply were tried and dropped. The replay of the filter alone does not stand in for the whole circuit: from the same records its reading missed the whole circuit's by +1.19, +0.03 and -0.24 code at slow, typical and fast with the trapezoid drivers, and by +0.95, -0.30 and -0.62 code with the recorded driver waveforms themselves, 401 points a period. Nor does the reading settle early enough to be extrapolated: from the replay's state it moved by up to 0.6 mV within the first 6 ns and then decayed with a time constant near 10 ns, still 0.01 mV a nanosecond at 30 ns, and an Aitken extrapolation from three period means up to 20 ns missed the 30 ns value by 0.07 to 0.22 mV (the straight decks of that CI run, run again from t = 0 in scratch copies).

The reading from the drivers' own waveforms
-------------------------------------------

The misses of the filter-only replay above came from its drivers, not from the filter. We ran the typical detector deck of the CI run on 0e014d8 (code 169, 30 ns at reltol 1e-4) again in a scratch folder with drv_a and drv_b saved. A replay of the filter and comparator alone, fed that deck's own driver waveforms (every solver point) from 28 ns with the ladder at the deck's state there, read 0.9729 mV over 28 to 30 ns against 0.9733 mV in the whole circuit, and 0.9734 mV when started from 26 ns. The replays that missed were fed from the 2.75 ns preset runs at reltol 1e-3.

The same deck shows why the reading needed 30 ns. The drivers' mean difference settles within about 9 ns of the continued start (1.053, 0.877, 0.833, 0.953 and 0.931 mV over the first periods, then 0.858 mV within 0.005 mV from the ninth period to the thirtieth), and so does the mean output (0.1441 mV from the ninth period on). The ladder does not: its reading fell by about 8 uV a nanosecond at 30 ns. Fed periods 12 to 14 of those drivers for 250 ns, the replay settled at 0.889 mV, so the 30 ns reading stood 0.084 mV (0.14 code) off its settled value at typical, more than the tenth of a code taken above. Trapezoids fitted to single periods of the same drivers read 1.06 to 1.13 mV, so the shape of the driver edges counts at the 0.2 mV level and the trapezoid replay serves only as the ladder's start.

The whole-circuit deck now runs for 15 ns, and the bench fails if the drivers' mean difference over its last three periods moves by more than 0.02 mV from the three before. The filter alone then replays those last three periods for 90 ns, starting from the trapezoid replay's state, with each driver's record thinned to 0.5 mV (286 of 722 points at typical, which moved the settled reading by 4 uV). It must hold within 10 uV between its last two three-period means. In a replay from the deck's end state at typical the reading held within 1 uV from 75 ns.

Run at each corner with `signoff sim` of the sfdr bench on the work tree that became this change (the figures in brackets are the CI run on 0e014d8):

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled reading (mV)
     - Sweep null
     - Output null
     - Detector offset (ps)
     - Applied code
   * - typical
     - 0.8935 (0.9733 at 30 ns)
     - 167.50 (167.36)
     - 166.70 (166.70)
     - 0.165 (0.137)
     - 167 (167)
   * - slow
     - -0.5775 (-0.4062)
     - 173.16 (172.82)
     - 171.73 (171.66)
     - 0.241 (0.195)
     - 173 (173)
   * - fast
     - 0.5482 (0.6038)
     - 175.02 (174.93)
     - 174.03 (174.08)
     - 0.191 (0.163)
     - 175 (175)

The applied codes and sfdr (48.82, 46.46 and 49.49 dBc) did not move. The whole-circuit deck took 79 to 106 s and the reading replay 60 to 65 s in those runs, against 269 to 393 s for the 30 ns deck in the CI run on 0e014d8, and at slow and fast the deck ran twice, as it did there.
