# wimpel-dac

wimpel-dac is a 7-bit, 2 GS/s transmit DAC for the IHP SG13G2 process, built on sg13_lv devices and one supply of 1.08 to 1.32 V (-20 to 85 C). Two PMOS current-steering sub-DACs run at 1 GS/s each on opposite phases of a 1 GHz bench clock. A triode NMOS multiplexer puts the sub-DAC that has settled on the output for 500 ps while the other one takes its new code and dumps its switching transient into a matched rppd dummy load. The multiplexer gates are driven through capacitive level shifters, and a chopped duty detector with a successive-approximation search trims the falling edge of phase A so that both sub-DACs hold the output for the same time.

```
  iref  pd                                        trim[7:0]   chop  cmp_clk    cmp
    |    |                                            |         |      |        ^
 +--v----v--+  vbp, vcas_a/b               +----------v-+       |  +---v--------+--+
 | bias_gen |-------+----------+           | delay_trim |       |  |  strongarm    |
 +----------+       |          |           +------^-----+       |  +---^-------^---+
 a_p/a_n --> +------v----+ +---v-------+   ph_a   |         +---v----+-------+---+
             | subdac  A | | subdac  B |<-- b_p/b_n         |  duty_filter      |
             +--+-----+--+ +--+-----+--+      |             +---^-----------^---+
                |     |       |     |    clock_buffer <-- clk_p/clk_n    |
             +--v-----v-------v-----v--+      |  ph_b           drv_a   drv_b
             | mux_core: drivers, level|<-----+-----+              |       |
             | shifters, 8 switches    |-----------------------------+-------+
             +--+------+------+------+-+
             out_p  out_n  dump_p dump_n --> dummy_load
```

One block is one hand-written SPICE subcircuit in `cells/`, and `cells/wimpel_dac.spice` only connects them. The calibration logic is `rtl/dac_cal.sv`, synthesised to the kit's cells by `synth/synth.py`. The design review is kept in `doc/design_review.rst`, the device tables that the sizes come from are in `doc/sizing.md` (made by `make tables`), and each design failure met so far has a short note in `doc/notes/`.

| Block | Job |
|---|---|
| bias_gen | Mirrors the 50 uA bench reference into vbp (a 200 uA replica leg) and two cascode lines. In power-down the reference is dumped and every bias line goes to vdd. |
| subdac | 11 PMOS cells (four binary, seven unary of 16 units), 47.2 uA a unit, each cell its own instance. |
| clock_buffer | Gates the differential clock with pd at the first gate and makes both phases in matched chains. Phase B passes a copy of delay_trim fixed at mid code. |
| delay_trim | Delays only the falling edge of phase A by a bank of 255 half-step MOS capacitor units (0.36 to 0.46 ps of skew a full step over corners, from the clock_delay block bench). |
| mux_core | Tri-state drivers, 4 pF coupling capacitors, an rhigh divider on a switch replica for vb, and eight 100u/0.13u triode switches. |
| dummy_load | Two 25 ohm rppd resistors. |
| duty_filter | Transmission-gate chopper at the drivers and a three-section rppd/cap_cmim ladder on each side. |
| strongarm | StrongARM comparator with a NOR set-reset latch, 2 mV of offset sigma. |
| dac_cal (RTL) | Two chopped 7-bit SAR passes on trim[7:1], c1 + c2 + 1 on trim[7:0], a result register, abort on pd or start, a clipped flag and a gated clock. |

## Results

