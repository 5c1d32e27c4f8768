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


def read_resistance(folder, corner):
    table = read_table(res_csv(folder, corner), RES_COLUMNS)
    return float(table["r"][0]) * float(table["w"][0]) / float(table["l"][0])


def read_caps(folder, corner):
    return read_table(cap_csv(folder, corner), CAP_COLUMNS)
