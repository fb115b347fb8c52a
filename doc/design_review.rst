Design review
=============

The plan was read against the specification by reviewers who had no part in it. Each finding below is a case they worked through by hand, with its severity, what we changed, and the run or test that now covers it. The figures are those of the README's results table, from the `.ci/run` named there. The second round read the revised plan against the first circuit's netlists and figures, and gives the rows from the launch window on. Where the part that carries the check is not built yet, the row says so, and the item stands in signoff/pending.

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
     - crossover bench (margin_v, trim codes 0, 128, 255, every corner). sfdr prints image_dbc after the detector sweep, and detector_offset_ps against the output's own image null.
   * - A plain rhigh divider moves vb with vdd while the switch threshold moves the other way, so vb cannot both overlap the gates at slow and turn the off switch off at fast.
     - serious
     - vb comes from an rhigh divider stacked on a diode-connected switch replica (mux_core XRD1, XRD2, XMRP).
     - crossover bench: margin_v at slow, gate_high_v and off_share_pct at fast (the share from a deck with the clock held, doc/notes/off_share_measurement.rst)
   * - In power-down the drivers sat at a rail, so both coupling capacitors lost their running charge. On wake both gates start half a swing off, reach about 2 V at fast, and take microseconds to recover. A wake bench with equal codes cannot see it.
     - serious
     - The last driver stage has separate PMOS and NMOS gates, and power-down turns both off. The wake benches use opposite static codes and print the gate peak. The floating driver output was later found to drift over a long power-down (finding 16 below).
     - wake_pause bench (20 ns pause) at every corner: error_lsb and gate_peak_v
   * - The 100 MHz calibration clock kept running in power-down, about 80 uA in the flops, and the power-down bench held no logic.
     - serious
     - dac_cal gates its clock except while a search runs with pd low. The power-down bench holds the synthesised logic on the kit's cells with the calibration clock running.
     - powerdown bench at fast, logic included; rtl test of the gated clock
   * - Each chopped pass must reach the raw skew plus or minus the comparator offset. With 64 steps of 0.5 ps a pass reached 16 ps against 20.7 ps needed at fast, so a pass clipped without notice.
     - serious
     - 7 search bits plus a half-step bit, each pass reaching at least 22 ps at the smallest step, comparator offset at most 10 mV, and a clipped flag.
     - rtl test cases at the range ends (clipped); the skew row on the model at every corner (0.23, 0.15 and 0.02 ps in the CI run on 90b1475)
   * - Gain and skew images were added in quadrature, although both lie on the same line. At the plan's numbers they add to -41.7 dBc.
     - serious
     - Linear budget, unit sigma(I)/I at most 1.1 % and residual skew at most 1 ps. The model sums the images itself.
     - the model sums the images in its record (-54.9, -55.9 and -58.3 dBc at the corners in the CI run on 90b1475); the image row over 16 samples waits for skew runs in the samples and stands in signoff/pending; linearity bench shows the unit matching now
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
     - fullscale, sfdr and wake at slow
   * - The CPU estimate left out the mismatch runs and the planted faults.
     - moderate
     - Short benches, and the model-moving fault placed in delay_trim.
     - the CI log's run time, printed at the end of .ci/run and recorded in the README
   * - The clock insertion delay is 300 to 550 ps over corners with seven or more stages, so one fixed launch delay has a window of about 60 ps.
     - minor
     - The sfdr bench printed its launch margins at both ends, which showed no fixed launch fits (next row).
     - replaced by the retimers (finding 13)
   * - The overlap added by the trim uses up the launch window. At the top code phase A falls about 150 ps after phase B rises, and at fast it reconnects early, so one launch delay may not suit every corner and code.
     - moderate
     - The launch limits are defined by the gates themselves: a code may change once the outgoing switch is off, and must be in place before it turns on again.
     - replaced by the retimers and the crossover bench's code_after_off and data_margin rows (finding 13)
   * - The skew row uses only the comparator offset, while the real search also sees the filter's settling error and ripple. 5 mV of unsettled filter at a deciding comparison gives about 2.3 ps.
     - moderate
     - The model bench will measure the filter's step response and ripple on transistors at each corner and apply both to the model's comparator input at every decision.
     - model bench: filter_settle_ns, filter_tau_ns and filter_ripple_mv at every corner from transistors, which the model applies at every decision (skew row, CI run on 90b1475)
   * - (12) The detector's null sat about 3 ps of skew from the output's own image null at typical. Settling did not explain it, and a static run put the output's null at the detector's code.
     - serious
     - The cause was the spectrum measurement: resampling at 16 points a sample folded the switching edges into the image bin. The spectrum is now the exact Fourier series of the record (doc/notes/detector_offset.rst). With the retimers a new offset comes from the A/B residue difference, and stays open with the residue rows.
     - sfdr bench: detector_offset_ps at every corner (row detector_offset, 0.5 ps); tests/test_spectrum.py (unequal holds between grid points)
   * - (13) A retimer clocked behind the multiplexer driver leaves under 3 time constants to settle at slow.
     - serious
     - retimer cell clocked by ph_a after delay_trim (ph_b for B), ahead of the driver, its clock through an rppd and inverters so that the code changes after the switch is off at every corner.
     - crossover bench at trim codes 0, 128 and 255, every corner: code_after_off, residue, residue_diff and data_margin rows. The residue rows miss (doc/notes/subdac_residue.rst) and stand in signoff/pending
   * - (14) A whole circuit of about 600 to 900 transistors spends about 50 CPU minutes a corner on one deck with the sweep and the tone, and the wake bench adds 27 CPU minutes a case and corner.
     - moderate
     - Sweep points in short decks that continue from a full circuit state, the filter preset by a replay of the filter alone (doc/notes/detector_sweep_preset.rst); tones at reltol 1e-3; the two wake cases in benches of their own.
     - the CI log's run time, printed at the end of .ci/run and recorded in the README
   * - (15) Ungated retimers would add about 0.9 uA of power-down current at fast.
     - serious
     - Each retimer has a pd-gated header (200u/0.3u), 78 nA a retimer at fast.
     - powerdown bench at fast with the retimers in the top cell
   * - (16) Over a long power-down the floating driver outputs drift with leakage, and the gates wake up to half a swing off. At fast the first circuit woke 3.3 LSB short after 200 ns.
     - serious
     - Each driver output is held at vb in power-down by a small transmission gate (doc/notes/wake_long_powerdown.rst).
     - wake bench, released from the power-down operating point with nothing preset, every corner: error_lsb and gate_peak_v
   * - (17) The calibration deck held no sub-DACs and no bias generator, so the trim code was found on another circuit.
     - moderate
     - The detector sweep and `make calibration` run on the top cell, every block in, the sub-DACs at static opposite codes.
     - sfdr at every corner; `make calibration` codes in the README
   * - (18) The 1.46 us search on transistors took 30 CPU minutes a corner and put CI at about 40 minutes.
     - moderate
     - The sfdr bench takes its code from a short detector sweep; the full search runs in `make calibration`, outside CI.
     - the CI log's run time; `make calibration` recorded in the README
   * - Crossed corners: each block's shortest bench at ss, 1.32 V, -20 C; ff, 1.08 V, 85 C; tt at -20 C and 85 C; ss with best-case and ff with worst-case passives.
     - moderate
     - Nothing stopped working. At ss with best-case passives the smallest trim step is 0.347 ps of skew, just under the 0.35 ps floor of the trim budget (average 0.372 ps), and the gate edge is 44 ps as at slow, which stands in signoff/pending (doc/crossed_corners.md). The trim step has no row, so it is listed here and in the README.
     - `make crossed`, run outside CI

