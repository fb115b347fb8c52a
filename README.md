# wimpel-dac

wimpel-dac is a 7-bit, 2 GS/s transmit DAC for the IHP SG13G2 process, built on sg13_lv devices and one supply of 1.08 to 1.32 V (-20 to 85 C). Two PMOS current-steering sub-DACs run at 1 GS/s each on opposite phases of a complementary 1 GHz clock. Each sub-DAC takes its code from a retimer clocked by its own phase, so the code changes only after its multiplexer switch has turned off. A triode NMOS multiplexer puts the sub-DAC that has settled on the output for 500 ps while the other one takes its new code and dumps its switching transient into a matched rppd dummy load. The multiplexer gates are driven through capacitive level shifters, and a chopped duty detector with a successive-approximation search trims the falling edge of phase A so that both sub-DACs hold the output for the same time.

```
  iref  pd                                        trim[7:0]   chop  cmp_clk    cmp
    |    |                                            |         |      |        ^
 +--v----v--+  vbp, vcas_a/b               +----------v-+       |  +---v--------+--+
 | bias_gen |-------+----------+           | delay_trim |       |  |  strongarm    |
 +----------+       |          |           +------^-----+       |  +---^-------^---+
 a[10:0] -> retimer |  retimer <- b[10:0]  ph_a   |         +---v----+-------+---+
             +------v----+ +---v-------+          |         |  duty_filter      |
             | subdac  A | | subdac  B |          |         +---^-----------^---+
             +--+-----+--+ +--+-----+--+     clock_buffer <-- clk_p/clk_n    |
                |     |       |     |         |  ph_b           drv_a   drv_b
             +--v-----v-------v-----v--+      |                    |       |
             | mux_core: drivers, level|<-----+-----+              |       |
             | shifters, 8 switches    |-----------------------------+-------+
             +--+------+------+------+-+
             out_p  out_n  dump_p dump_n --> dummy_load
```

One block is one hand-written SPICE subcircuit in `cells/`, and `cells/wimpel_dac.spice` only connects them. mux_core is also drawn, by `layout/mux_core.py`, and every whole-circuit bench simulates its extracted netlist, with the fingers of each device merged as m copies of the drawn finger (`tools/merge_fingers.py`). The calibration logic is `rtl/dac_cal.sv`, synthesised to the kit's cells by `synth/synth.py`. The design review is kept in `doc/design_review.rst`, the device tables that the sizes come from are in `doc/sizing.md` (made by `make tables`), and each design failure met so far has a short note in `doc/notes/`.

| Block | Job |
|---|---|
| bias_gen | Mirrors the 50 uA bench reference into vbp (a 200 uA replica leg) and one cascode bias, which reaches each sub-DAC through a line of its own behind about 5 kohm. In power-down the reference is dumped and every bias line goes to vdd. |
| retimer | One C2MOS flip-flop and switch driver a sub-DAC cell (10u pull-down and 12u pull-up on a unary switch gate), clocked by the sub-DAC's phase after the trim. Its supply is switched off in power-down. |
| subdac | 11 PMOS cells (four binary, seven unary of 16 units), 47.2 uA a unit, each cell its own instance. |
| clock_buffer | Gates the differential clock with pd at the first gate and makes both phases in matched chains. Phase B passes a copy of delay_trim fixed at mid code. |
| delay_trim | Delays only the falling edge of phase A by a bank of 255 half-step MOS capacitor units. Bit 0, one unit, adds 0.42 to 0.49 ps of delay over corners, and one trim code moves the output skew by 0.17 to 0.21 ps (model bench, CI run on 90b1475). |
| mux_core | Tri-state drivers, 4 pF coupling capacitors, an rhigh divider on a switch replica for vb, and eight 100u/0.13u triode switches. In power-down the driver outputs are held at vb. |
| dummy_load | Two 25 ohm rppd resistors. |
| duty_filter | Transmission-gate chopper at the drivers and a three-section rppd/cap_cmim ladder on each side. |
| strongarm | StrongARM comparator with a NOR set-reset latch. Over the 16 mismatch samples of the model bench its offset is 3.5 mV sigma and 7.4 mV at most (CI run on 90b1475), inside the 10 mV that each search pass allows for. |
| dac_cal (RTL) | Two chopped 7-bit SAR passes on trim[7:1], c1 + c2 + 1 on trim[7:0], a result register, abort on pd or start, a clipped flag and a gated clock. |

## Interface

`wimpel_dac` in `cells/wimpel_dac.spice` is the analog top cell. dac_cal sits beside it, drives trim, chop and cmp_clk, and reads cmp. Logic pins swing from vss to vdd. Unless named otherwise, the figures in this section come from the CI run on 90b1475.

