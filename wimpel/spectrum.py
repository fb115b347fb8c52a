"""Coherent tone codes and the spectrum of a zero-order-hold DAC output."""

from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError, resample

SAMPLES = 128
RATE = 2e9
OVERSAMPLE = 16
BITS = 7
PHASE = 0.25


def tone_codes(tone_bin, samples=SAMPLES, phase=PHASE, bits=BITS):
    """Full-scale coherent tone, one code a sample.

    code[n] = floor(63.5 + 63.5*sin(2*pi*tone_bin*n/samples + phase) + 0.5)
    for 7 bits, with phase in radians. The default phase of 0.25 rad keeps
    every sample at least 0.03 LSB away from a rounding tie, so any language
    that evaluates the formula in double precision gets the same codes.
    """
    if not 0 < tone_bin < samples // 2:
        raise ValueError(f"tone bin {tone_bin} is not inside (0, {samples // 2})")
    middle = (2**bits - 1) / 2
    n = np.arange(samples)
    level = middle + middle * np.sin(2 * np.pi * tone_bin * n / samples + phase)
    return np.floor(level + 0.5).astype(int)


def split_codes(codes):
    """Codes of sub-DAC A (even samples) and sub-DAC B (odd samples)."""
    codes = np.asarray(codes)
    if len(codes) % 2:
        raise ValueError("an interleaved record needs an even number of samples")
    return codes[0::2], codes[1::2]


def cell_states(code, bits=BITS):
    """Switch state of the 11 cells for one code, 1 where the cell goes to out_p.

    Cells 0 to 3 are the binary cells (weights 1, 2, 4, 8), cells 4 to 10 the
    unary cells of 16, filled from cell 4 upwards.
    """
    if not 0 <= code < 2**bits:
        raise ValueError(f"code {code} out of range")
    binary = [(code >> bit) & 1 for bit in range(4)]
    unary = code >> 4
    return binary + [1 if cell < unary else 0 for cell in range(7)]


@dataclass
class Spectrum:
    tone_bin: int
    samples: int
    rate: float
    magnitude: np.ndarray

    @property
    def frequency(self):
        return np.arange(len(self.magnitude)) * self.rate / self.samples

    @property
    def dbc(self):
        with np.errstate(divide="ignore"):
            return 20 * np.log10(self.magnitude / self.magnitude[self.tone_bin])

    @property
    def spur_bin(self):
        others = self.magnitude.copy()
        others[0] = 0.0
        others[self.tone_bin] = 0.0
        return int(np.argmax(others))

    @property
    def sfdr_dbc(self):
        return float(20 * np.log10(self.magnitude[self.tone_bin] / self.magnitude[self.spur_bin]))

    @property
    def image_bin(self):
        return self.samples // 2 - self.tone_bin

    @property
    def image_dbc(self):
        return float(self.dbc[self.image_bin])


def spectrum_of_points(points, tone_bin, samples=SAMPLES, rate=RATE):
    """Spectrum of a record already resampled at OVERSAMPLE points a sample.

    No window: the tone is coherent, so it sits in one bin. Only bins 0 to
    samples/2 are kept, because the oversampled record extends past fs/2
    where the zero-order-hold copies of the spectrum live.
    """
    points = np.asarray(points, dtype=float)
    if len(points) != samples * OVERSAMPLE:
        raise ValueError(f"{len(points)} points, expected {samples * OVERSAMPLE}")
    if not 0 < tone_bin < samples // 2:
        raise ValueError(f"tone bin {tone_bin} is not inside (0, {samples // 2})")
    magnitude = np.abs(np.fft.rfft(points))[: samples // 2 + 1] / len(points)
    if magnitude[tone_bin] <= 0:
        raise WaveformError("no energy in the tone bin")
    return Spectrum(tone_bin=tone_bin, samples=samples, rate=rate, magnitude=magnitude)


def sample_times(t0, samples=SAMPLES, rate=RATE):
    return t0 + np.arange(samples * OVERSAMPLE) / (rate * OVERSAMPLE)


def measure_tone(time, value, t0, tone_bin, samples=SAMPLES, rate=RATE):
    """Spectrum of exactly `samples` sample periods of a record from t0.

    The tone must go on playing past both ends of the window, as a repeating
    code sequence does. A record that stops or starts inside the window is
    not periodic in it and shows spurs that the circuit does not make.
    """
    points = resample(time, value, sample_times(t0, samples, rate))
    return spectrum_of_points(points, tone_bin, samples, rate)


def ideal_tone(tone_bin, samples=SAMPLES, phase=PHASE, bits=BITS, rate=RATE):
    """The exact codes of tone_codes played as an ideal zero-order hold."""
    codes = tone_codes(tone_bin, samples, phase, bits)
    return spectrum_of_points(np.repeat(codes.astype(float), OVERSAMPLE), tone_bin, samples, rate)
