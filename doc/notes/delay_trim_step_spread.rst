Trim step spread over corners
=============================

A plain inverter charging the bank gave a delay per femtofarad three times larger at slow than at fast, far outside the 0.7 to 1.2 ps window for a full step. The ramp is now pulled up through rppd (about 860 ohm) by a 32u PMOS, so the resistor sets most of the slope, and the bank uses minimum NMOS switches whose drive falls at slow as the ramp rises. The full step is 0.87 to 0.99 ps over the three corners (clock_delay bench, step_full at typ, slow and fast).
