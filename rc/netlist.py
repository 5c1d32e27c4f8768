"""SPICE subcircuits as Magic and xschem write them: reading, shorting and capacitance per net."""
import re
from dataclasses import dataclass, field
from pathlib import Path

SUBNODE = re.compile(r"^(?P<net>.+)(?:\.|__)[nt]\d+$")
SUFFIX = re.compile(r"([nt])(\d+)$")
TOKEN = re.compile(r"(?:[^\s']|'[^']*')+")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(Exception):
    """A netlist could not be read or does not have the form expected."""


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict

    def line(self, rename=str):
        nodes = " ".join(rename(node) for node in self.nodes)
        params = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"{self.name} {nodes} {self.model} {params}".rstrip()


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)

    def nodes(self):
        found = set(self.ports)
        for device in self.devices:
            found.update(device.nodes)
        for a, b, _ in self.resistors + self.capacitors:
            found.update((a, b))
        return found


def value(text):
    """A SPICE number with its scale suffix, such as 0.25f or 10meg."""
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    number, suffix = float(match.group(1)), match.group(2).lower()
    for scale in ("meg", *SCALES):
        if suffix.startswith(scale):
            return number * SCALES[scale]
    if suffix:
        raise NetlistError(f"not a number: {text!r}")
    return number


def net_of(node):
    """The net that a node of Magic's resistance network belongs to (VSS.t14 and VSS__t14 are on
    VSS)."""
    match = SUBNODE.match(node)
    return match.group("net") if match else node


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _device(tokens):
    split = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if split < 3:
        raise NetlistError(f"device with no model: {' '.join(tokens)}")
    params = {}
    for token in tokens[split:]:
        key, _, setting = token.partition("=")
        if not key or not setting:
            raise NetlistError(f"garbled parameter {token!r} of {tokens[0]}")
        params[key.lower()] = setting
    return Device(tokens[0], tokens[1:split - 1], tokens[split - 1], params)


