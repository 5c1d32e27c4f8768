"""DC drops along the wiring of the drawn blocks, from an operating point of the resistance netlist."""
import math
import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from meas import MeasureError
from rc.netlist import TOKEN, logical_lines, net_of, spice_node

# the devices whose terminals must see the nodes that they serve, by schematic name
GROUPS = ("M1", "M2", "M1C", "M2C", "MBP", "MLP", "MBPC", "MLPC")
ROLES = ("drain", "gate", "source", "bulk")
DIGITS = 3
WIDTH_TOLERANCE = 0.01


def read_raw(path):
    """Node voltages of an operating point that ngspice wrote as an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        stop = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ASCII raw file") from None
    names = []
    for line in lines[start:stop]:
        fields = line.split()
        if len(fields) < 3:
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1].lower())
    values = []
    for line in lines[stop + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            values.append(float(fields[-1]))
        except ValueError:
            raise MeasureError(f"{path}: not a number in {line!r}") from None
    if len(names) != count or len(values) != count:
        raise MeasureError(f"{path}: {count} variables, {len(names)} named, {len(values)} values")
    voltages = {}
    for name, number in zip(names, values):
        match = re.fullmatch(r"v\((.+)\)", name)
        voltages[match.group(1) if match else name] = number
    if not all(math.isfinite(number) for number in voltages.values()):
        raise MeasureError(f"{path}: a value is not finite")
    return voltages


def read_hierarchy(paths):
    """Instances of each subcircuit, and those at the top, of the files that a deck reads."""
    cells, top, current, control = {}, [], None, False
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        for line in logical_lines(path.read_text(errors="replace")):
            keyword = line.split()[0].lower()
            if keyword == ".control":
                control = True
            elif keyword == ".endc":
                control = False
            elif control:
                continue
            elif keyword == ".subckt":
                fields = line.split()
                current = fields[1].lower()
                cells[current] = ([port.lower() for port in fields[2:] if "=" not in port], [])
            elif keyword == ".ends":
                current = None
            elif keyword[0] == "x":
                tokens = [token.lower() for token in TOKEN.findall(line)]
                split = next((index for index, token in enumerate(tokens) if "=" in token),
                             len(tokens))
                instance = (tokens[0], tokens[1:split - 1], tokens[split - 1])
                (top if current is None else cells[current][1]).append(instance)
    return cells, top


def placements(cells, top, cell):
    """Every instance of a cell as (path, ports), its ports given as ngspice's node names."""
    found = []

    def walk(instances, prefix, outer):
        for name, nodes, model in instances:
            if model not in cells:
                continue
            ports, inner = cells[model]
            if len(ports) != len(nodes):
                raise MeasureError(f"{prefix}{name}: {len(nodes)} nodes for {len(ports)} ports")
            mapping = {port: outer(node) for port, node in zip(ports, nodes)}
            path = prefix + name

            def resolve(node, mapping=mapping, path=path):
                return mapping.get(node, node if node == "0" else f"{path}.{node}")
            if model == cell:
                found.append((path, mapping))
            else:
                walk(inner, path + ".", resolve)

    walk(top, "", lambda node: node)
    if not found:
        raise MeasureError(f"the deck has no instance of {cell}")
    return found


@dataclass
class Unit:
    """A schematic device of the drawn cell, with its nets as the layout names them."""
    name: str
    model: str
    nets: tuple
    width: float
    length: float
    fingers: int

    @property
    def group(self):
        return re.sub(r"_\d+$", "", self.name.split("/")[-1])[1:].upper()


def schematic_units(subckts, cell):
    """The transistors of a cell's schematic, flattened through its own levels."""
    units = []

    def walk(name, prefix, outer):
        if name not in subckts:
            raise MeasureError(f"schematic has no subcircuit {name}")
        subckt = subckts[name]
        for device in subckt.devices:
            nets = [outer(node) for node in device.nodes]
            if device.model in subckts:
                mapping = dict(zip(subckts[device.model].ports, nets))
                walk(device.model, f"{prefix}{device.name}/",
                     lambda node, mapping=mapping, path=f"{prefix}{device.name}/":
                     mapping.get(node, path + node))
                continue
            if not re.search(r"[np]fet", device.model):
                continue
            try:
                fingers = int(float(device.params.get("nf", "1")))
                width = float(device.params["w"]) / fingers
                length = float(device.params["l"])
            except (KeyError, ValueError):
                raise MeasureError(f"{prefix}{device.name}: no plain w, l and nf") from None
            if len(nets) != 4:
                raise MeasureError(f"{prefix}{device.name}: {len(nets)} terminals")
            units.append(Unit(prefix + device.name, device.model, tuple(nets), width, length,
                              fingers))

    walk(cell, "", lambda node: node)
    return units


def _signature(model, length, nets, own, label):
    """How a device touches one net, with its other nets as far as they are known. Widths are
    left out, because the layout puts them on its grid."""
    drain, gate, source, bulk = (label(net) for net in nets)
    if own == "gate":
        role = ("g", frozenset((drain, source)))
    elif own == "bulk":
        role = ("b", frozenset((drain, source)))
    else:
        role = ("sd", frozenset((drain, source)))
    return (model, round(length, DIGITS), gate, bulk) + role