| Pin | Direction | Level | Timing |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | |
| iref | input | 50 uA into the pin, taken by an NMOS diode to vss | dumped to vss while pd is high |
| pd | input | logic, high for power-down | held high until the clock runs |
| clk_p, clk_n | input | complementary clock, full swing | 1 GHz. clk_p high for 47.3 to 52.5 % of the period at typical, 47.7 to 51.9 % at slow and 47.5 to 52.3 % at fast. |
| a10 to a0 | input | logic. a0 to a3 switch binary cells of 1, 2, 4 and 8 units, a4 to a10 unary cells of 16 units in thermometer code, filled from a4 up. A high bit steers its cell to out_p. | Changed 25 ps after clk_p falls, or up to 298.1, 307.6 and 208.1 ps earlier (data_margin at typical, slow and fast). A change after the 25 ps instant has less room than these margins, since they leave out the retimer's setup time, and a change near their end is lost. On the output while clk_p is next high. |
| b10 to b0 | input | as a10 to a0 | Changed 25 ps after clk_p rises, or up to the same margins earlier, with the same shorter room for a later change. On the output while clk_n is next high. |
| trim7 to trim0 | input | logic, from dac_cal | static outside a search |
| chop | input | logic, from dac_cal | high swaps the drivers at the duty filter's input, for the second search pass |
| cmp_clk | input | logic, from dac_cal | the comparator decides on the rising edge |
| cmp | output | logic, to dac_cal | the decision, held by the latch until the next strobe |
| out_p, out_n | output | current into a 25 ohm load to vss on each side. Code c gives c units to out_p and 127 - c to out_n, 47.2 uA a unit. | A's code while clk_p is high, B's while clk_n is high, each after the clock path's delay |

### Data

The two buses share one 2 GS/s sample stream. In each clock period A's code reaches the output first, while clk_p is high, and B's second, while clk_n is high, so a10 to a0 carry the even samples and b10 to b0 the odd ones. Each retimer takes its code on the falling edge of its own phase, which follows the clock edge by the delay of clock_buffer, delay_trim (longer at higher trim codes) and the retimer's own clock input. A code that changes while a retimer takes it is lost or split between cells, and that sample comes out wrong.

The benches change A's code 25 ps after clk_p falls and B's 25 ps after clk_p rises, with 30 ps edges through 100 ohm, and a retimer takes the code on the phase edge that follows the same clock edge. The data_margin row is the least time, over both sub-DACs and trim codes 0, 128 and 255, from the end of a data edge to the start of the next capture, or from the end of a capture to the next data edge. It times a capture on the retimer's clock, from ckd falling to ckb rising. On the early side it counts from the end of the capture, so a code may change up to the margin before the benches' instant. On the late side it counts to ckd falling and leaves out the master latch's setup time, which takes part of that side and which no bench measures. A code changed well after the benches' instant, though still inside the margin, can be lost. A register clocked on the rising edge of clk_n changes A's code its clock-to-pin delay after clk_p falls, which puts the change that delay, less the benches' 25 ps, onto this late side, for which the row gives no figure.

### Clock

clk_p and clk_n must be a full-swing complementary clock at 1 GHz, because the first stage of clock_buffer is a logic gate. The benches drive both through 50 ohm with 40 ps edges, with clk_p high for 49 % of the period.

The clock must run whenever pd is low. If it stops for a microsecond or more with pd low, each multiplexer gate relaxes to vb and the first high phase after the restart reaches about 1.9 V at fast (a run outside CI for the third round of the design review, finding 24 of doc/design_review.rst), against the 1.45 V oxide limit, so the power-up sequence holds pd high until the clock runs.

The trim delays only the falling edge of phase A, so it takes up only a clk_p duty cycle near 50 %. With the benches' 49 % clock and the trim at mid code, A holds the output for less than half the period by the raw skew at mid code, and each trim code moves that skew by the output skew a code (both in the model bench's table under Results). A search pass that ends at its first or last code raises clipped, so dac_cal finds a null only between trim codes 2 and 254, within 126 codes of mid code. The trim therefore takes up a raw skew at mid code of up to 26.0, 21.1 and 24.2 ps either way at typical, slow and fast. Against the benches' clock that leaves room for A to hold the output 17.3, 13.5 and 15.2 ps less, or 34.6, 28.7 and 33.2 ps more. A percent of duty moves the falling edge of clk_p by 10 ps. The duty ranges in the pin table count all of it as output skew, and where less of it reaches the output they are wider. A clock of 47.7 to 51.9 % serves every corner, which puts the crossing where clk_p falls between 23 ps before and 19 ps after the middle of the period.

