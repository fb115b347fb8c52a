"""ngspice wrdata records and a few operations on them."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


@dataclass
class Record:
    scale: np.ndarray
    names: list
    values: np.ndarray

    @property
    def time(self):
        return self.scale

    def __getitem__(self, name):
        key = _normal(name)
        for index, known in enumerate(self.names):
            if _normal(known) == key:
                return self.values[index]
        raise KeyError(f"no vector {name!r} in record (has {', '.join(self.names)})")


def _normal(name):
    return "".join(str(name).split()).lower()


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, vectors=None, singlescale=False):
    """Read a file written by ngspice wrdata.

    By default every vector brings its own scale column (time, value, time,
    value, ...). With `set wr_singlescale` the scale is written once, so pass
    singlescale=True. A header line from `set wr_vecnames` is recognised and
    its names are used. `vectors` is the expected count or list of names.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such wrdata file")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise WaveformError(f"{path}: empty")

    header = None
    first = lines[0].split()
    if first and not any(_is_number(token) for token in first):
        header = first
        lines = lines[1:]

    rows = []
    width = None
    for number, line in enumerate(lines, start=2 if header else 1):
        tokens = line.split()
        if not tokens:
            raise WaveformError(f"{path}:{number}: blank line inside the data (more than one plot?)")
        if width is None:
            width = len(tokens)
        if len(tokens) != width:
            raise WaveformError(f"{path}:{number}: {len(tokens)} columns, expected {width}")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two data rows")
    table = np.array(rows).T

    # column layout
    if singlescale:
        count = width - 1
        scale = table[0]
        values = table[1:]
        if header is not None:
            if len(header) != width:
                raise WaveformError(f"{path}: header names {len(header)} columns, data has {width}")
            header = header[1:]
    else:
        if width % 2:
            raise WaveformError(f"{path}: {width} columns cannot be scale/value pairs")
        count = width // 2
        scale = table[0]
        for index in range(1, count):
            if not np.array_equal(table[2 * index], scale):
                raise WaveformError(f"{path}: scale column {2 * index + 1} differs from column 1")
        values = table[1::2]
        if header is not None:
            if len(header) != width:
                raise WaveformError(f"{path}: header names {len(header)} columns, data has {width}")
            header = header[1::2]
    if count < 1:
        raise WaveformError(f"{path}: no vectors")

    # expected vectors
    if vectors is None:
        names = header if header is not None else [f"v{index}" for index in range(count)]
    elif isinstance(vectors, int):
        if vectors != count:
            raise WaveformError(f"{path}: {count} vectors, expected {vectors}")
        names = header if header is not None else [f"v{index}" for index in range(count)]
    else:
        names = list(vectors)
        if len(names) != count:
            raise WaveformError(f"{path}: {count} vectors, expected {len(names)} ({', '.join(names)})")
        if header is not None and [_normal(n) for n in header] != [_normal(n) for n in names]:
            raise WaveformError(f"{path}: header has {', '.join(header)}, expected {', '.join(names)}")

    steps = np.diff(scale)
    if np.any(steps < 0):
        where = int(np.argmax(steps < 0)) + 1
        raise WaveformError(f"{path}: scale goes backwards at data row {where + 1}")

    return Record(scale=scale, names=list(names), values=values)


def _check_window(time, start, stop):
    slack = 1e-9 * max(abs(stop - start), 1e-30)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise WaveformError(
            f"window {start:.6g} to {stop:.6g} is outside the record ({time[0]:.6g} to {time[-1]:.6g})")


def resample(time, value, points):
    time = np.asarray(time, dtype=float)
    points = np.asarray(points, dtype=float)
    _check_window(time, points.min(), points.max())
    return np.interp(points, time, np.asarray(value, dtype=float))


