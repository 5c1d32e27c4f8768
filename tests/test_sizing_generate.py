import json
import sys
from pathlib import Path

import pytest

from sizing.schematic import compare_sizes, parse_schematic

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "xschem"))
import generate  # noqa: E402

SIZES = ROOT / "build" / "sizing" / "core_sizes.json"


def sizes_document():
    assert SIZES.is_file(), "run the sizing first"
    return json.loads(SIZES.read_text())


def test_generated_schematics_carry_the_sizes(tmp_path):
    assert generate.main(["--sizes", str(SIZES), "--out", str(tmp_path)]) == 0
    assert compare_sizes(sizes_document(), tmp_path) == []
    for cell in ("core", "outputs", "bias_mirror"):
        text = (tmp_path / f"{cell}.sch").read_text()
        assert "Do not edit by hand" in text


def test_port_order_follows_the_pin_instances(tmp_path):
    generate.main(["--sizes", str(SIZES), "--out", str(tmp_path)])
    pins = [i.properties["lab"] for i in parse_schematic(tmp_path / "core.sch")
            if i.symbol in ("ipin.sym", "opin.sym", "iopin.sym")]
    assert pins == ["VDD", "VSS", "ENB", "IN", "NA", "VPB", "VG2", "VC1", "VC2"]


def test_each_device_has_its_reason_beside_it(tmp_path):
    generate.main(["--sizes", str(SIZES), "--out", str(tmp_path)])
    text = (tmp_path / "core.sch").read_text()
    reason = sizes_document()["devices"]["M1C"]["reason"]
    assert f"T {{{reason}" in text


def test_missing_device_fails(tmp_path, capsys):
    document = sizes_document()
    del document["devices"]["M2"]
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(document))
    assert generate.main(["--sizes", str(path), "--out", str(tmp_path)]) == 1
    assert "M2 missing" in capsys.readouterr().err
    assert not (tmp_path / "core.sch").exists()


@pytest.mark.parametrize("text, message", [("{not json", "not JSON"), (None, "missing")])
def test_garbled_or_missing_sizes_fail(tmp_path, capsys, text, message):
    path = tmp_path / "sizes.json"
    if text is not None:
        path.write_text(text)
    assert generate.main(["--sizes", str(path), "--out", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_resistor_is_checked_on_length_only(tmp_path):
    (tmp_path / "bias_mirror.sch").write_text(
        "v {xschem version=3.4.5 file_version=1.2}\n"
        "C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RG2 L=21.8 "
        "model=res_high_po_0p35 spiceprefix=X mult=1}\n")
    entry = {"cell": "bias_mirror", "model": "res_high_po_0p35", "l": 21.8,
             "instances": ["RG2"]}
    assert compare_sizes({"devices": {"RG2": entry}}, tmp_path) == []
    entry["l"] = 25.0
    assert compare_sizes({"devices": {"RG2": entry}}, tmp_path) == [
        "bias_mirror: RG2 L=21.8, sizing 25"]


def test_node_capacitors_return_to_vss():
    # the netlist of the committed core.sch: every capacitor device has all but its gate on VSS
    netlist = ROOT / "build" / "netlist" / "core.spice"
    assert netlist.is_file(), "netlist the schematics first"
    devices = [line.split() for line in netlist.read_text().splitlines()
               if line.startswith(("XCA_", "XCB_", "XCG_"))]
    assert {line[0].split("_")[0] for line in devices} == {"XCA", "XCB", "XCG"}
    for drain, gate, source, body, model in (line[1:6] for line in devices):
        assert (drain, source, body) == ("VSS", "VSS", "VSS")
        assert gate in ("NA", "IN", "VG2")
    assert all(line[5] == "sky130_fd_pr__pfet_01v8" for line in devices if line[2] == "IN")


def test_vpb_sink_copies_the_reference_unit():
    # MNPB mirrors MREF straight off VBN, so a change to either unit must reach the other
    reference = {i.name: i.properties for i in parse_schematic(ROOT / "xschem" / "bias_ref.sch")}
    sink = sizes_document()["devices"]["MNPB"]
    unit = reference["MREF"]
    assert (float(unit["W"]), float(unit["L"]), int(unit["nf"])) == (sink["w"], sink["l"], sink["nf"])
    assert unit["model"] == sink["model"]
