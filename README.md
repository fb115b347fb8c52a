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

One block is one hand-written SPICE subcircuit in `cells/`, and `cells/wimpel_dac.spice` only connects them. The calibration logic is `rtl/dac_cal.sv`. The plan, with the budgets behind every size, is described in the architecture; the design review is kept in `doc/design_review.rst`, and the device tables that the sizes come from are in `doc/sizing.md`.

## Results

RESULTS_TABLE

## Running it

Two commands do everything:

| Command | What it does |
|---|---|
| `make tone` | Synthesises the logic, runs the tone near fs/16 on the whole circuit at the typical corner, and plots its spectrum to `doc/spectrum_sfdr_low_typ.png` |
| `make test` | The test command: synthesis, the Python and RTL tests, then `signoff run` on every configuration in `signoff/`, and the pending list |

`make sfdr-midcode` runs the tone near 0.445 fs at mid trim code with no calibration, to compare with the calibrated figure. `.ci/run` installs what the tests need and calls `make test`.

The project needs these tools on the machine: `signoff`, ngspice 45 with the OSDI models of the kit, Icarus Verilog, Yosys with read_slang, and the IHP SG13G2 kit under `$PDK_ROOT`. Python needs numpy, pytest and matplotlib.

## Sign-off

`signoff` is the project's sign-off tool. `signoff run signoff/wimpel_dac.toml` runs every bench at its corners and mismatch samples and holds each figure to the specification's limits, copied unchanged in `signoff/wimpel_dac.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on items that stand in `signoff/pending`, where each unmet row gives its best figure and its reason.
