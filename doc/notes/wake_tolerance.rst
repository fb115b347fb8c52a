Wake decks at a looser tolerance
================================

The six wake decks (200 ns after release, at every corner, from the power-down steady state and after a short pause) took 72 of the 310 ngspice minutes of the CI run on e5cdce8, at reltol 1e-3, trtol 20 and steps of at most 20 ps. The step limit alone sets about 10 400 of a steady deck's 13 700 points, so a looser reltol gains nothing without a longer step.

Run both ways at typical on scratch copies of that run's decks, reltol 3e-3 with steps of at most 35 ps took about 40 % off each deck. Each deck against its own reference at the same tolerance, the steady deck's error moved from 0.178 to 0.174 LSB and the pause deck's from 0.030 to 0.020 LSB, but both output levels moved by up to 0.4 mV, in the running reference and the woken deck alike. Against the reference at 1e-3 the same woken deck read 0.288 LSB. The gate means were worse: the 6 ns reference deck read -4.97 and +1.12 mV against -0.21 and -0.42 mV at 1e-3, and in the CI run on 28c456f, which carried the change, the reference deck missed its gate check twice at typical (-6.73 and -0.08 mV, then -1.78 and -1.69 mV) and at slow (0.31 mV between the gates after its second run), and the wake bench failed there. At 3e-3 the coupled gate charge is integrated too loosely for a gate mean to a tenth of a millivolt, and the change was taken back: the wake decks run at reltol 1e-3, trtol 20 and 20 ps as before.

Steps of at most 50 ps at reltol 1e-3 moved the steady deck's error by 0.009 LSB and took 12 % off it; that was not taken, because the reference and the pause deck check gate means at the same settings and were not run both ways.
