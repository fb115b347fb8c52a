"""Multiplexer skew from two static opposite-code runs with the clock running."""

import math

PERIOD_PS = 1000.0


def hold_fractions(mean_a_high, mean_b_high, swing_a, swing_b):
    """Fractions fa, fb of a clock period in which A and B hold the output."""
    if not swing_a > 0 or not swing_b > 0:
        raise ValueError(f"swings must be positive (A {swing_a}, B {swing_b})")
    for value in (mean_a_high, mean_b_high):
        if not math.isfinite(value):
            raise ValueError("mean output is not finite")

    # fa + fb = 1 also holds through the make-before-break overlap, as long as
    # the output takes the same share of A's current as the dummy takes of B's.

    # run equations, ah/al/bh/bl the DC levels of each sub-DAC
    #   mean_a_high = fa*ah + fb*bl
    #   mean_b_high = fa*al + fb*bh
    #   fa + fb = 1
    # difference, so that offsets common to both runs drop out
    #   mean_a_high - mean_b_high = fa*swing_a - fb*swing_b
    #   fa = (mean_a_high - mean_b_high + swing_b) / (swing_a + swing_b)
    fa = (mean_a_high - mean_b_high + swing_b) / (swing_a + swing_b)
    return fa, 1.0 - fa


def skew_ps(mean_a_high, mean_b_high, swing_a, swing_b, period_ps=PERIOD_PS):
    """Skew in ps, positive when A holds the output longer than B.

    mean_a_high is the mean differential output over whole clock periods with
    A at full scale + and B at full scale -, and mean_b_high the same with the
    codes swapped. swing_a is the DC output of A at full scale + minus the one
    at full scale -, with the clock stopped and A on the output, and swing_b
    the same for B.
    """
    fa, fb = hold_fractions(mean_a_high, mean_b_high, swing_a, swing_b)

    # skew
    #   skew = (fa - fb) * period / 2
    return (fa - fb) * period_ps / 2


def gain_mismatch(swing_a, swing_b):
    """Relative gain error of A against B, about their mean."""
    # gain mismatch
    #   g = (swing_a - swing_b) / ((swing_a + swing_b) / 2)
    return (swing_a - swing_b) / ((swing_a + swing_b) / 2)
