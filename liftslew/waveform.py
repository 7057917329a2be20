import math
from pathlib import Path

import numpy as np

from liftslew.errors import MeasurementError
from liftslew.figures import read_text

# ngspice prints time stamps to 9 digits, so a window edge may lie this far
# (relative to the record end) past the last sample and is then clamped
EDGE_SLACK = 1e-8


def read_table(path):
    path = Path(path)
    text = read_text(path)

    lines = [
        (number, line.split())
        for number, line in enumerate(text.splitlines(), start=1)
        if line.strip()
    ]
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    header_line, names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasurementError(
            f"{path}: line {header_line} is not a header of vector names "
            "(set wr_vecnames before wrdata)"
        )
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasurementError(
            f"{path}: vector names repeat in the header ({', '.join(repeated)}), "
            "write complex vectors as separate real and imaginary vectors"
        )

    # rows
    rows = []
    row_lines = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}: line {number} has {len(fields)} fields, "
                f"the header names {len(names)}"
            )
        row = []
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasurementError(
                    f"{path}: line {number}: {name} is not a number ({field!r})"
                ) from None
            if math.isnan(value):
                raise MeasurementError(f"{path}: line {number}: {name} is NaN")
            if math.isinf(value):
                raise MeasurementError(f"{path}: line {number}: {name} is infinite")
            row.append(value)
        rows.append(row)
        row_lines.append(number)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    # scale order
    data = np.array(rows)
    steps = np.diff(data[:, 0])
    backwards = np.flatnonzero(steps < 0)
    if backwards.size:
        number = row_lines[backwards[0] + 1]
        raise MeasurementError(f"{path}: line {number}: {names[0]} decreases")

    # ngspice can write a breakpoint twice, so the first row of equal stamps is kept
    data = data[np.concatenate(([True], steps > 0))]
    if len(data) < 2:
        raise MeasurementError(f"{path}: fewer than 2 distinct {names[0]} points")
    return {name: data[:, index].copy() for index, name in enumerate(names)}


def load(directory, name, columns):
    """read_table of directory/name, which must hold every named column."""
    path = directory / name
    table = read_table(path)
    missing = [column for column in columns if column not in table]
    if missing:
        raise MeasurementError(
            f"{path}: no vector {', '.join(missing)} (the header names {', '.join(table)})"
        )
    return table


def as_waveform(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.shape != t.shape:
        raise MeasurementError(f"waveform shapes differ ({t.shape} and {y.shape})")
    if t.size < 2:
        raise MeasurementError("a waveform needs at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasurementError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("waveform time is not strictly increasing")
    return t, y


def sample(t, y, t0):
    t, y = as_waveform(t, y)
    t0 = _inside(t, t0, "sample time")
    return float(np.interp(t0, t, y))


def window(t, y, t0, t1):
    t, y = as_waveform(t, y)
    if not t1 > t0:
        raise MeasurementError(f"window end {t1:.6g} is not after its start {t0:.6g}")
    start = _inside(t, t0, "window start")
    stop = _inside(t, t1, "window end")
    if not stop > start:
        raise MeasurementError(f"window {t0:.6g} to {t1:.6g} is empty")

    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop]))
    values = np.concatenate(
        ([np.interp(start, t, y)], y[inner], [np.interp(stop, t, y)])
    )
    return times, values


def _inside(t, value, what):
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is not finite")
    slack = EDGE_SLACK * max(abs(t[0]), abs(t[-1]))
    if value < t[0] - slack or value > t[-1] + slack:
        raise MeasurementError(
            f"{what} {value:.6g} lies outside the record ({t[0]:.6g} to {t[-1]:.6g})"
        )
    return min(max(value, t[0]), t[-1])


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
