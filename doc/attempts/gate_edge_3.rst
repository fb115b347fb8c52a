gate_edge, attempt 3: 160u/72u final stage (the drawn design)
=============================================================

Change
  Final stage 160u PMOS and 72u NMOS, wider NAND and NOR in front of it, every stage before it near fanout 4 (cells/mux_core.spice).

Figure
  44.6 ps at slow on the extracted netlist (30.4 at typical, 24.0 at fast), against 35 ps, for 0.3 uA more power-down current at fast. Each 20 um more of final PMOS takes about 1.5 ps off at slow and adds about 0.06 uA, so the last 10 ps would cost more leakage than the power-down limit leaves.

Run
  `.ci/run` on commit 862b3ad, signoff/mux_core.toml, gates bench at every corner (the run named in the README of that commit).