def read_subckts(path):
    """Every subcircuit of a file, by name. Any line that is not understood is an error."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    subckts, current = {}, None
    for line in logical_lines(path.read_text()):
        tokens = TOKEN.findall(line)
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None or len(tokens) < 2:
                raise NetlistError(f"{path}: misplaced .subckt line: {line}")
            current = Subckt(tokens[1], [port for port in tokens[2:] if "=" not in port])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends outside a subcircuit")
            subckts[current.name] = current
            current = None
        elif current is None:
            if keyword in (".end", ".include", ".lib", ".param", ".option", ".options"):
                continue
            raise NetlistError(f"{path}: line outside a subcircuit: {line}")
        elif keyword[0] == "x":
            current.devices.append(_device(tokens))
        elif keyword[0] in "rc":
            if len(tokens) < 4:
                raise NetlistError(f"{path}: short element line: {line}")
            element = (tokens[1], tokens[2], value(tokens[3]))
            (current.resistors if keyword[0] == "r" else current.capacitors).append(element)
        else:
            raise NetlistError(f"{path}: line not understood: {line}")
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    if not subckts:
        raise NetlistError(f"{path}: no subcircuit")
    return subckts


def read_subckt(path, name=None):
    subckts = read_subckts(path)
    if name is None:
        if len(subckts) != 1:
            raise NetlistError(f"{path}: {len(subckts)} subcircuits, name one")
        return next(iter(subckts.values()))
    if name not in subckts:
        raise NetlistError(f"{path}: no subcircuit {name}")
    return subckts[name]


def shorted(subckt):
    """The same subcircuit with every resistor shorted, each node merged into its net."""
    for a, b, _ in subckt.resistors:
        if net_of(a) != net_of(b):
            raise NetlistError(f"{subckt.name}: a resistor joins {a} and {b}, two nets")
    devices = [Device(device.name, [net_of(node) for node in device.nodes], device.model,
                      dict(device.params)) for device in subckt.devices]
    capacitors = [(net_of(a), net_of(b), farads) for a, b, farads in subckt.capacitors
                  if net_of(a) != net_of(b)]
    return Subckt(subckt.name, list(subckt.ports), devices, [], capacitors)


def without_terminals(subckt):
    """The same subcircuit with the resistors that Magic puts at device terminals shorted, so
    that only the drawn wiring's resistance is left. Magic lumps a terminal's contacts and its
    diffusion or poly at one node, and ends each such resistor on the terminal itself."""
    terminals = {node for device in subckt.devices for node in device.nodes}
    ports = set(subckt.ports)
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for a, b, _ in subckt.resistors:
        if a in terminals or b in terminals:
            first, second = root(a), root(b)
            if first == second:
                continue
            # a port, then a wiring node, names what the two become
            keep, drop = sorted((first, second), key=lambda node: (node not in ports, node in terminals))
            parent[drop] = keep
    devices = [Device(device.name, [root(node) for node in device.nodes], device.model,
                      dict(device.params)) for device in subckt.devices]
    resistors = [(root(a), root(b), ohms) for a, b, ohms in subckt.resistors if root(a) != root(b)]
    capacitors = [(root(a), root(b), farads) for a, b, farads in subckt.capacitors if root(a) != root(b)]
    return Subckt(subckt.name, list(subckt.ports), devices, resistors, capacitors)


def net_capacitance(subckt):
    """Wiring capacitance on each net in farads: every capacitor that has one end on it."""
    totals = {}
    for a, b, farads in subckt.capacitors:
        first, second = net_of(a), net_of(b)
        if first == second:
            continue
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + farads
    return totals


def anchor(subckt, net):
    """The node that stands for a whole net: the net's own node where it has one, else its
    lowest-numbered device terminal. Magic's plain netlist names an unlabelled net a_X_Y#, and
    its network the same net's nodes a_X_Y.tN."""
    nodes = subckt.nodes()
    for name in (net, net.rstrip("#")):
        if name in nodes:
            return name
    bare = net.rstrip("#")
    members = sorted((node for node in nodes if net_of(node) == bare and node != bare),
                     key=lambda node: (SUFFIX.search(node).group(1) != "t",
                                       int(SUFFIX.search(node).group(2))))
    if not members:
        raise NetlistError(f"{subckt.name}: no node of net {net}")
    return members[0]


def with_capacitors(subckt, plain):
    """The resistance network with the capacitors of Magic's plain extraction in place of its
    own, each on its net's anchor node."""
    capacitors = [(anchor(subckt, a), anchor(subckt, b), farads) for a, b, farads in plain.capacitors]
    return Subckt(subckt.name, list(subckt.ports), list(subckt.devices),
                  list(subckt.resistors), capacitors)


def with_ports(subckt, name, ports):
    """The subcircuit under another name, its ports in the order given."""
    if sorted(subckt.ports) != sorted(ports):
        raise NetlistError(f"{subckt.name} has ports {' '.join(subckt.ports)}, "
                           f"expected {' '.join(ports)}")
    return Subckt(name, list(ports), subckt.devices, subckt.resistors, subckt.capacitors)


def spice_node(node):
    """ngspice reads a dot in a node name inside a subcircuit as a level of hierarchy."""
    return node.replace(".", "__")


def write(subckt, path, title):
    lines = [f"* {title}", f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    lines += [device.line(spice_node) for device in subckt.devices]
    for number, (a, b, ohms) in enumerate(subckt.resistors):
        lines.append(f"R{number} {spice_node(a)} {spice_node(b)} {ohms:.6g}")
    for number, (a, b, farads) in enumerate(subckt.capacitors):
        lines.append(f"C{number} {spice_node(a)} {spice_node(b)} {farads * 1e15:.6g}f")
    lines.append(f".ends {subckt.name}")
    Path(path).write_text("\n".join(lines) + "\n")
