from pathlib import Path

import pytest

from meas import MeasureError
from rc import drops, table
from rc.netlist import (NetlistError, net_capacitance, net_of, read_subckt, read_subckts, shorted,
                        value, with_capacitors, with_ports, without_terminals, write)

CASES = Path(__file__).parent / "cases"
FEMTO = 1e-15


def network():
    return read_subckt(CASES / "rc_network.spice", "pair_flat")


# numbers and names

@pytest.mark.parametrize("text, expected", [("0.25f", 0.25e-15), ("10meg", 1e7), ("1k", 1e3),
                                            ("111219", 111219.0), ("3.5fF", 3.5e-15)])
def test_spice_numbers(text, expected):
    assert value(text) == pytest.approx(expected, rel=1e-12)


def test_garbled_number_fails():
    with pytest.raises(NetlistError):
        value("1.2x")


def test_nodes_belong_to_their_nets():
    assert net_of("VSS.t14") == "VSS"
    assert net_of("a_10_20.n3") == "a_10_20"
    assert net_of("VSS__t14") == "VSS"
    assert net_of("IN") == "IN"


# netlists

def test_network_is_read_whole():
    subckt = network()
    assert subckt.ports == ["VSS", "NA", "IN", "VC1"]
    assert len(subckt.devices) == 4 and len(subckt.resistors) == 13 and len(subckt.capacitors) == 4
    assert subckt.devices[2].params["as"] == "1"
    assert subckt.resistors[5] == ("VSS.t1", "VSS.t3", 1000.0)


def test_capacitance_per_net():
    # each capacitor loads both of its nets, and one between pieces of a net loads neither
    totals = net_capacitance(network())
    assert totals["NA"] == pytest.approx(5.5 * FEMTO)
    assert totals["IN"] == pytest.approx(12 * FEMTO)
    assert totals["VSS"] == pytest.approx(13.5 * FEMTO)


def test_shorting_merges_each_net():
    merged = shorted(network())
    assert merged.resistors == []
    assert merged.devices[3].nodes == ["a_10_20", "VC1", "IN", "VSS"]
    assert len(merged.capacitors) == 3
    assert net_capacitance(merged) == net_capacitance(network())


def test_wiring_view_keeps_only_the_wires():
    # R0 is the one resistor that touches no device terminal
    wiring = without_terminals(network())
    assert wiring.resistors == [("NA", "NA.n0", 10.0)]
    assert wiring.devices[0].nodes[1:3] == ["NA.n0", "VSS"]
    assert wiring.devices[2].nodes[0] == "IN"
    assert wiring.devices[0].nodes[0] == wiring.devices[2].nodes[2]
    assert net_capacitance(wiring) == pytest.approx(net_capacitance(network()))


def test_plain_capacitors_land_on_each_net():
    plain = read_subckt(CASES / "rc_plain.spice")
    moved = with_capacitors(network(), plain)
    assert moved.resistors == network().resistors
    assert moved.capacitors == [("NA", "IN", 2 * FEMTO), ("NA", "VSS", 1.5 * FEMTO),
                                ("a_10_20.t0", "VSS", 4 * FEMTO), ("a_10_20.t0", "IN", 0.5 * FEMTO)]


def test_ports_take_the_schematic_order(tmp_path):
    named = with_ports(network(), "pair", ["IN", "VC1", "NA", "VSS"])
    write(named, tmp_path / "pair.spice", "pair")
    again = read_subckt(tmp_path / "pair.spice", "pair")
    assert again.ports == ["IN", "VC1", "NA", "VSS"]
    assert again.devices[0].nodes == ["a_10_20__t0", "NA__t0", "VSS__t0", "VSS__t1"]
    assert net_capacitance(again) == pytest.approx(net_capacitance(network()))


def test_ports_that_differ_fail():
    with pytest.raises(NetlistError):
        with_ports(network(), "pair", ["IN", "NA", "VSS"])


def test_resistor_between_two_nets_fails():
    subckt = network()
    subckt.resistors.append(("NA.t0", "IN.t1", 1.0))
    with pytest.raises(NetlistError):
        shorted(subckt)


@pytest.mark.parametrize("name", ["rc_garbled.spice", "no_such.spice"])
def test_garbled_or_missing_netlist_fails(name):
    with pytest.raises(NetlistError):
        read_subckts(CASES / name)


# operating point and drops

def test_operating_point_is_read():
    voltages = drops.read_raw(CASES / "rc_op.raw")
    assert voltages == {"vdd": 1.8, "in": 0.6, "xdut.na": 0.9, "i(vdd)": -2.5e-4}


def test_short_operating_point_fails():
    with pytest.raises(MeasureError):
        drops.read_raw(CASES / "rc_op_short.raw")


def test_placement_maps_ports_to_the_nodes_above():
    cells, top = drops.read_hierarchy([CASES / "rc_deck.sp"])
    assert drops.placements(cells, top, "pair") == [
        ("xdut.xblk", {"vdd": "vdd", "vss": "0", "in": "in", "na": "xdut.na"})]