A comparator offset moves the null of each pass by the offset over the detector gain, about 0.4 ps a mV, and takes that much from each end of the range. The worst offset of the mismatch samples at typical takes 3.0 ps, or 0.3 % of duty.

Outside this range the null lies beyond the trim codes, and dac_cal raises clipped. The skew left then grows by one trim step for every code that the null lies beyond the end, so the skew row (1.5 ps) is not met 7 to 9 codes out. In the real-number model's tests (tests/test_dac_model.py) 1 ps of skew alone puts the image near 0.45 fs at -51.1 dBc, 6 dB higher for each doubling, so skew alone takes the image to -40 dBc, and the sfdr row is not met, at about 3.6 ps, 17 to 21 codes out.

## Results

Every figure in the table comes from one `.ci/run` in a fresh clone with an empty HOME, on commit 90b1475, run on 2026-12-21 on this machine's 8 cores. Typical is tt, 1.20 V, 27 C; slow is ss, 1.08 V, -20 C with worst-case passives; fast is ff, 1.32 V, 85 C with best-case passives. A row with samples gives the worst of its 16 mismatch samples at typical. Every whole-circuit bench simulates the extracted mux_core (merged as above) with the other blocks from their schematics, which signoff's Netlist column calls schematic, since it marks a figure extracted only when every cell in it is. The linearity bench (inl, dnl) holds only bias_gen and the sub-DACs, and the mux_core rows are on its extraction alone (layout). The skew and model_sfdr_typ rows are figures of the real-number model (Netlist column model), whose parameters come from the model bench's transistor runs at the same corner (see Real-number model). That run ended SIGNOFF OPEN for both configurations, with all three planted faults caught. Against the run on 13ff6f8, which the table carried before, only the detector offsets moved (0.1367, 0.1949 and 0.1625 ps before), because the detector reading is now the filter's settled output (see below); the model rows are new.

<!-- results table: made by tools/results_table.py, do not edit by hand -->

Figures from `.ci/run` on commit 90b1475, in a fresh clone with an empty HOME, on 2026-12-21.

| Configuration | Row | Limit | Typical | Slow | Fast | Netlist | Status |
|---|---|---|---|---|---|---|---|
| wimpel_dac | sfdr | at least 40 dBc | 48.82 | 46.46 | 49.49 | schematic | met |
| wimpel_dac | image | at most -42 dBc |  |  |  |  | not measured |
| wimpel_dac | inl | at most 0.5 LSB | 0.1748 (16 samples, worst sample 10) |  |  | schematic | met |
| wimpel_dac | dnl | at most 0.5 LSB | 0.1649 (16 samples, worst sample 1) |  |  | schematic | met |
| wimpel_dac | powerdown_current | at most 5 uA |  |  | 4.744 | schematic | met |
| wimpel_dac | wake | at most 1 LSB | 0.1784 | 0.2898 | 0.02957 | schematic | met |
| wimpel_dac | power | at most 45 mW | 24.15 |  |  | schematic | met |
| wimpel_dac | skew | at most 1.5 ps | 0.2288 | 0.1547 | 0.01735 | model | met |
| wimpel_dac | function_typ | at least 40 dBc | 50.67 |  |  | schematic | met |
| wimpel_dac | fullscale | 270 to 330 mV | 302.2 | 286.1 | 315.3 | schematic | met |
| wimpel_dac | sfdr_typ | at least 40 dBc | 48.82 |  |  | schematic | met |
| wimpel_dac | model_sfdr_typ | at least 40 dBc | 50.85 |  |  | model | met (stretch) |
| wimpel_dac | logic_failures | at most 0 |  |  |  |  | not measured |
| wimpel_dac | logic_checks | at least 100 |  |  |  |  | not measured |
| wimpel_dac | logic_reset | at most 0 |  |  |  |  | not measured |
| wimpel_dac | flow_setup | at least 0 ns |  |  |  |  | not measured |
| wimpel_dac | flow_hold | at least 0 ns |  |  |  |  | not measured |
| wimpel_dac | flow_derate | at least 5 % |  |  |  |  | not measured |
| wimpel_dac | flow_route | at most 0 |  |  |  |  | not measured |
| wimpel_dac | sfdr_stretch | at least 46 dBc | 48.82 |  |  | schematic | met (stretch) |
| wimpel_dac | sfdr_low_stretch | at least 46 dBc | 50.67 |  |  | schematic | met (stretch) |
| wimpel_dac | crossover_margin | at least 0.15 V | 0.3512 | 0.2585 | 0.4507 | schematic | met |
| wimpel_dac | gate_high | at most 1.45 V | 1.174 | 1.147 | 1.21 | schematic | met |
| wimpel_dac | off_switch_share | at most 0.1 % | 0.0002528 | 0.0002591 | 0.001122 | schematic | met |
| wimpel_dac | detector_offset | at most 0.5 ps | 0.1648 | 0.2407 | 0.1907 | schematic | met |
| wimpel_dac | wake_pause | at most 1 LSB | 0.03031 | 0.1345 | 0.04318 | schematic | met |
| wimpel_dac | wake_pause_gate_peak | at most 1.45 V | 1.101 | 1.071 | 1.153 | schematic | met |
| wimpel_dac | wake_gate_peak | at most 1.45 V | 1.146 | 1.072 | 1.254 | schematic | met |
| wimpel_dac | code_after_off | at least 30 ps | 69.76 | 106.7 | 48.85 | schematic | met |
| wimpel_dac | residue | at most 0.002 | 0.006504 | 0.01524 | 0.001924 | schematic | missed |
| wimpel_dac | residue_diff | at most 0.001 | 0.002265 | 0.007428 | 0.0004696 | schematic | missed |
| wimpel_dac | data_margin | at least 150 ps | 298.1 | 307.6 | 208.1 | schematic | met |
| wimpel_dac | gain_mismatch | at most 0.41 % | 0.3093 (16 samples, worst sample 15) |  |  | schematic | met |
| mux_core | gate_high | at most 1.45 V | 1.184 | 1.149 | 1.204 | layout | met |
| mux_core | gate_edge | at most 35 ps | 30.39 | 44.56 | 23.97 | layout | missed |

