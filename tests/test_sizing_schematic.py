import json
from pathlib import Path

import pytest

from sizing import SizingError
from sizing.schematic import compare_sizes, parse_schematic

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def test_parser_reads_multiline_properties():
    instances = {i.name: i for i in parse_schematic(CASES / "parser_core.sch")}
    assert set(instances) == {"M1_1", "M1_2", "M1C", "MB1", "l1"}
    first = instances["M1_1"].properties
    assert (first["W"], first["L"], first["nf"]) == ("5.14", "0.25", "1")
    assert first["ad"] == "'int((nf+1)/2) * W/nf * 0.29'"
    assert first["sd"] == "0"
    assert instances["M1C"].symbol == "sky130_fd_pr/nfet_01v8.sym"


def test_compare_finds_wrong_width_count_and_mult(tmp_path):
    (tmp_path / "core.sch").write_text((CASES / "parser_core.sch").read_text())
    document = {"devices": {
        "M1": {"cell": "core", "model": "nfet_01v8", "w": 5.14, "l": 0.25, "nf": 1,
               "instances": ["M1_1", "M1_2", "M1_3"]},
        "M1C": {"cell": "core", "model": "nfet_01v8", "w": 80.0, "l": 0.15, "nf": 9,
                "instances": ["M1C"]},
        "MB1": {"cell": "core", "model": "pfet_01v8", "w": 20.0, "l": 2.0, "nf": 2,
                "instances": ["MB1"]},
    }}
    problems = compare_sizes(document, tmp_path)
    assert problems == ["core: M1_3 missing", "core: M1C W=86.06, sizing 80",
                        "core: MB1 mult=2"]


def test_compare_reports_a_size_that_the_sizing_lacks(tmp_path):
    (tmp_path / "core.sch").write_text((CASES / "parser_core.sch").read_text())
    document = {"devices": {
        "M1C": {"cell": "core", "model": "nfet_01v8", "l": 0.15, "nf": 9, "instances": ["M1C"]},
    }}
    assert compare_sizes(document, tmp_path) == ["core: M1C has no w in the sizing"]


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(SizingError, match="schematic missing"):
        parse_schematic(tmp_path / "core.sch")


def test_schematics_carry_the_sizes():
    path = ROOT / "build" / "sizing" / "core_sizes.json"
    assert path.is_file(), "run the sizing first"
    problems = compare_sizes(json.loads(path.read_text()), ROOT / "xschem")
    assert not problems, "\n".join(problems)
