"""Runs the real-number model in Icarus and measures its tone."""

import math
import re
import subprocess
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import model_inputs
from .spectrum import RATE, SAMPLES, Spectrum, measure_tone
from .waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "wimpel_dac.sv", ROOT / "rtl" / "dac_cal.sv")
TONE_BIN = 57
CELLS = 11
TRIM_BITS = 8
PRINTED = ("trim_code", "clipped", "skew_ps", "detector_offset_ps")
# the model writes a lead-in repetition of the tone before the measured one
WINDOW_START = SAMPLES / RATE
RUN_SECONDS = 120


class ModelError(RuntimeError):
    pass


def binary_cells(unit):
    """Cell amplitudes of an exact sub-DAC: binary cells of 1, 2, 4 and 8 units, then seven unary cells of 16."""
    return [unit * weight for weight in (1, 2, 4, 8)] + [16 * unit] * 7


def nominal_weights(step_ps=0.45):
    return [step_ps * 2**bit for bit in range(TRIM_BITS)]


def trim_delay(weights, code):
    """Delay of phase A's falling edge at a trim code (ps), the model's d(n)."""
    return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)


@dataclass
class Parameters:
    """Model parameters, named as in the model's equations.

    Units: cell amplitudes u_a and u_b and the offsets in V, residue time
    constants and tau_f in s, bit weights w and the skews in ps, g in mV/ps,
    ripple_phase in rad.
    """

    u_a: list
    u_b: list
    w: list
    s_out0: float
    a_out: float
    s_duty0: float
    a_duty: float
    g: float
    tau_f: float
    offset_a: float = 0.0
    offset_b: float = 0.0
    e_a: float = 0.0
    e_b: float = 0.0
    tau_a: float = 30e-12
    tau_b: float = 30e-12
    ripple_mv: float = 0.0
    ripple_phase: float = 0.0
    cmp_offset_mv: float = 0.0
    tone_bin: int = TONE_BIN

    def lines(self):
        """The parameter file's `name value` lines, every value checked."""
        values = asdict(self)
        if len(values["u_a"]) != CELLS or len(values["u_b"]) != CELLS:
            raise ValueError(f"each sub-DAC needs {CELLS} cell amplitudes")
        if len(values["w"]) != TRIM_BITS:
            raise ValueError(f"the trim needs {TRIM_BITS} bit weights")
        if not 0 < self.tone_bin < SAMPLES // 2 or int(self.tone_bin) != self.tone_bin:
            raise ValueError(f"tone bin {self.tone_bin} is not a whole bin inside (0, {SAMPLES // 2})")

        flat = {}
        for name, value in values.items():
            if isinstance(value, (list, tuple, np.ndarray)):
                flat.update({f"{name}{index}": item for index, item in enumerate(value)})
            else:
                flat[name] = value
        for name, value in flat.items():
            if not math.isfinite(float(value)):
                raise ValueError(f"parameter {name} is not finite ({value})")
        return [f"{name} {float(value)!r}" for name, value in flat.items()]


