import math
from pathlib import Path

import numpy as np

from meas import MeasureError


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)

    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in columns}


def read_scalars(path, names):
    """Read single values written as one wrdata row."""
    table = read_table(path, names)
    return {name: float(values[-1]) for name, values in table.items()}


def time_mean(time, value, start, stop):
    """Time-weighted mean of a piecewise-linear waveform over [start, stop]."""
    if stop <= start:
        raise MeasureError("empty averaging window")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run "
                           f"({time[0]:g} to {time[-1]:g} s)")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (stop - start))
