from pathlib import Path

import pytest

from sizing import SizingError
from sizing.data import read_resistor, read_sweep, read_table
from sizing.sweep import COLUMNS, read_raw

CASES = Path(__file__).resolve().parent / "cases"


def test_good_table_reads():
    table = read_table(CASES / "good_sweep.csv", COLUMNS)
    assert list(table["gm"]) == [2.4e-4, 3.1e-4]


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        read_sweep(tmp_path, "nfet_01v8", "tt")


@pytest.mark.parametrize("name, message", [
    ("garbled_sweep.csv", "unreadable value"),
    ("missing_column_sweep.csv", "missing column.*gm"),
    ("nan_sweep.csv", "not a finite number on line 3"),
    ("short_row_sweep.csv", "7 values a row, header has 17"),
])
def test_bad_sweep_fails(name, message):
    with pytest.raises(SizingError, match=message):
        read_table(CASES / name, COLUMNS)


def test_empty_sweep_fails(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text("")
    with pytest.raises(SizingError, match="empty"):
        read_table(path, COLUMNS)


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(b"Title: x\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: 4\n"
                     b"Variables:\n\t0\tv(v-sweep)\tvoltage\n\t1\tv(d)\tvoltage\nBinary:\n"
                     + bytes(40))
    with pytest.raises(SizingError, match="truncated"):
        read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        read_raw(tmp_path / "none.raw")


def test_resistor_heads_split_from_the_body(tmp_path):
    # 20 um reads 21 kohm and 80 um reads 81 kohm: 1 kohm of heads, 1 kohm/um, or 350 ohm/sq
    (tmp_path / "res_high_po_0p35_tt.csv").write_text(
        "l,w,i,v,r\n20,0.35,1e-05,0.21,21000\n80,0.35,1e-05,0.81,81000\n")
    heads, sheet = read_resistor(tmp_path, "tt")
    assert heads == pytest.approx(1000.0)
    assert sheet == pytest.approx(350.0)


def test_resistor_of_one_length_fails(tmp_path):
    (tmp_path / "res_high_po_0p35_tt.csv").write_text("l,w,i,v,r\n20,0.35,1e-05,0.21,21000\n")
    with pytest.raises(SizingError, match="two lengths"):
        read_resistor(tmp_path, "tt")
