Design review
=============

The plan was read against the specification by reviewers who had no part in it. Each finding below is a case they worked through by hand, with its severity, what we changed, and the run or test that now covers it. The figures are from the `.ci/run` whose results are in the README. A second reading of the plan added the last two rows (launch window and detector errors). Where the part that carries the check is not built yet, the row says so, and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 32 9 30 29

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Delaying the rising edge of phase A (with a matched stage on B) opens a gap of 12 to 51 ps at both crossovers at mid code. Both switches are off, the sub-DAC nodes jump by hundreds of mV, and the detector still sees equal duty.
     - serious
     - delay_trim moves only the falling edge of phase A (out = in or delayed in), and clock_buffer delays the falling edge of phase B by the mid-code amount, so the phases only ever overlap.
     - crossover bench (margin_v, trim codes 0, 128, 255, every corner): at least 0.44 V. sfdr prints image_dbc after calibration. A detector-to-output offset of about 3 ps of skew at typical is open (doc/notes/detector_offset.rst), and the model bench will measure it at every corner.
   * - A plain rhigh divider moves vb with vdd while the switch threshold moves the other way, so vb cannot both overlap the gates at slow and turn the off switch off at fast.
     - serious
     - vb comes from an rhigh divider stacked on a diode-connected switch replica (mux_core XRD1, XRD2, XMRP).
     - crossover bench: margin_v 0.44 V at slow, gate_high_v 1.25 V and off_share_pct 0.010 % at fast
   * - In power-down the drivers sat at a rail, so both coupling capacitors lost their running charge. On wake both gates start half a swing off, reach about 2 V at fast, and take microseconds to recover. A wake bench with equal codes cannot see it.
     - serious
     - The last driver stage has separate PMOS and NMOS gates, and power-down turns both off, so each driver output floats and the capacitor keeps its charge. The wake bench uses opposite static codes and prints the gate peak.
     - wake bench at every corner: error_lsb at most 0.073, gate_peak_v at most 1.18 V
   * - The 100 MHz calibration clock kept running in power-down, about 80 uA in the flops, and the power-down bench held no logic.
     - serious
     - dac_cal gates its clock except while a search runs with pd low. The power-down bench holds the synthesised logic on the kit's cells with the calibration clock running.
     - powerdown bench at fast: 4.24 uA, 1.77 of it in the logic; rtl test of the gated clock
   * - Each chopped pass must reach the raw skew plus or minus the comparator offset. With 64 steps of 0.5 ps a pass reached 16 ps against 20.7 ps needed at fast, so a pass clipped without notice.
     - serious
     - 7 search bits plus a half-step bit, each pass reaching at least 22 ps at the smallest step, comparator offset at most 10 mV, and a clipped flag.
     - rtl test cases at the range ends (clipped); the skew row on the model waits for the model
   * - Gain and skew images were added in quadrature, although both lie on the same line. At the plan's numbers they add to -41.7 dBc.
     - serious
     - Linear budget, unit sigma(I)/I at most 1.1 % and residual skew at most 1 ps. The model sums the images itself.
     - image row on the model over 16 samples, not built yet; linearity bench shows the unit matching now
   * - Two RC poles cannot give both 0.6 mV of ripple and 80 ns of settling, and both passes truncated the same way.
     - serious
     - A three-section ladder of rising impedance in duty_filter, and c1 + c2 + 1 applied in half steps.
     - detector block bench (ripple, settling); rtl test of the half-step result
   * - A power-down during a search left a partly searched code on trim.
     - moderate
     - The result has its own register. The trial code reaches trim only during a search, and pd or a new start puts the last result back.
     - rtl test cases with pd and start in each pass
   * - With the on switch's gate at 0 V the sub-DAC switch source sits near 0.72 V at slow, leaving 0.36 V for the current source and cascode.
     - moderate
     - Current source at about 0.2 V of Vds, set by an rppd drop in bias_gen, and a near-weak-inversion cascode. The vbp leg carries 200 uA for the wake.
     - fullscale (286 mV at slow), sfdr and wake at slow
   * - The CPU estimate left out the mismatch runs and the planted faults.
     - moderate
     - Short benches, and the model-moving fault placed in delay_trim.
     - the CI log's run time
   * - The clock insertion delay is 300 to 550 ps over corners with seven or more stages, so one fixed launch delay has a window of about 60 ps.
     - minor
     - The sfdr bench prints its launch margins at both ends.
     - sfdr prints launch_early_ps and launch_late_ps, and the crossover bench holds them to rows (next row)
   * - The overlap added by the trim uses up the launch window. At the top code phase A falls about 150 ps after phase B rises, and at fast it reconnects early, so one launch delay may not suit every corner and code.
     - moderate
     - The launch limits are defined by the gates themselves: a code may change once the outgoing switch is off, and must be in place before it turns on again.
     - crossover bench (launch_early_ps, launch_late_ps at trim codes 0, 128, 255, every corner). Still open at -144 ps early at slow and 157 ps late at fast, and listed in signoff/pending
   * - The skew row uses only the comparator offset, while the real search also sees the filter's settling error and ripple. 5 mV of unsettled filter at a deciding comparison gives about 2.3 ps.
     - moderate
     - The model bench will measure the filter's step response and ripple on transistors at each corner and apply both to the model's comparator input at every decision.
     - not built yet (model); the detector block bench measures both now
