Full-scale spread from the NMOS mirror
=====================================

With 1 um NMOS mirrors in bias_gen the 200 uA leg that sets vbp ran at a drain voltage 0.2 to 0.3 V above the reference diode's gate, and its output conductance moved full scale from 5.78 mA at slow to 6.75 mA at fast, over the 330 mV limit. The mirrors are now 2 um long, which gives 5.77, 6.12 and 6.41 mA at slow, typical and fast in the DC run of bias_gen and one sub-DAC.
