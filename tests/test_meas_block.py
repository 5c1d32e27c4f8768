import json

import pytest

from meas import MeasureError, block

SIZES = {"devices": {"MBP": {"cell": "outputs", "model": "nfet_01v8", "w": 2.46, "l": 0.5, "nf": 1,
                             "units": 10, "instances": [f"MBP_{index}" for index in range(1, 11)]}}}


def write_sizes(folder, document=SIZES):
    path = folder / "core_sizes.json"
    path.write_text(json.dumps(document))
    return path


def write_log(folder, **probes):
    lines = ["Circuit: outputs block"] + [f"probe {name} {value}" for name, value in probes.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


# copy ratio

def test_exact_copy_is_one():
    assert block.copy_ratio(120e-6, 12e-6, 24.6, 2.46) == pytest.approx(1.0)


def test_short_copy_reads_low_and_swapped_arguments_read_high():
    assert block.copy_ratio(110e-6, 12e-6, 24.6, 2.46) == pytest.approx(110 / 120)
    assert block.copy_ratio(12e-6, 110e-6, 2.46, 24.6) == pytest.approx(120 / 110)


def test_half_width_doubles_the_ratio():
    assert block.copy_ratio(120e-6, 12e-6, 12.3, 2.46) == pytest.approx(2.0)


def test_dead_unit_fails():
    with pytest.raises(MeasureError):
        block.copy_ratio(120e-6, 0.0, 24.6, 2.46)


# sizing output

def test_copy_width_is_the_sum_of_the_units(tmp_path):
    assert block.copy_width(write_sizes(tmp_path), "MBP") == pytest.approx((24.6, 0.5))


def test_missing_sizes_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        block.copy_width(tmp_path / "core_sizes.json", "MBP")


def test_garbled_sizes_fail(tmp_path):
    path = tmp_path / "core_sizes.json"
    path.write_text('{"devices": {"MBP": ')
    with pytest.raises(MeasureError, match="not JSON"):
        block.copy_width(path, "MBP")


def test_missing_device_fails(tmp_path):
    with pytest.raises(MeasureError, match="MLP"):
        block.copy_width(write_sizes(tmp_path), "MLP")


# the bench

def test_bench_reads_its_probes(tmp_path):
    write_log(tmp_path, bp_ua=-118.8, unit_ua=12.0, unit_w=2.46, unit_l=0.5)
    figures = block.bench_copy(tmp_path, write_sizes(tmp_path))
    assert figures["bp_copy_ratio"] == pytest.approx(0.99)


def test_bench_refuses_a_unit_of_another_length(tmp_path):
    write_log(tmp_path, bp_ua=120.0, unit_ua=12.0, unit_w=2.46, unit_l=0.15)
    with pytest.raises(MeasureError, match="L = 0.15"):
        block.bench_copy(tmp_path, write_sizes(tmp_path))


def test_bench_needs_every_probe(tmp_path):
    write_log(tmp_path, bp_ua=120.0, unit_w=2.46, unit_l=0.5)
    with pytest.raises(MeasureError, match="unit_ua"):
        block.bench_copy(tmp_path, write_sizes(tmp_path))


def test_main_fails_without_a_log(tmp_path, capsys):
    assert block.main(["copy", "--dir", str(tmp_path), "--sizes", str(write_sizes(tmp_path))]) == 1
    assert "error" in capsys.readouterr().out
