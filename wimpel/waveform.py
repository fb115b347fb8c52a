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
