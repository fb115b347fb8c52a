"""Measurements for the wimpel-dac benches."""

import math
import sys

from .waveform import Record, WaveformError, read_wrdata


def print_figures(figures, file=None):
    """Print each figure as `name = number`, the form the sign-off reads."""
    out = file or sys.stdout
    for name, value in figures.items():
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"figure {name} is not finite ({value})")
        print(f"{name} = {value:.6g}", file=out)