def _touching(devices, net):
    for device in devices:
        for own, node in zip(ROLES, device["nets"]):
            if node == net:
                yield device, own


def match_nets(units, layout, ports):
    """Layout net for each schematic net, found by the devices on each; ports match by name."""
    mapping = {port: port for port in ports}
    schematic = [{"model": unit.model, "nets": unit.nets, "width": unit.width,
                  "length": unit.length, "count": unit.fingers} for unit in units]
    drawn = [{"model": device["model"], "nets": device["nets"], "width": device["width"],
              "length": device["length"], "count": 1} for device in layout]
    schematic_nets = {net for unit in units for net in unit.nets} - set(ports)
    layout_nets = {net for device in layout for net in device["nets"]} - set(ports)

    while True:
        known = set(mapping.values())

        def signatures(devices, net, label):
            found = Counter()
            for device, own in _touching(devices, net):
                key = _signature(device["model"], device["length"], device["nets"], own, label)
                found[key] += device["count"]
            return found

        drawn_signatures = {net: signatures(drawn, net, lambda n: n if n in known else "?")
                            for net in layout_nets - known}
        added = False
        for net in sorted(schematic_nets - set(mapping)):
            wanted = signatures(schematic, net, lambda n: mapping.get(n, "?"))
            candidates = [other for other, found in drawn_signatures.items()
                          if all(found[key] >= count for key, count in wanted.items())]
            if len(candidates) == 1:
                mapping[net] = candidates[0]
                del drawn_signatures[candidates[0]]
                added = True
        if not added:
            break
    missing = sorted(schematic_nets - set(mapping))
    if missing:
        raise MeasureError(f"no layout net found for {', '.join(missing)}")
    return mapping


@dataclass
class Finger:
    group: str
    nodes: dict
    nets: dict


def layout_devices(netlist):
    try:
        return [{"device": device, "model": device.model,
                 "nets": [net_of(node) for node in device.nodes],
                 "width": float(device.params["w"]), "length": float(device.params["l"])}
                for device in netlist.devices]
    except (KeyError, ValueError):
        raise MeasureError(f"{netlist.name}: a device without a plain w and l") from None


def _same_size(item, unit):
    return (abs(item["width"] - unit.width) <= WIDTH_TOLERANCE * unit.width
            and round(item["length"], DIGITS) == round(unit.length, DIGITS))


def fingers(units, layout, mapping):
    """Each layout finger of the reported groups in this cell, its terminals named by the
    schematic's roles."""
    found = []
    for group in GROUPS:
        members = [unit for unit in units if unit.group == group]
        if not members:
            continue
        wanted = sum(unit.fingers for unit in members)
        drawn = []
        for item in layout:
            for unit in members:
                drain, gate, source, bulk = (mapping[net] for net in unit.nets)
                if (item["model"] != unit.model or item["nets"][1] != gate
                        or item["nets"][3] != bulk
                        or sorted((item["nets"][0], item["nets"][2])) != sorted((drain, source))
                        or not _same_size(item, unit)):
                    continue
                nodes = list(item["device"].nodes)
                if item["nets"][0] != drain:
                    nodes[0], nodes[2] = nodes[2], nodes[0]
                drawn.append(Finger(group, dict(zip(ROLES, nodes)),
                                    dict(zip(ROLES, (drain, gate, source, bulk)))))
                break
        if len(drawn) != wanted:
            raise MeasureError(f"{group}: {len(drawn)} layout fingers for {wanted} in the schematic")
        found.extend(drawn)
    return found


@dataclass
class Drop:
    group: str
    role: str
    target: str
    count: int
    worst_v: float


def drops(found, voltage, ports):
    """The largest drop from each group's terminals to what they serve: the port itself on a
    port's net, and the mean of the other devices' terminals on an inner net."""
    result = []
    for group in [name for name in GROUPS if any(finger.group == name for finger in found)]:
        members = [finger for finger in found if finger.group == group]
        for role in ROLES:
            nets = {finger.nets[role] for finger in members}
            if len(nets) != 1:
                raise MeasureError(f"{group} {role}: on {len(nets)} nets")
            net = nets.pop()
            if net in ports:
                reference, target = voltage(net), f"{net} port"
            else:
                others = [(finger.group, other, voltage(node)) for finger in found
                          if finger.group != group
                          for other, node in finger.nodes.items() if finger.nets[other] == net]
                if not others:
                    raise MeasureError(f"{group} {role}: nothing else on its net")
                reference = sum(level for _, _, level in others) / len(others)
                target = ", ".join(sorted({f"{name} {other}" for name, other, _ in others}))
            levels = [voltage(finger.nodes[role]) - reference for finger in members]
            result.append(Drop(group, role, target, len(members), max(levels, key=abs)))
    return result


def block_drops(netlist, placement, units, voltages):
    """Drops in one placed copy of a drawn cell's resistance netlist."""
    path, port_nodes = placement

    def voltage(node):
        name = port_nodes.get(node.lower())
        if name is None:
            name = f"{path}.{spice_node(node)}".lower()
        if name == "0":
            return 0.0
        if name not in voltages:
            raise MeasureError(f"the operating point has no node {name}")
        return voltages[name]

    layout = layout_devices(netlist)
    mapping = match_nets(units, layout, netlist.ports)
    return drops(fingers(units, layout, mapping), voltage, set(netlist.ports))
