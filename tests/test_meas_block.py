import json

import pytest

from meas import MeasureError, block, guard


def device(units):
    return {"model": "nfet_01v8", "w": 1.95, "l": 0.5, "nf": 1, "units": units,
            "instances": [f"X_{index}" for index in range(1, units + 1)]}


SIZES = {"devices": {"M1": device(4), "M2": device(2), "MBP": device(10), "MLP": device(3)}}

# the schematic's own currents at tt, in uA
TT = {"m2_ua": 29.9682, "m1_ua": 191.463, "bp_ua": 150.21, "lp_ua": 146.0}


def write_sizes(folder, document=SIZES):
    path = folder / "core_sizes.json"
    path.write_text(json.dumps(document))
    return path


def write_log(folder, **probes):
    lines = ["Circuit: filter block"] + [f"probe {name} {value}" for name, value in probes.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


# copy ratio

def test_exact_copy_is_one():
    assert block.copy_ratio(150.0, 10, 30.0, 2) == pytest.approx(1.0)


def test_lost_unit_reads_its_share():
    assert block.copy_ratio(135.0, 10, 30.0, 2) == pytest.approx(0.9)
    assert block.copy_ratio(95.0, 3, 190.0, 4) == pytest.approx(2 / 3)


def test_copy_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError, match="wrong sign"):
        block.copy_ratio(-150.0, 10, 30.0, 2)
    with pytest.raises(MeasureError, match="wrong sign"):
        block.copy_ratio(150.0, 10, -30.0, 2)


def test_dead_loop_device_fails():
    with pytest.raises(MeasureError):
        block.copy_ratio(150.0, 10, 0.0, 2)


# sizing output

def test_unit_count_is_the_number_of_instances(tmp_path):
    assert block.unit_count(write_sizes(tmp_path), "MBP") == 10


def test_missing_sizes_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        block.unit_count(tmp_path / "core_sizes.json", "MBP")


def test_garbled_sizes_fail(tmp_path):
    path = tmp_path / "core_sizes.json"
    path.write_text('{"devices": {"MBP": ')
    with pytest.raises(MeasureError, match="not JSON"):
        block.unit_count(path, "MBP")


def test_missing_device_fails(tmp_path):
    document = {"devices": {name: entry for name, entry in SIZES["devices"].items() if name != "MLP"}}
    with pytest.raises(MeasureError, match="MLP"):
        block.unit_count(write_sizes(tmp_path, document), "MLP")


def test_device_without_instances_fails(tmp_path):
    document = {"devices": dict(SIZES["devices"], M2=dict(device(2), instances=[]))}
    with pytest.raises(MeasureError, match="M2"):
        block.unit_count(write_sizes(tmp_path, document), "M2")


# the bench

def test_bench_reads_the_tt_ratios(tmp_path):
    write_log(tmp_path, **TT)
    figures = block.bench_copy(tmp_path, write_sizes(tmp_path))
    assert figures["bp_copy_ratio"] == pytest.approx(1.0025, abs=1e-3)
    assert figures["lp_copy_ratio"] == pytest.approx(1.0167, abs=1e-3)
    assert figures["copy_ratio_worst"] == figures["lp_copy_ratio"]


def test_worst_ratio_may_lie_below_one(tmp_path):
    write_log(tmp_path, **dict(TT, bp_ua=135.0))
    figures = block.bench_copy(tmp_path, write_sizes(tmp_path))
    assert figures["copy_ratio_worst"] == pytest.approx(0.9009, abs=1e-3)


def test_bench_refuses_a_sign_slip(tmp_path):
    write_log(tmp_path, **dict(TT, lp_ua=-146.0))
    with pytest.raises(MeasureError, match="wrong sign"):
        block.bench_copy(tmp_path, write_sizes(tmp_path))


def test_bench_needs_every_probe(tmp_path):
    write_log(tmp_path, **{name: value for name, value in TT.items() if name != "m1_ua"})
    with pytest.raises(MeasureError, match="m1_ua"):
        block.bench_copy(tmp_path, write_sizes(tmp_path))


def test_garbled_probe_fails(tmp_path):
    write_log(tmp_path, **dict(TT, m2_ua="nan-ish"))
    with pytest.raises(MeasureError, match="m2_ua"):
        block.bench_copy(tmp_path, write_sizes(tmp_path))


def test_nan_probe_fails(tmp_path):
    write_log(tmp_path, **dict(TT, bp_ua="nan"))
    with pytest.raises(MeasureError, match="not a number"):
        block.bench_copy(tmp_path, write_sizes(tmp_path))


def test_main_prints_the_figures(tmp_path, capsys):
    write_log(tmp_path, **TT)
    assert block.main(["copy", "--dir", str(tmp_path), "--sizes", str(write_sizes(tmp_path))]) == 0
    assert "copy_ratio_worst = 1.016" in capsys.readouterr().out


def test_main_fails_without_a_log(tmp_path, capsys):
    assert block.main(["copy", "--dir", str(tmp_path), "--sizes", str(write_sizes(tmp_path))]) == 1
    assert "error" in capsys.readouterr().out


# reference current

def test_reference_reads_against_its_design_value(tmp_path, monkeypatch):
    table = tmp_path / "iref.csv"
    table.write_text("process,res,temp,vdd,iref_ua\nss,high,-40,1.8,7.0\nss,high,27,1.8,8.6\n")
    monkeypatch.setattr(guard, "DESIGN_TABLE", table)
    for name, value in (("PROCESS", "ss"), ("RES", "high"), ("TEMP", "-40"), ("VDD", "1.62")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    write_log(tmp_path, iref=7.07e-6)
    figures = block.bench_iref(tmp_path, tmp_path / "unused.json")
    assert figures["iref_ua"] == pytest.approx(7.07)
    assert figures["iref_ratio"] == pytest.approx(1.01)


def test_reference_needs_its_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    write_log(tmp_path, iref=7.07e-6)
    with pytest.raises(MeasureError, match="corner"):
        block.bench_iref(tmp_path, tmp_path / "unused.json")