Margin of each measured row: the least distance of its figures from the nearer limit, in the row's unit, negative where a figure misses it.

| Configuration | Row | Typical | Slow | Fast |
|---|---|---|---|---|
| wimpel_dac | sfdr | 8.824 | 6.457 | 9.487 |
| wimpel_dac | inl | 0.3252 |  |  |
| wimpel_dac | dnl | 0.3351 |  |  |
| wimpel_dac | powerdown_current |  |  | 0.2564 |
| wimpel_dac | wake | 0.8216 | 0.7102 | 0.9704 |
| wimpel_dac | power | 20.85 |  |  |
| wimpel_dac | skew | 1.271 | 1.345 | 1.483 |
| wimpel_dac | function_typ | 10.67 |  |  |
| wimpel_dac | fullscale | 27.79 | 16.09 | 14.7 |
| wimpel_dac | sfdr_typ | 8.824 |  |  |
| wimpel_dac | model_sfdr_typ | 10.85 |  |  |
| wimpel_dac | sfdr_stretch | 2.824 |  |  |
| wimpel_dac | sfdr_low_stretch | 4.669 |  |  |
| wimpel_dac | crossover_margin | 0.2012 | 0.1085 | 0.3007 |
| wimpel_dac | gate_high | 0.2755 | 0.3032 | 0.2403 |
| wimpel_dac | off_switch_share | 0.09975 | 0.09974 | 0.09888 |
| wimpel_dac | detector_offset | 0.3352 | 0.2593 | 0.3093 |
| wimpel_dac | wake_pause | 0.9697 | 0.8655 | 0.9568 |
| wimpel_dac | wake_pause_gate_peak | 0.349 | 0.3793 | 0.297 |
| wimpel_dac | wake_gate_peak | 0.3043 | 0.3775 | 0.1962 |
| wimpel_dac | code_after_off | 39.76 | 76.72 | 18.85 |
| wimpel_dac | residue | -0.004504 | -0.01324 | 7.563e-05 |
| wimpel_dac | residue_diff | -0.001265 | -0.006428 | 0.0005304 |
| wimpel_dac | data_margin | 148.1 | 157.6 | 58.06 |
| wimpel_dac | gain_mismatch | 0.1007 |  |  |
| mux_core | gate_high | 0.2658 | 0.3006 | 0.2461 |
| mux_core | gate_edge | 4.608 | -9.561 | 11.03 |

<!-- end of results table -->

The image row has no figure because it is judged over the 16 mismatch samples, and a sample run of the model bench has no skew runs of its own yet, so it does not run the model. The logic rows and the flow rows have no figure because the logic bench and the flow are not built. They stand in `signoff/pending` with the rows that missed. The goal model_agreement_db, the model's sfdr at typical against the transistors', is 2.03 dB against its 3 dB bound.