VOLTAGES = {
    "xdut.na": 0.9, "in": 0.6, "xdut.vc1": 1.2,
    "xdut.xblk.na__t0": 0.9, "xdut.xblk.na__t1": 0.9,
    "xdut.xblk.vc1__t0": 1.2, "xdut.xblk.vc1__t1": 1.2,
    "xdut.xblk.vss__t0": 0.004, "xdut.xblk.vss__t2": 0.003,
    "xdut.xblk.vss__t1": 0.0005, "xdut.xblk.vss__t3": 0.0002,
    "xdut.xblk.vss__t4": 0.0001, "xdut.xblk.vss__t5": 0.0001,
    "xdut.xblk.a_10_20__t0": 0.300, "xdut.xblk.a_10_20__t1": 0.302,
    "xdut.xblk.a_10_20__t2": 0.310, "xdut.xblk.a_10_20__t3": 0.306,
    "xdut.xblk.in__t0": 0.597, "xdut.xblk.in__t1": 0.598,
}
PLACEMENT = ("xdut.xblk", {"vss": "0", "na": "xdut.na", "in": "in", "vc1": "xdut.vc1"})


def pair_drops(netlist):
    units = drops.schematic_units(read_subckts(CASES / "rc_schematic.spice"), "pair")
    return {(drop.group, drop.role): drop
            for drop in drops.block_drops(netlist, PLACEMENT, units, VOLTAGES)}


def test_drops_of_a_known_pair(tmp_path):
    write(with_ports(network(), "pair", ["VSS", "NA", "IN", "VC1"]), tmp_path / "pair.spice", "pair")
    found = pair_drops(read_subckt(tmp_path / "pair.spice"))
    assert set(found) == {(group, role) for group in ("M1", "M1C") for role in drops.ROLES}
    assert found["M1", "source"].worst_v == pytest.approx(0.004)
    assert found["M1", "source"].target == "VSS port"
    assert found["M1", "bulk"].worst_v == pytest.approx(0.0005)
    assert found["M1", "gate"].worst_v == pytest.approx(0.0)
    # inner net D1: each side against the mean of the other's terminals
    assert found["M1", "drain"].worst_v == pytest.approx(-0.008)
    assert found["M1", "drain"].target == "M1C source"
    assert found["M1C", "source"].worst_v == pytest.approx(0.009)
    assert found["M1C", "drain"].worst_v == pytest.approx(-0.003)
    assert found["M1C", "drain"].count == 2


def test_missing_finger_fails():
    netlist = with_ports(network(), "pair", ["VSS", "NA", "IN", "VC1"])
    del netlist.devices[1]
    with pytest.raises(MeasureError):
        pair_drops(netlist)


def test_missing_node_voltage_fails():
    netlist = with_ports(network(), "pair", ["VSS", "NA", "IN", "VC1"])
    units = drops.schematic_units(read_subckts(CASES / "rc_schematic.spice"), "pair")
    partial = {name: level for name, level in VOLTAGES.items() if "a_10_20" not in name}
    with pytest.raises(MeasureError):
        drops.block_drops(netlist, PLACEMENT, units, partial)


# figures from the runs

def test_figures_are_read(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("f0_mhz = 145.93\nq = 1.011\nhf_peak_db = -17.4\n")
    assert table.read_figures(log) == {"f0_mhz": 145.93, "q": 1.011, "hf_peak_db": -17.4}


@pytest.mark.parametrize("text", ["error: ac: the deck printed no probe iref\n", "f0_mhz = fast\n"])
def test_failed_post_fails(tmp_path, text):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(table.TableError):
        table.read_figures(log)


def test_missing_figure_fails(tmp_path):
    folder = tmp_path / "sim" / "rc" / "spec" / "ac" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("f0_mhz = 145.93\n")
    with pytest.raises(table.TableError):
        table.run_figures(tmp_path, "rc", "ac", "tt")
    with pytest.raises(table.TableError):
        table.run_figures(tmp_path, "rc", "ac", "slow")


# bias line levels

def write_op(folder, levels):
    folder.mkdir(parents=True)
    names = [f"xdut.{net.lower()}" for net in levels]
    lines = ["Title: op", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:"] + [f" {'0' if index == 0 else ''}\t{level}"
                            for index, level in enumerate(levels.values())]
    (folder / "op.raw").write_text("\n".join(lines) + "\n")


def test_line_levels_move_by_the_resistance(tmp_path):
    base = {net: 1.0 for net in table.LINE_NETS}
    for corner in table.CORNERS:
        write_op(tmp_path / "sim" / "short" / "spec" / "op" / corner, base)
        write_op(tmp_path / "sim" / "wiring" / "spec" / "op" / corner, dict(base, VC1=1.0005))
        write_op(tmp_path / "sim" / "rc" / "spec" / "op" / corner, dict(base, VC1=1.0025))
    rows = table.line_rows(table.line_levels(tmp_path))
    assert len(rows) == len(table.LINE_NETS)
    vc1 = next(row for row in rows if row.startswith("| VC1 "))
    assert "+2.500 | +0.500" in vc1 and vc1.endswith("outside |")
    assert all(row.endswith("within |") for row in rows if row is not vc1)


def test_line_levels_need_every_line(tmp_path):
    levels = {net: 1.0 for net in table.LINE_NETS if net != "VBN"}
    for view in ("short", "wiring", "rc"):
        for corner in table.CORNERS:
            write_op(tmp_path / "sim" / view / "spec" / "op" / corner, levels)
    with pytest.raises(table.TableError, match="xdut.vbn"):
        table.line_levels(tmp_path)