Third round
-----------

The landed circuit was read again with its netlists, decks and waveforms, one slow deck was run again with corrected presets, and the revised plan was reviewed once more. Findings 19 to 32 come from that round, and finding 33 was added after it, from a reading of the README against the benches.

.. list-table::
   :header-rows: 1
   :widths: 32 9 30 29

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - (19) Every bench preset both multiplexer gates from one coupling and one driver duty at every corner and trim code, and the gate bias takes a microsecond to correct them. In the slow tone the two gates sat 14.5 mV apart, which made 2.4 ps of output skew, and the sfdr bench read it as a 3.1 ps detector offset.
     - serious
     - dacbench.gate_preset finds each gate's own preset at the bench's corner and trim code from short runs of the whole circuit, and every deck that starts from it checks its gate means on its own record and runs once more from moved presets where they miss (doc/notes/gate_preset.rst).
     - ga_mean_mv and gb_mean_mv printed by sfdr, sfdr_low, fullscale, crossover, model, wake and wake_pause at every corner they run; tests/test_gates.py
   * - (20) The power-down deck and the wake deck from the power-down steady state preset the retimer latches and switch gates, so both started with the retimer rails near vdd instead of their leakage balance.
     - minor
     - Both decks preset nothing and start from the operating point with pd high.
     - powerdown at fast and wake at every corner, each printing the StrongARM latch nodes and the retimer rails where its window starts
   * - (21) The step residue was put down to the sub-DAC output node, whose time constant is about 30 ps, against a measured tail of about 80 ps.
     - moderate
     - Probing at slow found the tail in the retimer's switch gate drive: the 3u pull-up left the gate that turns a switch off still rising at switch-on, and its gate-to-drain charge fed the sub-DAC node. The unary drivers are now 10u and 12u with the masters and clock buffers scaled, which took the residue at slow from 3.5 % to 1.5 % (doc/notes/subdac_residue.rst). The rest is an overshoot from the common source and the retimer rail's droop, and the rows stay open with three recorded attempts (doc/attempts).
     - crossover bench at every corner (residue, residue_diff, overlaps); doc/notes/subdac_residue.rst
   * - (22) sfdr at slow (40.21 dBc) held only because the sweep's null at 172.4 to 172.5 rounded to code 173.
     - serious
     - Removed at its cause, the gate presets of finding 19.
     - sfdr at every corner
   * - (23) The unit current source sits at about 0.22 V of Vds against a saturation voltage of 0.21 to 0.22 V, and at fast with best-case rppd the drop that sets it is about 0.197 V.
     - moderate
     - The fullscale bench prints the saturation margin of a unit current source.
     - fullscale at every corner (sat_margin_mv)
   * - (24) A clock that stops for a microsecond with pd low lets each gate relax to vb, and the first high phase after the restart reaches about 1.9 V at fast.
     - moderate
     - The clock must run whenever pd is low, and the power-up sequence holds pd high until it runs.
     - stated in the README as an operating condition; the datasheet is not written yet
   * - (25) The CPU budget could not be met at its own rates: the wake decks alone were about 88 CPU minutes and the sfdr tones about 49.
     - serious
     - mux_core's extraction merged as m copies of the drawn finger (finding 32), one tone a corner with the detector offset from the sweep's static runs, and the model bench's DC levels from operating points. The gate presets of finding 19 cost much of it back (335 CPU minutes on e5cdce8). Operating points that no longer fall back to gmin stepping (doc/notes/operating_point_start.rst), a preset run's last move left to the deck's own gate check, and one chop state of the detector at a corner then took CI to 248 CPU minutes on 13ff6f8. The detector reading from a replay of the filter fed the whole circuit's own drivers then halved the detector deck. The CI run on 90b1475 printed 175.6 CPU minutes, but decks that had not changed ran 1.4 to 1.6 times faster than on 0e014d8, so at that run's speed the tree would take about 260, and the run on 15139a9, with the same figures, printed 232.3: the 180 minutes are met only when the machine runs fast (README, Running it).
     - the CPU line that .ci/run prints, recorded in the README with the minutes of each bench
   * - (26) A model trim that is a straight line through two codes cannot see a wrong bit weight.
     - serious
     - The model takes the eight bit weights of delay_trim from a block bench at its corner.
     - the model bench's block bench of delay_trim gives the eight weights at every corner, and the planted fault with bit 5 at 64 units fails the skew row there (2.32 to 3.17 ps, code 159, CI run on 90b1475)
   * - (27) A tolerance of 1 mV on each gate mean allows 2 mV between them, about 0.33 ps of skew at slow.
     - serious
     - The two gate means may also differ by at most 0.3 mV.
     - every deck that presets the gates (finding 19); tests/test_gates.py
   * - (28) The sfdr bench turned the distance between the two nulls into skew with the driver-duty step, while the output moves 0.16 to 0.21 ps a code.
     - moderate
     - detector_offset_ps is the code distance times the output's own skew per code, from the sweep's static runs.
     - sfdr at every corner (skew_per_code_ps, duty_skew_per_code_ps)
   * - (29) A deck that starts from an operating point does not notice ngspice's fall-back to a transient operating point, and the StrongARM's set-reset latch is bistable in power-down.
     - minor
     - Such decks fail on that note and print the latch's two nodes.
     - powerdown and wake (steady)
   * - (30) The gate_edge row's out_of_reach listed sentences, which signoff reads as missing files.
     - minor
     - out_of_reach names three records of attempts, one file each (doc/attempts).
     - signoff/mux_core.toml
   * - (31) The full search on transistors takes about 200 CPU minutes a corner and cannot finish in a working session.
     - moderate
     - The search is judged on the model; `make calibration` stays a target with its last attempt recorded.
     - the model's search at every corner (skew row, CI run on 90b1475); the README records the last full-search attempt
   * - (32) Under the kit's PSP cards a device with ng fingers has less gate capacitance than the same fingers as separate devices (98 against 136 fF for a 100u switch), so an ng merge of the extraction moved the gate edges 24 ps.
     - moderate
     - tools/merge_fingers.py writes each extracted device as m copies of its drawn finger (43 devices for 299 fingers), and every configuration simulates that netlist through the cell's extracted key.
     - one crossover deck at typical and the gates bench at slow on both netlists (doc/notes/merged_extraction.rst); tests/test_merge_fingers.py
   * - (33) The README lacked the data encoding, launch instant and duty range, then gave a late change the whole data margin. Both can miss the sfdr row.
     - moderate
     - Interface section. The late side loses setup time.
     - data_margin and skew rows
