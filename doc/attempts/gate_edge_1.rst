gate_edge, attempt 1: pre-drivers at fanout 4
=============================================

Change
  The pre-driver stages of each mux_core driver were resized to run near fanout 4, with the final stage left at 120u PMOS and 60u NMOS.

Figure
  54.7 to 56.8 ps at slow on the extracted netlist, against 35 ps. With ideal 28 ps edges on the final stage's gates (pg and ng) the edge was still 48 ps, so the final stage itself was too small for the roughly 1 pF of switch gate.

Run
  The gates bench of signoff/mux_core.toml at slow, on the work tree that became commit e0be09c, before the final stage was widened.
