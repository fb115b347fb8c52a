"""Multiplexer gate means against vb, and the preset that puts them there."""

import math

from .waveform import mean_over_periods

# a millivolt between the gates is about 0.17 ps of output skew at slow
LIMIT = 1e-3
SPREAD = 0.3e-3


class GateError(ValueError):
    pass


def gate_offsets(time, gate_a, gate_b, vb, start, period, count):
    """Mean of each gate minus the mean of vb, over count whole periods from start."""
    means = [mean_over_periods(time, value, start, period, count) for value in (gate_a, gate_b, vb)]
    return means[0] - means[2], means[1] - means[2]


def check_offsets(offset_a, offset_b, limit=LIMIT, spread=SPREAD):
    """Stop where either gate mean misses vb by more than limit, or the two differ by more than spread."""
    for value in (offset_a, offset_b):
        if not math.isfinite(value):
            raise GateError(f"a gate offset is not finite ({value})")
    if max(abs(offset_a), abs(offset_b)) > limit:
        raise GateError(f"gate means {offset_a * 1e3:.3f} and {offset_b * 1e3:.3f} mV off vb, "
                        f"more than {limit * 1e3:g} mV")
    if abs(offset_a - offset_b) > spread:
        raise GateError(f"gate means {offset_a * 1e3:.3f} and {offset_b * 1e3:.3f} mV off vb differ by more than "
                        f"{spread * 1e3:g} mV")


def worst(values):
    """The value farthest from zero, with its sign."""
    values = list(values)
    if not values:
        raise GateError("no gate offsets to choose from")
    return max(values, key=abs)


def next_preset(history, follows):
    """Preset of a gate's next run from its earlier (preset, offset) pairs.

    A gate's mean moves by about `follows` times a change of its preset. After
    two runs the slope of the last two is taken instead, where they differ.
    """
    preset, offset = history[-1]
    slope = follows
    if len(history) > 1:
        before, earlier = history[-2]
        if preset != before and offset != earlier:
            measured = (offset - earlier) / (preset - before)
            # a slope far from the expected one comes from noise in two close runs
            if 0.5 * follows < measured < 2 * follows:
                slope = measured
    return preset - offset / slope
