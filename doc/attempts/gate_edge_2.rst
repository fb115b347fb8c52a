gate_edge, attempt 2: 280u/120u final stage
===========================================

Change
  Final stage 280u PMOS and 120u NMOS, with the power-down series devices of the NAND and NOR doubled to keep the pre-driver edges.

Figure
  34.2 ps at slow on the extracted netlist, which meets 35 ps. The wider final stage and series devices leak 1.27 uA more at fast and 85 C in power-down, which takes the whole IP over the 5 uA power-down limit of the specification, so it was not kept.

Run
  The gates bench of signoff/mux_core.toml at slow and the powerdown bench of signoff/wimpel_dac.toml at fast, on the work tree that became commit e0be09c.
