Multiplexer gates settle for microseconds from an operating point
=================================================================

The gate bias resistors and coupling capacitors of mux_core have a time constant of about 1 us. A transient that starts from the DC operating point has both gates at vb, and once the drivers run the gate averages rise by about 0.4 V and decay back over microseconds. In a 40 ns bench the gate high reached 1.77 V. Every whole-circuit bench now presets the gates with .ic: a power-down operating point gives vb, and each gate starts at vb plus or minus the coupled swing times the time its phase spends in the other state (dacbench.gate_preset).
