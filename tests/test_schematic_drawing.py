import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "xschem"))
import generate  # noqa: E402

DRAWN = ("core", "outputs", "bias_mirror")
INSTANCE = re.compile(r"^C \{([^}]*)\} (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", re.MULTILINE)
WIRE = re.compile(r"^N (\S+) (\S+) (\S+) (\S+) \{", re.MULTILINE)
PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", re.MULTILINE)


def symbol_pins(symbol):
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/xschem" / symbol
    boxes = PIN_BOX.findall(path.read_text())
    assert boxes, f"{path}: no pins"
    return {name: ((float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2)
            for x1, y1, x2, y2, name in boxes}


def place(x, y, rotation, flip, offset):
    # xschem's ROTATION: flip first, then quarter turns
    dx, dy = offset
    if flip:
        dx = -dx
    for _ in range(rotation % 4):
        dx, dy = -dy, dx
    return round(x + dx, 3), round(y + dy, 3)


def loose_terminals(path):
    """Device terminals that no wire ends on, so that only a label could join them."""
    text = Path(path).read_text()
    ends = set()
    for x1, y1, x2, y2 in WIRE.findall(text):
        ends.update({(round(float(x1), 3), round(float(y1), 3)),
                     (round(float(x2), 3), round(float(y2), 3))})
    loose = []
    devices = 0
    for symbol, x, y, rotation, flip, name in INSTANCE.findall(text):
        if not symbol.startswith("sky130_fd_pr/"):
            continue
        devices += 1
        for pin, offset in symbol_pins(symbol).items():
            point = place(float(x), float(y), int(rotation), int(flip), offset)
            if point not in ends:
                loose.append(f"{name}:{pin}")
    assert devices, f"{path}: no devices"
    return loose


@pytest.mark.parametrize("cell", DRAWN)
def test_every_terminal_is_wired(cell):
    assert loose_terminals(ROOT / "xschem" / f"{cell}.sch") == []


def test_a_sheet_joined_by_labels_is_caught():
    # M2C is wired, M2_1 only labelled, RG2 turned a quarter with its ends wired and body loose
    assert loose_terminals(CASES / "grid_core.sch") == [
        "M2_1:D", "M2_1:G", "M2_1:S", "M2_1:B", "RG2:B"]


@pytest.mark.parametrize("cell", DRAWN)
def test_pins_sit_at_the_edges(cell):
    text = (ROOT / "xschem" / f"{cell}.sch").read_text()
    places = {"ipin.sym": [], "opin.sym": [], "device": []}
    for symbol, x, *_ in INSTANCE.findall(text):
        key = "device" if symbol.startswith("sky130_fd_pr/") else symbol
        if key in places:
            places[key].append(float(x))
    assert places["ipin.sym"] and places["device"]
    assert max(places["ipin.sym"]) < min(places["device"])
    assert all(x > max(places["device"]) for x in places["opin.sym"])


def device(name, nets):
    return generate.Device("n", name, nets, "test", {"w": 1.0, "l": 0.15, "nf": 1})


def test_drawing_that_joins_two_nets_fails():
    sheet = generate.Sheet("case", "case")
    pins = sheet.place(device("MA", generate.nfet("NA", "VC2", "VSS")), 0, 0)
    sheet.port("io", "NA", (-100, -30))
    sheet.port("in", "VC2", (-100, 0))
    sheet.port("io", "VSS", (-100, 60))
    sheet.wire("NA", (-100, -30), pins["D"])
    sheet.wire("VC2", (-100, 0), pins["G"])
    sheet.wire("VSS", pins["S"], (20, 60), (-100, 60))
    sheet.check()
    sheet.wire("VSS", (20, 60), (20, -30))
    with pytest.raises(generate.DrawingError, match="nets NA, VSS drawn together"):
        sheet.check()


def test_unnamed_inner_net_fails():
    sheet = generate.Sheet("case", "case")
    upper = sheet.place(device("MA", generate.nfet("NA", "VC2", "D2")), 0, 0)
    lower = sheet.place(device("MB", generate.nfet("D2", "VG2", "VSS")), 0, 100)
    sheet.wire("D2", upper["S"], lower["D"])
    for pin, net in [(upper["D"], "NA"), (upper["G"], "VC2"), (lower["G"], "VG2"),
                     (lower["S"], "VSS")]:
        sheet.label(pin, net)
    with pytest.raises(generate.DrawingError, match=r"MA:S on D2 has no label or pin"):
        sheet.check()
    sheet.label(upper["S"], "D2")
    sheet.check()