def from_transistors(levels, output, duty, weights, detector, cmp_offset_mv):
    """Model parameters from the model bench's transistor figures at one corner or sample.

    levels holds the held DC levels a_high, a_low, b_high and b_low (V);
    output and duty the output and driver-duty skews (ps) at two trim codes;
    weights the eight trim bit weights (ps); detector the filter's gain
    (detector_gain_mv_per_ps), single-pole time constant (filter_tau_ns) and
    peak-to-peak ripple (filter_ripple_mv). Each sub-DAC's cells take their
    binary and unary shares of its own swing, and each skew is the line in the
    trim delay through its two codes. The residue is left at zero, and the
    ripple sits at its peak at every strobe.
    """
    if sorted(output) != sorted(duty) or len(output) != 2:
        raise ValueError("the output and duty skews need the same two trim codes")
    low, high = sorted(output)
    delay = {code: trim_delay(weights, code) for code in (low, high)}
    if delay[high] == delay[low]:
        raise ValueError(f"codes {low} and {high} have the same trim delay")

    a_out, s_out0 = model_inputs.line(delay[low], output[low], delay[high], output[high])
    a_duty, s_duty0 = model_inputs.line(delay[low], duty[low], delay[high], duty[high])
    cells, offsets = {}, {}
    for side in ("a", "b"):
        high_level, low_level = levels[f"{side}_high"], levels[f"{side}_low"]
        if not high_level > low_level:
            raise ValueError(f"sub-DAC {side.upper()} does not swing ({low_level} to {high_level})")
        cells[side] = binary_cells((high_level - low_level) / 2 / (2 ** 7 - 1))
        offsets[side] = (high_level + low_level) / 2
    return Parameters(u_a=cells["a"], u_b=cells["b"], w=list(weights), s_out0=s_out0, a_out=a_out,
                      s_duty0=s_duty0, a_duty=a_duty, g=detector["detector_gain_mv_per_ps"],
                      tau_f=detector["filter_tau_ns"] * 1e-9, offset_a=offsets["a"], offset_b=offsets["b"],
                      ripple_mv=detector["filter_ripple_mv"] / 2, ripple_phase=0.0, cmp_offset_mv=cmp_offset_mv)


def write_parameters(path, parameters):
    Path(path).write_text("\n".join(parameters.lines()) + "\n")


def compile_model(build):
    """Compile the model and dac_cal into build/wimpel_dac.vvp, unless it is newer than both sources."""
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    binary = build / "wimpel_dac.vvp"
    if binary.is_file() and all(binary.stat().st_mtime > source.stat().st_mtime for source in SOURCES):
        return binary
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        binary.unlink(missing_ok=True)
        raise ModelError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return binary


def parse_figures(text, names=PRINTED):
    """The model's printed `name = number` figures; any other line, a repeat or a missing name fails."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match:
            raise ModelError(f"unexpected model output: {line!r}")
        name, value = match.groups()
        if name not in names:
            raise ModelError(f"unexpected figure {name}")
        if name in found:
            raise ModelError(f"figure {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ModelError(f"figure {name} is not a number ({value!r})") from None
        if not math.isfinite(found[name]):
            raise ModelError(f"figure {name} is not finite ({value})")
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"the model printed no {', '.join(missing)}")
    return found


def read_record(path):
    """Time and value of a piecewise-linear record of `time value` lines, strictly increasing in time."""
    record = read_wrdata(path, vectors=1, singlescale=True)
    if record.names != ["v0"]:
        raise WaveformError(f"{path}: a header line, where the record has none")
    time, value = record.time, record.values[0]
    # The spectrum would drop a repeated time point and lose its step.
    if np.any(np.diff(time) <= 0):
        where = int(np.argmax(np.diff(time) <= 0)) + 2
        raise WaveformError(f"{path}:{where}: time does not increase")
    return time, value

@dataclass
class ModelRun:
    figures: dict
    spectrum: Spectrum = field(repr=False)


def run(parameters, build, name="wimpel_dac"):
    """One calibration and tone on the model: its printed figures plus sfdr_dbc and image_dbc of the record."""
    build = Path(build)
    binary = compile_model(build)
    parameter_file = build / f"{name}.params"
    record = build / f"{name}.record"
    write_parameters(parameter_file, parameters)
    record.unlink(missing_ok=True)

    done = subprocess.run(["vvp", "-n", str(binary), f"+params={parameter_file}", f"+record={record}"],
                          capture_output=True, text=True, timeout=RUN_SECONDS)
    if done.returncode != 0:
        raise ModelError(f"the model stopped with code {done.returncode}:\n{done.stdout}{done.stderr}")
    figures = parse_figures(done.stdout)
    for name in ("trim_code", "clipped"):
        if figures[name] != int(figures[name]):
            raise ModelError(f"{name} is not a whole number ({figures[name]})")
        figures[name] = int(figures[name])

    time, value = read_record(record)
    spectrum = measure_tone(time, value, WINDOW_START, parameters.tone_bin)
    figures["sfdr_dbc"] = spectrum.sfdr_dbc
    figures["image_dbc"] = spectrum.image_dbc
    return ModelRun(figures=figures, spectrum=spectrum)
