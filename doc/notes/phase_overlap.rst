Phase overlap from the trim's ramp path
=======================================

In the first delay_trim the ramp driver hung off a second inverter behind the input inverter, and the slow ramp met a 4 um NAND input that tripped near mid-rail. At mid code the falling edge of each phase came 190 ps after its rising edge at typical (245 ps at slow) instead of the 64 ps that the bank itself adds. Both multiplexer gates were then high for about a fifth of each period, and at slow the sub-DAC that had just left the output had only about 265 ps of dummy time left for its new code.

The ramp driver now takes its gate from the input directly, and the ramp's NAND transistor is 12 um, so it trips near threshold. The falling edge now leads the rising edge by 20 ps at code 0 and by 79 ps at mid code at typical (84 at slow, 59 at fast), and the full step is 0.92, 0.86 and 0.72 ps at typical, slow and fast. The rising edge moves by at most 0.9 ps over all codes (fast), in the same direction as the trim.