The sfdr bench takes its trim code from a short detector sweep on the whole circuit, with A at 127 and B at 0 as in a calibration at power-up, and runs the tone at that code. The sweep reads the detector in its straight chop state and applies the code that dac_cal's two chopped passes would commit for that null, an odd code within one code of it. At a corner there is no mismatch, and the swapped state read the mirror of the straight one within 0.005 code at every corner (run on e5cdce8), so its deck is no longer run; the offset that chopping removes is measured in the model bench's mismatch samples. The reading is the settled output of the filter and comparator alone, fed for 90 ns with the last three periods of the drivers of a 15 ns whole-circuit deck. The drivers settle within about 9 ns and the ladder within some 80 ns, and the 30 ns whole-circuit reading used before stood up to 0.17 mV (0.35 code, at slow) off its settled value (doc/notes/detector_sweep_preset.rst). The same static runs give the output's own skew at each code from their mean differential output, so the detector offset is the distance between the two nulls times the output's skew per code. The same run gives:

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Null of the detector sweep (code) | 167.50 | 173.16 | 175.02 |
| Trim code applied | 167 | 173 | 175 |
| Output's own null, from the static runs (code) | 166.70 | 171.73 | 174.03 |
| Output skew a code (ps) | 0.208 | 0.169 | 0.193 |
| Image at the applied code (dBc) | -54.6 | -55.7 | -58.8 |
| SFDR of the tone's ideal 7-bit codes (dBc) | 50.9 | 50.9 | 50.9 |
| Supply power during the tone (mW) | 24.2 | 19.8 | 29.2 |

At every corner the largest spur is bin 43 rather than the image. Every bench that presets the multiplexer gates starts each gate from its own running state at the bench's corner and trim code, prints both gate means against vb, and fails beyond 1 mV or with more than 0.3 mV between them (doc/notes/gate_preset.rst). The worst gate means of the sfdr bench were +0.41 and +0.31 mV at typical, +0.15 and +0.09 mV at slow and +0.71 and +0.57 mV at fast. The old presets had left the gates 14.5 mV apart at slow, which was the 3.1 ps detector offset and the 0.2 dB margin of the earlier sfdr figure there. vb is preset at its running level, which at fast is 0.1 V under its power-down level (doc/notes/vb_running_level.rst).

The crossover bench prints the overlap of each crossover, from the incoming gate rising through the switch threshold to the outgoing one falling through it, in ps (CI run on 90b1475):

| Crossover, trim code | Typical | Slow | Fast |
|---|---|---|---|
| A to B, 0 / 128 / 255 | 58.6 / 118.7 / 179.4 | 74.6 / 128.9 / 182.4 | 48.7 / 102.2 / 152.7 |
| B to A, 0 / 128 / 255 | 120.6 / 118.5 / 116.3 | 128.8 / 126.3 / 124.0 | 102.7 / 101.9 / 100.4 |

The residue at switch-on came from the retimer's weak switch gate pull-up rather than from the sub-DAC node, and stronger drivers took it to the figures in the table (doc/notes/subdac_residue.rst). It still misses at typical and slow, with three recorded attempts in doc/attempts.

In the same run, the fullscale bench prints the saturation margin of the unit current sources, Vds less the PSP model's saturation voltage, worst of the 22 cells: -21.8, -12.4 and -43.8 mV at typical, slow and fast. Every unit source sits below its saturation voltage, with about a fifth of its saturated output resistance (doc/notes/source_headroom.rst). No row holds this figure, so it is listed here. The power-down bench starts from the power-down operating point with nothing preset and averages the supply current from 200 to 300 ns, 2.99 uA for the analog blocks and 1.76 uA for the synthesised logic. There the StrongARM latch has resolved (0.00 and 1.32 V) and the retimer rails sit at 0.02 V. The wake bench's deck from the power-down steady state presets nothing either.

The model bench of the same run gives the transistor figures that the real-number model takes (see Real-number model):

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Raw skew at mid code (ps) | -8.64 | -7.60 | -9.01 |
| Trim step, output skew a code (ps) | 0.206 | 0.167 | 0.192 |
| Static output null and driver-duty null (code) | 169.9, 168.6 | 173.5, 171.9 | 174.9, 175.5 |
| Trim bit weights, bits 0 to 7 (ps of delay) | 0.49, 0.92, 1.85, 3.74, 7.50, 15.1, 30.4, 60.9 | 0.43, 0.90, 1.75, 3.60, 7.25, 14.5, 29.1, 57.5 | 0.42, 0.80, 1.61, 3.24, 6.45, 13.0, 25.8, 50.8 |
| Comparator offset with no mismatch (mV) | -0.03 | 0.00 | 0.00 |
| Filter settling (ns), its single-pole time constant (ns) and ripple (mV) | 62, 12.1, 0.25 | 71, 14.1, 0.13 | 52, 10.0, 0.49 |
| Detector gain (mV/ps) | 2.48 | 2.31 | 2.67 |

