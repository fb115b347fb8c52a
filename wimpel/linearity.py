"""INL and DNL of a sub-DAC from its measured static levels."""

from dataclasses import dataclass

import numpy as np

from .spectrum import BITS


@dataclass
class Linearity:
    levels: np.ndarray
    lsb: float
    inl: np.ndarray
    dnl: np.ndarray

    @property
    def inl_lsb(self):
        return float(np.max(np.abs(self.inl)))

    @property
    def dnl_lsb(self):
        return float(np.max(np.abs(self.dnl)))


def endpoint_linearity(levels, bits=BITS):
    """INL and DNL in LSB against the line through the first and last code.

    levels[c] is the output for code c. A falling transfer (negative LSB)
    gives the same errors as the mirrored rising one.
    """
    levels = np.asarray(levels, dtype=float)
    codes = 2**bits
    if levels.shape != (codes,):
        raise ValueError(f"expected {codes} levels, got shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels contain a non-finite value")

    lsb = (levels[-1] - levels[0]) / (codes - 1)
    if lsb == 0:
        raise ValueError("first and last level are equal, no LSB")

    # endpoint fit
    line = levels[0] + lsb * np.arange(codes)
    inl = (levels - line) / lsb
    dnl = np.diff(levels) / lsb - 1
    return Linearity(levels=levels, lsb=lsb, inl=inl, dnl=dnl)


@dataclass
class WorstLinearity:
    inl_lsb: float
    dnl_lsb: float
    inl_from: str
    dnl_from: str


def worst_of(levels_a, levels_b, bits=BITS):
    """Worst INL and worst DNL over sub-DACs A and B, each taken on its own."""
    a = endpoint_linearity(levels_a, bits)
    b = endpoint_linearity(levels_b, bits)
    inl_from = "A" if a.inl_lsb >= b.inl_lsb else "B"
    dnl_from = "A" if a.dnl_lsb >= b.dnl_lsb else "B"
    return WorstLinearity(
        inl_lsb=max(a.inl_lsb, b.inl_lsb),
        dnl_lsb=max(a.dnl_lsb, b.dnl_lsb),
        inl_from=inl_from,
        dnl_from=dnl_from,
    )
