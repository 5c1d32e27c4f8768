import csv
import re
from pathlib import Path

import numpy as np

from meas import MeasureError

DESIGN_TABLE = Path(__file__).with_name("iref_design.csv")
IREF_WINDOW = 0.20
AMPLITUDE_WINDOW_DB = 3.0


def read_probes(log_path):
    """Values the deck echoed as 'probe NAME VALUE' lines."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise MeasureError(f"{log_path}: no such file")
    probes = {}
    for line in log_path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*probe\s+(\w+)\s+(\S+)\s*$", line)
        if match:
            try:
                probes[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{log_path}: probe {match.group(1)} is not a number") from None
    return probes


def design_iref(process, res, temp, table=None):
    """Reference current that the schematic gives at this corner, interpolated in temperature."""
    table = Path(table or DESIGN_TABLE)
    if not table.is_file():
        raise MeasureError(f"{table}: no such file")
    points = []
    with table.open() as handle:
        lines = [line for line in handle if not line.startswith("#")]
        for row in csv.DictReader(lines):
            try:
                if row["process"] == process and row["res"] == res:
                    points.append((float(row["temp"]), float(row["iref_ua"])))
            except (KeyError, TypeError, ValueError):
                raise MeasureError(f"{table}: garbled row {row}") from None
    if len(points) < 2:
        raise MeasureError(f"{table}: no rows for process {process}, res {res}")
    points.sort()
    temps, currents = zip(*points)
    if not temps[0] <= temp <= temps[-1]:
        raise MeasureError(f"{table}: {temp} C lies outside {temps[0]} to {temps[-1]} C")
    return float(np.interp(temp, temps, currents))


def check_iref(iref_ua, process, res, temp, table=None):
    """Raise unless the reference runs within its window of the design value."""
    design = design_iref(process, res, temp, table)
    if not abs(iref_ua - design) <= IREF_WINDOW * design:
        raise MeasureError(f"reference current {iref_ua:.3g} uA is not within "
                           f"{IREF_WINDOW:.0%} of its design value {design:.3g} uA")
    return design


def check_amplitude(transient_db, ac_db):
    """Raise unless a transient gain lies within the window of the AC gain."""
    if not abs(transient_db - ac_db) <= AMPLITUDE_WINDOW_DB:
        raise MeasureError(f"transient gain {transient_db:.2f} dB is more than "
                           f"{AMPLITUDE_WINDOW_DB:g} dB from the AC gain {ac_db:.2f} dB")