Its DC levels are operating points with the clock held, and its skew runs are the static runs that set each trim code's gate preset. The bit weights come from a block bench of clock_buffer, delay_trim and mux_core, each bit set alone. A mismatch sample gives its DC levels and comparator offset only.

The full search on transistors (`make calibration`, dac_cal in Icarus through d_cosim on the whole circuit) was last run at all three corners outside CI, on commit 74a2679, whose circuit differs from this one in its cascode generators and retimer drivers, and whose gate presets were the old ones. It was not run again on this circuit. None of the three runs finished its 1.46 us transient. Each stopped at the bench's 240-minute limit after about 196 CPU minutes. For an hour of that time the runs sat at the lowest priority behind the CI run named above and got almost no CPU. No full-search codes are recorded, so the sweep codes above stand alone. The limit is now 600 minutes.

![Spectrum of the tone near fs/16 at typical](doc/spectrum_sfdr_low_typ.png)

The spectrum above is the sfdr_low run at typical of the CI run on abbb473, plotted by the plot step of `make tone` from that run's record.

## Real-number model

`model/wimpel_dac.sv` runs dac_cal itself, unmodified, against a model of the duty detector, then plays the sfdr bench's tone (128 samples, bin 57) at the code that the search committed and writes the differential output as a piecewise-linear record. `wimpel/dac_model.py` writes its parameters, runs it in Icarus and measures the record with the same spectrum code as the transistor tone, so the gain, skew and residue images add as they occur. The model bench measures every parameter on transistors at the same corner, as in the table above.

| Part | Model | Parameter |
|---|---|---|
| Sub-DAC A, B | V(c) = offset + the sum of +u_j or -u_j over the 11 cells | each sub-DAC's held levels at codes 127 and 0, shared out as 1, 2, 4, 8 and 16 units |
| Own-step residue | e (V(c_prev) - V(c)) exp(-t/tau) from switch-on | not measured by the model bench yet, so e = 0 |
| Trim | d(n) = sum of w_i n_i over the eight bits of trim code n | the eight bit weights |
| Multiplexer | A holds T/2 + s_out and B T/2 - s_out, with s_out = s_out0 + a_out d(n) | output skew of the static runs at codes 64 and 192 |
| Detector | the filter output approaches G (s_duty + ripple) with one time constant, the sign of both set by chop; cmp is high where filter plus offset is above zero at a strobe | driver-duty skew of the same runs, the filter's gain and time constant from its chop-swap step, its ripple at the peak at every strobe, the StrongARM offset |

The trim is modelled bit by bit, because a line through two codes cannot see a wrong bit weight. With bit 5 of the bank at 64 units instead of 32 (the planted fault `tests/faults/delay_trim_bit_weight.patch`) the model commits code 159 at every corner and leaves 2.32 to 3.17 ps of skew, and the skew row fails.

Model against transistors, from the CI run on 90b1475 (model bench and sfdr bench):

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| SFDR, model and transistors (dBc) | 50.85, 48.82 | 50.85, 46.46 | 50.85, 49.49 |
| Image at the committed code, model and transistors (dBc) | -54.9, -54.6 | -55.9, -55.7 | -58.3, -58.8 |
| Committed code, model and sweep | 169, 167 | 173, 173 | 175, 175 |
| Detector offset, model and sweep (ps) | 0.26, 0.16 | 0.26, 0.24 | 0.12, 0.19 |

The images agree within 0.6 dB. The model's SFDR is that of the ideal 7-bit codes at every corner (50.85 dBc), because its cells hold exact ratios and it has no residue and no edge shapes, so its largest spur is the codes' own. The transistors' largest spur is bin 43, the third harmonic of bin 57 folded, which the model does not make; at slow it sits 4.4 dB above the model's spur. At typical the model commits 169 where the sweep applies 167. The model's detector takes the null of the driver-duty line through codes 64 and 192 (168.6), while the sweep reads the filter itself, whose null is 167.5: the filter responds to the shape of the driver edges as well as to their mean (doc/notes/detector_sweep_preset.rst), which the model leaves out.

## Layout

![mux_core layout](doc/mux_core_layout.png)

