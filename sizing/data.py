from pathlib import Path

import numpy as np

from . import SizingError
from .sweep import CAP_COLUMNS, COLUMNS, RES_COLUMNS, cap_csv, res_csv, sweep_csv


def read_table(path, columns):
    """Numeric CSV table as a dict of column arrays, checked against the expected columns."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: sweep file missing (run the sweep first)")
    with open(path) as handle:
        header = handle.readline().strip()
    if not header:
        raise SizingError(f"{path}: empty file")
    names = [n.strip() for n in header.split(",")]
    missing = [c for c in columns if c not in names]
    if missing:
        raise SizingError(f"{path}: missing column(s) {', '.join(missing)}")
    try:
        values = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as error:
        raise SizingError(f"{path}: unreadable value ({error})") from None
    if values.shape[0] == 0:
        raise SizingError(f"{path}: no data rows")
    if values.shape[1] != len(names):
        raise SizingError(f"{path}: {values.shape[1]} values a row, header has {len(names)}")
    if not np.all(np.isfinite(values)):
        row = int(np.argwhere(~np.isfinite(values))[0][0]) + 2
        raise SizingError(f"{path}: value that is not a finite number on line {row}")
    return {name: values[:, j] for j, name in enumerate(names) if name in columns}


def read_sweep(folder, device, corner):
    return read_table(sweep_csv(folder, device, corner), COLUMNS)


def read_resistor(folder, corner):
    """Contact heads (ohms, both ends) and body sheet resistance (ohms per square) of a strip."""
    table = read_table(res_csv(folder, corner), RES_COLUMNS)
    if len(table["l"]) < 2 or np.ptp(table["l"]) <= 0:
        raise SizingError(f"{res_csv(folder, corner)}: needs strips of two lengths")
    slope, heads = np.polyfit(table["l"], table["r"], 1)
    return float(heads), float(slope * table["w"][0])


def read_resistance(folder, corner):
    return read_resistor(folder, corner)[1]


def read_caps(folder, corner):
    return read_table(cap_csv(folder, corner), CAP_COLUMNS)
