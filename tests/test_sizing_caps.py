from pathlib import Path

import pytest

from sizing import SizingError
from sizing.data import read_caps, read_table
from sizing.fit import CapTable, load_caps
from sizing.sweep import CAP_COLUMNS, CAP_DEVICES, CAP_VOLTAGES, read_cap_log

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SWEEPS = ROOT / "build" / "sweeps"


def case_table():
    return CapTable(read_table(CASES / "caps_case.csv", CAP_COLUMNS))


def test_table_interpolates_and_scales_with_width():
    # the pfet rises 10 fF per 0.1 V from 100 fF at 0 V, for 10 um
    table = case_table()
    assert table.value("pfet_01v8", 2.0, 10.0, 0.3) == pytest.approx(130e-15, rel=1e-6)
    assert table.value("pfet_01v8", 2.0, 25.0, 0.5) == pytest.approx(375e-15, rel=1e-6)
    assert table.value("nfet_01v8", 1.0, 5.0, 0.7) == pytest.approx(10e-15, rel=1e-6)


def test_table_keeps_nfets_and_pfets_apart():
    with pytest.raises(SizingError, match="no capacitor sweep of nfet_01v8 at L = 2.0"):
        case_table().value("nfet_01v8", 2.0, 10.0, 0.3)


def test_voltage_outside_the_table_fails():
    with pytest.raises(SizingError, match="outside"):
        case_table().value("pfet_01v8", 2.0, 10.0, 0.9)


def test_missing_capacitor_sweep_fails(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        read_caps(tmp_path, "tt")


def test_short_capacitor_log_fails(tmp_path):
    log = tmp_path / "caps.log"
    log.write_text("cap 0 0 -1e-13\ncap 0 0.025 -1e-13\n")
    with pytest.raises(SizingError, match="2 capacitance values, expected"):
        read_cap_log(log)


def test_capacitor_log_reads_magnitudes(tmp_path):
    lines = [f"cap {i} {v:g} {-1e-13 * (i + 1):g}"
             for v in CAP_VOLTAGES for i in range(len(CAP_DEVICES))]
    log = tmp_path / "caps.log"
    log.write_text("\n".join(["noise line"] + lines) + "\n")
    rows = read_cap_log(log)
    assert rows.shape == (len(lines), len(CAP_COLUMNS))
    assert rows[1][4] == pytest.approx(2e-13, rel=1e-6)


def test_accumulation_device_on_b():
    # a 10/2 um pfet with its gate at V(B) and its well on VSS gives about 142 fF
    table = load_caps(str(SWEEPS), "tt")
    assert table.value("pfet_01v8", 2.0, 10.0, 0.37) == pytest.approx(142e-15, rel=0.04)