def mean_over_periods(time, value, start, period, count):
    """Time average of a piecewise-linear record over count whole periods."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if count < 1 or period <= 0:
        raise WaveformError("need at least one period of positive length")
    stop = start + count * period
    _check_window(time, start, stop)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, value)
    area = np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid))
    return area / (stop - start)


def crossings(time, value, level, edge="both"):
    """Times at which value passes level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    before, after = value[:-1], value[1:]
    rising = (before < 0) & (after >= 0)
    falling = (before > 0) & (after <= 0)
    if edge == "rise":
        mask = rising
    elif edge == "fall":
        mask = falling
    elif edge == "both":
        mask = rising | falling
    else:
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")
    index = np.nonzero(mask)[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def read_raw_last(path):
    """Every vector's value at the last point of an ASCII ngspice raw file, by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: {error}") from None
    header = {}
    for index, line in enumerate(lines):
        if line.startswith(("Variables:", "Values:", "Binary:")):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise WaveformError(f"{path}: no variables")
    if line.startswith("Binary:") or "No. Variables" not in header or "No. Points" not in header:
        raise WaveformError(f"{path}: not an ASCII raw file with its counts")
    count, points = int(header["No. Variables"]), int(header["No. Points"])
    names = []
    for line in lines[index + 1: index + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise WaveformError(f"{path}: bad variable line {line!r}")
        names.append(fields[1])
    try:
        start = lines.index("Values:", index)
    except ValueError:
        raise WaveformError(f"{path}: no values") from None
    values = [line for line in lines[start + 1:] if line.strip()]
    if len(values) != count * points:
        raise WaveformError(f"{path}: {len(values)} value lines, expected {count} x {points}")
    last = values[-count:]
    first = last[0].split()
    if len(first) != 2 or first[0] != str(points - 1):
        raise WaveformError(f"{path}: the last point does not start with its index")
    try:
        numbers = [float(first[1])] + [float(line) for line in last[1:]]
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    return dict(zip(names, numbers))


@dataclass
class Pulse:
    """One period of a two-level waveform as a trapezoid, from a starting level, as ngspice's pulse source."""

    first: float
    second: float
    delay: float
    lead: float
    trail: float
    width: float
    period: float

    def source(self):
        return (f"pulse({self.first:.6g} {self.second:.6g} {self.delay:.6g} {self.lead:.6g} "
                f"{self.trail:.6g} {self.width:.6g} {self.period:.6g})")


def pulse_of(time, value, start, period):
    """The trapezoid with the record's levels, edge times and exact mean over [start, start + period).

    The record must swing once up and once down in the period. The flat part
    that follows the first edge is sized so that the mean equals the record's.
    """
    mean = mean_over_periods(time, value, start, period, 1)
    inside = (time >= start) & (time <= start + period)
    low, high = float(np.min(value[inside])), float(np.max(value[inside]))
    if high - low <= 0:
        raise WaveformError("the record does not swing in the period")
    # two periods, so an edge that the window splits is still whole
    grid = np.concatenate((time[inside] - start, time[inside][1:] - start + period))
    level = np.concatenate((value[inside], value[inside][1:]))
    edges = {}
    for edge in ("rise", "fall"):
        times = {share: crossings(grid, level, low + share * (high - low), edge) for share in (0.2, 0.5, 0.8)}
        if len(times[0.5]) < 1 or len(times[0.5]) > 2:
            raise WaveformError(f"the record has no single {edge} in the period")
        middle = times[0.5][0]
        near = {share: found[np.argmin(np.abs(found - middle))] for share, found in times.items() if len(found)}
        if len(near) < 3:
            raise WaveformError(f"the {edge} does not cross 20 and 80 %")
        edges[edge] = (middle % period, abs(near[0.8] - near[0.2]) / 0.6)
    starts_high = value[inside][0] > (low + high) / 2
    first_edge, second_edge = ("fall", "rise") if starts_high else ("rise", "fall")
    middle, lead = edges[first_edge]
    trail = edges[second_edge][1]
    share = (mean - low) / (high - low)
    flat = (1 - share if starts_high else share) * period - (lead + trail) / 2
    delay = middle - lead / 2
    if flat <= 0 or delay < 0:
        raise WaveformError("the edges do not fit in the period")
    first, second = (high, low) if starts_high else (low, high)
    return Pulse(first, second, delay, lead, trail, flat, period)


def thin(time, value, tolerance):
    """Indices of the points that keep a piecewise-linear record within tolerance of itself.

    Each dropped point lies within tolerance of the line between the points
    kept on either side of it (Douglas and Peucker's rule), and the ends stay.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise WaveformError("time and value must be equal one-dimensional records of two points or more")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("the record's time must rise")
    if not tolerance > 0:
        raise WaveformError("the tolerance must be positive")
    keep = np.zeros(len(time), dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, len(time) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = slice(first + 1, last)
        line = value[first] + (value[last] - value[first]) * (time[inner] - time[first]) / (time[last] - time[first])
        miss = np.abs(value[inner] - line)
        worst = int(np.argmax(miss))
        if miss[worst] > tolerance:
            middle = first + 1 + worst
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return np.flatnonzero(keep)


def repeating_source(time, value, start, span, tolerance):
    """ngspice pwl source that repeats the record over [start, start + span), thinned to tolerance.

    The last point takes the first one's level, so the repeats join without a
    step. The record must cover the window.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _check_window(time, start, start + span)
    inside = (time > start) & (time < start + span)
    grid = np.concatenate(([start], time[inside], [start + span]))
    level = np.interp(grid, time, value)
    level[-1] = level[0]
    kept = thin(grid, level, tolerance)
    points = " ".join(f"{moment - start:.6e} {level[index]:.7g}" for index, moment in zip(kept, grid[kept]))
    return f"pwl({points}) r=0"