mux_core is 146 um by 126 um (18430 um2, signoff's area figure in the CI run on 90b1475), drawn by `layout/mux_core.py` with gdstk and pictured by `make layout-png`. The switches of each phase are interleaved about the vertical axis, the drivers and level shifters of A and B are mirrored, and the two coupling capacitors are the same 52 um square. signoff's drc, lvs and pex run on it in `signoff/mux_core.toml`, and every whole-circuit bench reads the extracted core with its 299 fingers merged as m copies of the drawn finger into 43 devices, as many as the schematic has (doc/notes/merged_extraction.rst). The 1113 fF of wiring is from the pex of the CI run on 862b3ad. The kit's own KLayout LVS deck, run by `make klayout-lvs` on 2026-12-20 on the same layout source, ends "Comparison mode: PASS (netlists match)" on the drawn core.

## Crossed corners

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow: ss at -20 C and 1.32 V, ff at 85 C and 1.08 V, tt at -20 C and 85 C, ss with best-case passives and ff with worst-case passives (`make crossed`, table in `doc/crossed_corners.md`). No block stopped working. Two figures come close to a budget. At ss with best-case passives the smallest trim step is 0.347 ps of skew, under the trim budget's 0.35 ps floor, and the multiplexer gate edge is 44 ps, as it is at the slow corner, against 35 ps. The trim step has no row of its own, so it is listed here. After the cascode bias changed, the two benches that hold bias_gen (fullscale and linearity) were run again at every crossing on commit 862b3ad, and their figures moved by at most 0.6 mV of swing and 0.002 LSB. The other four benches hold no block that changed, and their rows are from the first run, on the circuit of efa883d. The crossed corners were not run again after the retimer's switch gate drivers and the gate presets changed on abbb473, so the fullscale figures of that table are from the earlier circuit and presets, and the gates bench (mux_core alone) is unchanged.

## Running it

| Command | What it does |
|---|---|
| `make test` | The test command: synthesis, the mux_core GDS, the Python and RTL tests, then `signoff run` on every configuration in `signoff/`, and the pending list |
| `make tone` | Runs the tone near fs/16 on the whole circuit at typical and plots its spectrum to `doc/spectrum_sfdr_low_typ.png` |
| `make calibration` | The full search, dac_cal in Icarus through d_cosim on the whole circuit, at every corner (kept out of CI) |
| `make crossed` | Each block's shortest bench at the crossed corners, and `doc/crossed_corners.md` |
| `make sfdr-midcode` | The tone near 0.445 fs at mid trim code with no calibration |
| `make klayout-lvs` | The kit's KLayout LVS on the drawn mux_core |

`.ci/run` installs what the tests use (Icarus and make where missing, and `requirements.txt` from PyPI), stops with a message where a tool that no package brings is absent, calls `make test`, and prints its CPU time, its wall time and the number of cores. The CI run on 90b1475 took 1888 s (31 minutes) of wall time on 8 cores and 175.6 CPU minutes (10476.6 s user and 58.0 s system, the time of `make test`), ended SIGNOFF OPEN for both configurations with all three planted faults caught, and ran 268 Python tests and 17342 RTL checks with no failure. The run on 0e014d8 had taken 252 CPU minutes, and the one on e5cdce8 335.

Most of that drop is the machine, not the design. Decks that did not change ran 1.4 to 1.6 times faster than in the run on 0e014d8: the wake deck from the power-down steady state at typical took 496 s against 734 s with the same 13740 time points, the tone at typical 267 s against 409 s, and the sfdr_low tone 251 s against 407 s. At that run's speed this tree would take about 260 CPU minutes, because the delay_trim fault's runs (8.1 minutes) and the model's block bench add more than the detector's shorter deck saves. So the run meets the 180 CPU minutes that a 2-core machine needs to finish inside the 120 minutes that CI allows, but only at this speed of the machine, and the aim of 150 is not met.

The later runs below left every deck as it was, so the time of the wake deck at typical shows the machine's speed. That deck held the same 13740 time points on 459c602, 021a8bf and 50eaba6 as on 90b1475. The runs on 15139a9 and 91f1711 gave the same value for every figure of both values files as the run on 90b1475, and the runs on 459c602, 021a8bf and 50eaba6 the same results table. Each ended SIGNOFF OPEN for both configurations with all three planted faults caught, and ran 269 Python tests and 17342 RTL checks with no failure. On 15139a9 the decks ran 1.3 to 1.4 times slower than on 90b1475, and on 459c602 1.3 times faster.

| Commit | Change since the run before | Wall time (s) | CPU minutes | User and system (s) | Wake deck at typical (s) |
|---|---|---:|---:|---:|---:|
| 15139a9 | comments, documents and the results table's model marker | 2472 | 232.3 | 13864.0 + 75.0 | 632 |
| 91f1711 | code that leaves every deck and figure as it was | 2394 | 240.7 | 14362.7 + 79.2 | 710 |
| 459c602 | the Interface section of this README and a row of the design review | 1373 | 130.8 | 7791.6 + 53.7 | 369 |
| 021a8bf | the Interface section's data timing and that design review row | 2687 | 241.0 | 14381.3 + 79.0 | 708 |
| 50eaba6 | this section's run records in a table, and the circuit of the first crossed-corner run named | 2221 | 210.2 | 12541.2 + 68.1 | 589 |

The minutes of each bench, from `tools/deck_times.py`: the deck minutes count each deck's last run, the folder minutes the whole bench from its first file to its last, first runs of decks that ran twice and the bench's own Python included. The planted faults' runs are on lines of their own.

| Bench | Folder minutes on 0e014d8 | Decks on 90b1475 | Deck minutes on 90b1475 | Folder minutes on 90b1475 | Folder minutes on 15139a9 |
|---|---:|---:|---:|---:|---:|
| sfdr | 60.1 | 48 | 32.2 | 36.6 | 48.2 |
| wake | 42.0 | 22 | 27.7 | 28.5 | 37.5 |
| wake_pause | 38.0 | 22 | 24.9 | 25.6 | 32.0 |
| model | 29.3 | 100 | 24.0 | 24.2 | 30.6 |
| crossover | 28.0 | 40 | 12.3 | 18.2 | 23.2 |
| fullscale | 10.3 | 19 | 5.4 | 6.2 | 8.4 |
| powerdown | 8.1 | 2 | 5.8 | 5.8 | 7.8 |
| sfdr_low | 8.2 | 6 | 5.1 | 5.2 | 7.0 |
| linearity | 2.3 | 16 | 1.9 | 2.0 | 2.2 |
| all benches | 226.4 | 275 | 139.2 | 152.4 | 196.9 |
| retimer fault (crossover again) | 25.1 | 40 | 13.1 | 18.6 | 23.5 |
| delay_trim fault (model at the corners) | | 36 | 8.1 | 8.1 | 10.7 |

The folder minutes add up to about the CPU line, so synthesis, layout, extraction and the tests take only a few minutes of it. The gap between the deck and folder minutes is mostly second runs: seven of the nine crossover decks at 1e-4 ran a second time, and seven of the retimer fault's nine, because their gate means sit up to a millivolt off presets found at 1e-3, and so did the detector deck at slow and fast.

What took time off since e5cdce8: operating points that no longer fall back to gmin stepping, because the nodeset holds the pins and the held and running states are each solved once a bench (doc/notes/operating_point_start.rst); a preset run's last move left to the deck's own gate check (doc/notes/gate_preset.rst); one chop state of the detector at a corner; and the detector reading from a replay of the filter fed the whole circuit's own drivers, which halved the whole-circuit deck (doc/notes/detector_sweep_preset.rst). Tried and not kept: the wake decks at reltol 3e-3 (the reference deck's gate means missed by millivolts, doc/notes/wake_tolerance.rst), the detector deck continued from a preset run at its own reltol (it still ran twice at fast, doc/notes/gate_preset.rst), the crossover decks started from a static run at 1e-4 (it moved the fast residue across its limit, doc/notes/subdac_residue.rst), and ngspice's KLU solver. KLU took 7 to 15 % off the decks it was tried on with the same time points and figures, but it reports a singular matrix in operating points where a latch node floats (held_op at slow, the logic's power-down deck at fast), which the benches stop on, and it moved the trapezoid filter replay at fast past its drift check.

What is left is mostly simulated time at the circuit's own rate. The whole circuit has 730 PSP devices, and ngspice spends most of a deck in the PSP model's evaluation (55 % of a crossover deck in the model itself and 15 % more in its pow, log and exp calls, by `perf`). The six wake decks of 200 ns after release each, the three 72 ns tones and the power-down decks cannot be shortened by presets, and the crossover and detector decks at 1e-4 run twice wherever their gate means miss.

The project needs these tools on the machine: `signoff`, ngspice 45 with the OSDI models of the kit, Icarus Verilog, Yosys with read_slang, KLayout's Python module for `make klayout-lvs`, and the IHP SG13G2 kit under `$PDK_ROOT`. The Python packages are listed in `requirements.txt`, which `make tone`, `make test` and `.ci/run` install where missing.

## Sign-off

`signoff` is the project's sign-off tool. `signoff run signoff/wimpel_dac.toml` runs every bench at its corners and mismatch samples and holds each figure to the specification's limits, copied unchanged in `signoff/wimpel_dac.limits.toml`, and `signoff run signoff/mux_core.toml` signs off the drawn core. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on items that stand in `signoff/pending`, where each unmet row gives its best figure and its reason.