Every figure below comes from one `signoff run signoff/wimpel_dac.toml`, made by `.ci/run` in a fresh clone, on the schematic netlists, with estimated wire loads. No layout is drawn yet, so nothing is extracted, and the real-number model is not built, so no figure is from the model. Typical is tt, 1.20 V, 27 C; slow is ss, 1.08 V, -20 C with worst-case passives; fast is ff, 1.32 V, 85 C with best-case passives.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| Tone near fs/16, SFDR, trim at mid code (function_typ) | at least 40 dBc | 47.2 | | | met |
| Tone near 0.445 fs, SFDR after calibration (sfdr) | at least 40 dBc | 40.2 | 36.8 | 49.5 | open at slow |
| Trim code found by the calibration | | 166 | 165 | 187 | |
| Same tone at mid code, no calibration (`make sfdr-midcode`) | | 28.4 | | | image at -28.4 dBc |
| Supply power with the tone (power) | at most 45 mW | 19.9 | | | met |
| Differential full scale (fullscale) | 270 to 330 mV | 301.8 | 286.0 | 314.8 | met |
| INL before trim, worst of A and B over 16 samples (inl) | at most 0.5 LSB | 0.25 | | | met |
| DNL before trim, same runs (dnl) | at most 0.5 LSB | 0.19 | | | met |
| Power-down supply current, logic included (powerdown_current) | at most 5 uA | | | 4.24 | met |
| Output error 200 ns after power-down release (wake) | at most 1 LSB | 0.034 | 0.073 | 0.023 | met |
| Gate peak in the first 200 ns after release | at most 1.45 V | 1.16 | 1.13 | 1.18 | met |
| Gate crossing above threshold plus source, trim 0, 128, 255 | at least 0.15 V | 0.51 | 0.44 | 0.57 | met |
| Highest multiplexer gate voltage | at most 1.45 V | 1.21 | 1.18 | 1.25 | met |
| Off-switch share of the sub-DAC current | at most 0.1 % | below 0.01 | below 0.01 | 0.010 | met |
| Gate off to code launch (launch_early) | at least 30 ps | 44 | -144 | 170 | open |
| Code launch to gate on (launch_late) | at least 250 ps | 238 | 403 | 157 | open |
| Image after calibration, on the model (image) | at most -42 dBc | | | | model not built |
| Residual skew after calibration, on the model (skew) | at most 1.5 ps | | | | model not built |

The off-switch share reads slightly negative at typical and slow (-0.008 % and -0.030 %), which is the noise of the measurement, so it is given as below 0.01 %. The power-down current splits into 2.47 uA for the analog blocks and 1.77 uA for the synthesised logic. The mid-code row comes from `make sfdr-midcode` on the same commit, a `signoff sim` run of the sfdr_mid bench at typical. Calibration moves the image from -28.4 dBc at mid code to -40.2 dBc. It does not reach the output's own image null, which a `signoff sim` tone run at a fixed code puts near code 180 (SFDR 50.3 dBc there), about 3 ps of skew from the code that the detector finds. That open item is described in `doc/notes/detector_offset.rst`.

![Spectrum of the tone near fs/16 at typical](doc/spectrum_sfdr_low_typ.png)

The spectrum above is the sfdr_low run of the same signoff run, plotted by `make tone`.

## Running it

Two commands do everything:

| Command | What it does |
|---|---|
| `make tone` | Synthesises the logic, runs the tone near fs/16 on the whole circuit at the typical corner, and plots its spectrum to `doc/spectrum_sfdr_low_typ.png` |
| `make test` | The test command: synthesis, the Python and RTL tests, then `signoff run` on every configuration in `signoff/`, and the pending list |

`make sfdr-midcode` runs the tone near 0.445 fs at mid trim code with no calibration, to compare with the calibrated figure. `.ci/run` installs what the tests need and calls `make test`. The calibration transient of the sfdr bench (1.46 us of the clock path, multiplexer and detector with dac_cal in Icarus) takes about 30 CPU minutes a corner, so the whole signoff run takes about 40 minutes on 8 cores.

The project needs these tools on the machine: `signoff`, ngspice 45 with the OSDI models of the kit, Icarus Verilog, Yosys with read_slang, and the IHP SG13G2 kit under `$PDK_ROOT`. Python needs numpy, pytest and matplotlib.

## Sign-off

`signoff` is the project's sign-off tool. `signoff run signoff/wimpel_dac.toml` runs every bench at its corners and mismatch samples and holds each figure to the specification's limits, copied unchanged in `signoff/wimpel_dac.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on items that stand in `signoff/pending`, where each unmet row gives its best figure and its reason.
