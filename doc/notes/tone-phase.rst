Tone codes need a phase away from rounding ties
===============================================

With zero phase, samples 0 and 64 of a tone in an odd bin land exactly on 63.5, and whether sin(57*pi) comes out as a tiny positive or negative number decides the code, so the bench and the model could disagree by one LSB. The code formula uses a phase of 0.25 rad, which keeps every sample of any bin at least 0.03 LSB from a tie.
