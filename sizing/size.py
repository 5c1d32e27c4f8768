import json
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, fsolve, linprog, minimize_scalar

from . import SizingError
from .biquad import (GROUND, Network, SmallSignalMos, f0_ideal, load_current, measure_bandpass,
                     node_b_conductance, q_ideal)
from .data import read_resistor
from .fit import load_caps, load_fit
from .kit import CORNERS

DESIGN_FILE = Path(__file__).with_name("design.toml")
CROSSINGS = ("ss_low_cold", "ss_low_hot", "ff_high_cold", "ff_high_hot", "ff_low_cold",
             "ff_low_hot")
ALL_CORNERS = ("tt", "tt_hot", "fast_cold", "fast_hot", "slow_cold", "slow_hot") + CROSSINGS
SLOW_CORNERS = ("slow_cold", "slow_hot")
HOT_LINE_CORNERS = ("ss_low_hot",)
STACK = ("M1", "M1C", "M2", "M2C")
FINGER_WIDTH = 10.0
RESISTOR = "res_high_po_0p35"
SIGNAL_LINES = ("VG2", "VC1", "VC2")
LINE_NAMES = {"VG2": "G2", "VC1": "C1", "VC2": "C2"}
LINE_GATES = {"VG2": ("M2", "MBP"), "VC1": ("M1C", "MLPC"), "VC2": ("M2C", "MBPC")}


@dataclass
class Size:
    model: str
    w: float
    l: float
    units: int = 1
    nf: int = 1

    @property
    def total_w(self):
        return self.w * self.units

    @property
    def finger(self):
        return self.w / self.nf

    def junction_scale(self):
        """Drain area against a single finger of the same width, as the kit's symbols draw it."""
        return int((self.nf + 1) / 2) / self.nf


@dataclass
class DeviceOp:
    current: float
    vgs: float
    vds: float
    vsb: float = 0.0
    values: dict = field(default_factory=dict)


def load_design(path=DESIGN_FILE):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def grid(value, step=0.01):
    return round(round(value / step) * step, 6)


def vdsat(op):
    return op.values["vdsat"]


class Core:
    def __init__(self, sweeps, design=None):
        self.sweeps = str(sweeps)
        self.design = design or load_design()
        bias = self.design["bias"]
        self.k = int(bias["k"])
        self.m = float(bias["m"])
        self.resistor_tt = None
        self.scales = {}

    def fit(self, model, corner):
        return load_fit(self.sweeps, model, CORNERS[corner].sweep_set)

    def caps_table(self, corner):
        return load_caps(self.sweeps, CORNERS[corner].sweep_set)

    def resistance(self, corner):
        """Sheet resistance of a res_high_po strip's body."""
        return read_resistor(self.sweeps, CORNERS[corner].sweep_set)[1]

    def line_resistance(self, corner, length):
        heads, sheet = read_resistor(self.sweeps, CORNERS[corner].sweep_set)
        return heads + sheet * length / self.design["reference"]["resistor_width"]

    # corner currents from the beta multiplier

    def reference_current(self, corner, resistance):
        ref = self.design["reference"]
        fit = self.fit(ref["model"], corner)
        length, width, ratio = ref["l"], ref["w"], ref["ratio"]

        def loop_error(current):
            vgs_a = fit.vgs_for_current(current / width, length, 0.6)
            drop = current * resistance
            vgs_b = fit.vgs_for_current(current / (ratio * width), length, 0.6, min(drop, 0.8))
            return vgs_a - vgs_b - drop

        return brentq(loop_error, 0.5e-6, 60e-6, xtol=1e-12)

    def reference_resistance(self):
        if self.resistor_tt is None:
            ref = self.design["reference"]
            fit = self.fit(ref["model"], "tt")
            length, width, ratio, current = ref["l"], ref["w"], ref["ratio"], ref["current"]

            def loop_error(resistance):
                drop = current * resistance
                vgs_a = fit.vgs_for_current(current / width, length, 0.6)
                vgs_b = fit.vgs_for_current(current / (ratio * width), length, 0.6, min(drop, 0.8))
                return vgs_a - vgs_b - drop

            self.resistor_tt = brentq(loop_error, 100.0, 100e3, xtol=1e-3)
        return self.resistor_tt

    def current_scale(self, corner):
        if corner == "tt":
            return 1.0
        if corner not in self.scales:
            resistance = self.reference_resistance() * self.resistance_ratio(corner)
            self.scales[corner] = (self.reference_current(corner, resistance)
                                   / self.design["reference"]["current"])
        return self.scales[corner]

    # DC operating point

    def currents(self, i_mb1, i_mb2):
        i_m1 = (1 + self.k) * i_mb1 + i_mb2
        return {"M1": i_m1, "M1C": i_m1, "M2": i_mb1, "M2C": i_mb1, "MB1": i_mb1, "MB2": i_mb2,
                "MBP": self.k * i_mb1, "MBPC": self.k * i_mb1,
                "MLP": self.m * i_m1, "MLPC": self.m * i_m1}

    def nominal_currents(self, scale):
        bias = self.design["bias"]
        return self.currents(bias["i_mb1"] * scale, bias["i_mb2"] * scale)

    def device_op(self, size, corner, current, vds, vsb, vgs=None):
        fit = self.fit(size.model, corner)
        if vgs is None:
            vgs = fit.vgs_for_current(current / size.total_w, size.l, vds, vsb, width=size.finger)
        op = DeviceOp(current, vgs, vds, vsb)
        for quantity in ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdb", "csb", "ids", "cbc",
                         "vdsat"):
            op.values[quantity] = fit.value(quantity, size.total_w, size.l, vgs, vds, vsb,
                                            size.finger)
        for quantity in ("cdb", "csb"):
            op.values[quantity] *= size.junction_scale()

        # in saturation the depletion charge under the channel follows the source
        op.values["csb"] += op.values["cbc"]
        return op

    def stack_op(self, sizes, corner, scale):
        """Operating points of the four stacked devices, with the spare margin shared by weight."""
        currents = self.nominal_currents(scale)
        margin_each = self.design["targets"]["stack_half_margin"] / 2
        weights = self.design["targets"].get("spare_margin_weights", {})
        total = sum(weights.get(name, 1.0) for name in STACK)
        share = {name: weights.get(name, 1.0) / total for name in STACK}
        vds = {name: 0.15 for name in STACK}
        ops = {}
        for _ in range(6):
            nodes = self.stack_nodes(vds)
            vsb = {"M1": 0.0, "M1C": nodes["X1"], "M2": nodes["B"], "M2C": nodes["X2"]}
            ops = {name: self.device_op(sizes[name], corner, currents[name], vds[name],
                                        min(vsb[name], 0.8)) for name in STACK}
            need = {name: vdsat(ops[name]) + margin_each for name in STACK}
            margin = ops["M1"].vgs - sum(need.values())
            new = {name: max(need[name] + margin * share[name], 0.05) for name in STACK}
            if max(abs(new[n] - vds[n]) for n in STACK) < 1e-4:
                vds = new
                break
            vds = new
        return ops, margin, self.stack_nodes(vds)

    @staticmethod
    def stack_nodes(vds):
        x1 = vds["M1"]
        b = x1 + vds["M1C"]
        x2 = b + vds["M2"]
        return {"X1": x1, "B": b, "X2": x2, "A": x2 + vds["M2C"]}

    def resistance_ratio(self, corner):
        if corner == "tt":
            return 1.0
        return self.resistance(corner) / self.resistance("tt")

    def sheet_resistance(self):
        """Ohms per um of length of a 0.35 um res_high_po strip's body at tt."""
        return self.resistance("tt") / self.design["reference"]["resistor_width"]

    def mirror_currents(self, sizes, corner, scale, vdd, nodes):
        """MB1 and MB2 currents from the VPB diode, with the channel-length modulation of each.

        MNPB is a copy of MREF, a diode, so it carries the reference current, moved by the
        unit's output conductance from MREF's VDS to its own.
        """
        ref = self.design["reference"]
        line = self.design["lines"]["VPB"]
        nfet = self.fit(ref["model"], corner)
        pfet = self.fit(sizes["MB1"].model, corner)
        density = ref["current"] * scale / ref["w"]
        vbn = 0.7
        for _ in range(4):
            vbn = nfet.vgs_for_current(density, ref["l"], vbn)
        vpb_gate = 1.0
        current = line["current"] * scale
        for _ in range(4):
            current = ref["w"] * nfet.per_um("ids", ref["l"], vbn, vdd - vpb_gate)[0]
            vpb_gate = pfet.vgs_for_current(current / line["diode_w"], line["diode_l"], vpb_gate)
        mirrored = {}
        for name, node in (("MB1", "A"), ("MB2", "B")):
            size = sizes[name]
            mirrored[name] = size.total_w * pfet.per_um("ids", size.l, vpb_gate,
                                                        vdd - nodes[node])[0]
        return mirrored["MB1"], mirrored["MB2"], vpb_gate

    def vbp_gate(self, corner, scale):
        """Source-gate voltage of VBP's diode, which every line source shares."""
        fit = self.fit("pfet_01v8", corner)
        reference = self.design["reference"]
        density = reference["vbp_density"] * scale
        vsg = 1.0
        for _ in range(4):
            vsg = fit.vgs_for_current(density, reference["source_l"], vsg,
                                      width=reference["vbp_width"])
        return vsg

    def line_op(self, sizes, corner, scale, vdd, name):
        """Replica, source and resistor of one gate line: its voltage and its devices' points.

        The line source is a pfet on VBP, which leaves saturation at the hot crossings, so the
        line current is solved on the source's own curve rather than taken as its nominal value.
        """
        suffix = LINE_NAMES[name]
        resistance = self.line_resistance(corner, sizes["R" + suffix].l)
        replica = sizes["MR" + suffix]
        source = sizes["MS" + suffix]
        fit = self.fit(replica.model, corner)
        source_fit = self.fit(source.model, corner)
        vsg = self.vbp_gate(corner, scale)

        def line_voltage(current):
            vgs = 0.8
            for _ in range(4):
                vgs = fit.vgs_for_current(current / replica.total_w, replica.l, vgs,
                                          min(current * resistance, 0.8), width=replica.finger)
            return current * resistance + vgs, vgs

        def error(current):
            headroom = max(vdd - line_voltage(current)[0], 0.0)
            return source.total_w * source_fit.per_um("ids", source.l, vsg, headroom,
                                                      width=source.finger)[0] - current

        nominal = self.design["lines"][name]["current"] * scale
        current = brentq(error, 0.2 * nominal, 1.5 * nominal, xtol=1e-10)
        voltage, vgs = line_voltage(current)
        source_node = current * resistance
        ops = {"MR" + suffix: self.device_op(replica, corner, current, vgs,
                                             min(source_node, 0.8), vgs=vgs),
               "MS" + suffix: self.device_op(source, corner, current, vdd - voltage, 0.0,
                                             vgs=vsg)}
        return voltage, resistance, ops

    def operating_point(self, sizes, corner):
        """DC point with the source nodes set by the gate lines and the currents by the mirrors."""
        scale = self.current_scale(corner)
        vdd = CORNERS[corner].vdd
        lines, resistances, line_ops = {}, {}, {}
        for name in SIGNAL_LINES:
            lines[name], resistances[name], ops = self.line_op(sizes, corner, scale, vdd, name)
            line_ops.update(ops)

        nodes = {"X1": 0.2, "B": 0.35, "X2": 0.6, "A": 0.85}
        currents = self.nominal_currents(scale)
        ops = {}
        for _ in range(12):
            i_mb1, i_mb2, vpb_gate = self.mirror_currents(sizes, corner, scale, vdd, nodes)
            currents = self.currents(i_mb1, i_mb2)
            ops["M1"] = self.device_op(sizes["M1"], corner, currents["M1"], nodes["X1"], 0.0)
            for name, gate, source, drain in (("M1C", "VC1", "X1", "B"), ("M2", "VG2", "B", "X2"),
                                              ("M2C", "VC2", "X2", "A")):
                vsb = min(max(nodes[source], 0.0), 0.8)
                ops[name] = self.device_op(sizes[name], corner, currents[name],
                                           max(nodes[drain] - nodes[source], 0.0), vsb)
            new = {"A": ops["M1"].vgs, "X1": lines["VC1"] - ops["M1C"].vgs,
                   "B": lines["VG2"] - ops["M2"].vgs, "X2": lines["VC2"] - ops["M2C"].vgs}
            change = max(abs(new[n] - nodes[n]) for n in nodes)
            nodes = new
            if change < 1e-5:
                break
        ops["M1"] = self.device_op(sizes["M1"], corner, currents["M1"], nodes["X1"], 0.0)
        for name, source, drain in (("M1C", "X1", "B"), ("M2", "B", "X2"), ("M2C", "X2", "A")):
            ops[name] = self.device_op(sizes[name], corner, currents[name],
                                       max(nodes[drain] - nodes[source], 0.0),
                                       min(max(nodes[source], 0.0), 0.8))
        halves = {"lower": nodes["B"] - vdsat(ops["M1"]) - vdsat(ops["M1C"]),
                  "upper": nodes["A"] - nodes["B"] - vdsat(ops["M2"]) - vdsat(ops["M2C"])}
        saturation = {n: ops[n].vds - vdsat(ops[n]) for n in STACK}

        # copies share the gate, source and cascode node of their originals
        ops["MLP"] = self.device_op(sizes["MLP"], corner, currents["MLP"], ops["M1"].vds, 0.0,
                                    vgs=ops["M1"].vgs)
        ops["MBP"] = self.device_op(sizes["MBP"], corner, currents["MBP"], ops["M2"].vds,
                                    ops["M2"].vsb, vgs=ops["M2"].vgs)
        ops["MLPC"] = self.device_op(sizes["MLPC"], corner, currents["MLPC"], 0.4,
                                     min(nodes["X1"], 0.8))
        ops["MBPC"] = self.device_op(sizes["MBPC"], corner, currents["MBPC"], 0.4,
                                     min(nodes["X2"], 0.8))
        ops["MB1"] = self.device_op(sizes["MB1"], corner, currents["MB1"], vdd - nodes["A"], 0.0,
                                    vgs=vpb_gate)
        ops["MB2"] = self.device_op(sizes["MB2"], corner, currents["MB2"], vdd - nodes["B"], 0.0,
                                    vgs=vpb_gate)
        ops.update(line_ops)
        for name, current in (("LBP", currents["MBP"]), ("LLP", currents["MLP"])):
            load = self.load_size()
            fit = self.fit(load.model, corner)
            vgs = fit.vgs_for_current(current / load.total_w, load.l, 0.7)
            ops[name] = self.device_op(load, corner, current, vgs, 0.0, vgs=vgs)
        return {"corner": corner, "scale": scale, "vdd": vdd, "ops": ops, "halves": halves,
                "saturation": saturation, "nodes": nodes, "lines": lines,
                "resistances": resistances}

    def load_size(self):
        load = self.design["load"]
        return Size(load["model"], load["w"], load["l"])

    # capacitor devices

    def cap_device_value(self, name, size, point):
        """Capacitance that a capacitor device puts on its node, from its own table."""
        voltage = {"CA": point["nodes"]["A"], "CB": point["nodes"]["B"],
                   "CG": point["lines"]["VG2"]}[name]
        return self.caps_table(point["corner"]).value(size.model, size.l, size.total_w, voltage)

    # small-signal network

    def network(self, sizes, point, caps=None):
        ops = point["ops"]
        net = Network(["A", "B", "X1", "X2", "G2", "XP", "XL", "BP", "LP", "C1", "C2",
                       "SG2", "SC1", "SC2"])
        wiring = {
            "M1": ("X1", "A", GROUND), "M1C": ("B", "C1", "X1"),
            "M2": ("X2", "G2", "B"), "M2C": ("A", "C2", "X2"),
            "MBP": ("XP", "G2", "B"), "MBPC": ("BP", "C2", "XP"),
            "MLP": ("XL", "A", GROUND), "MLPC": ("LP", "C1", "XL"),
            "MB1": ("A", GROUND, GROUND), "MB2": ("B", GROUND, GROUND),
            "LBP": ("BP", "BP", GROUND), "LLP": ("LP", "LP", GROUND),
            "MRG2": ("G2", "G2", "SG2"), "MRC1": ("C1", "C1", "SC1"),
            "MRC2": ("C2", "C2", "SC2"),
            "MSG2": ("G2", GROUND, GROUND), "MSC1": ("C1", GROUND, GROUND),
            "MSC2": ("C2", GROUND, GROUND),
        }
        for name, (d, g, s) in wiring.items():
            net.mos(small_signal(name, ops[name], d, g, s))
        for name in SIGNAL_LINES:
            net.conductance("S" + LINE_NAMES[name], GROUND, 1 / point["resistances"][name])

        caps = caps or {name: self.cap_device_value(name, sizes[name], point)
                        for name in ("CA", "CB", "CG")}
        net.capacitor("A", GROUND, caps["CA"])
        net.capacitor("B", GROUND, caps["CB"])
        net.capacitor("G2", GROUND, caps["CG"])
        for name in ("VC1", "VC2"):
            net.capacitor(LINE_NAMES[name], GROUND, self.decoupling(sizes, point, name))
        nodes = {"A": "A", "B": "B", "G2": "G2", "VC1": "C1", "VC2": "C2"}
        for node, value in self.design["wire"].items():
            net.capacitor(nodes[node], GROUND, value)
        net.conductance("B", GROUND, 1 / self.design["targets"]["source_resistance"])
        return net

    def decoupling(self, sizes, point, name):
        size = sizes["CC" + name[-1]]
        table = self.caps_table(point["corner"])
        return table.value(size.model, size.l, size.total_w, point["lines"][name])

    def load_admittance(self, op):
        v = op.values
        return v["gm"] + v["gds"], v["cgg"] - v["cgd"] + v["cdb"]

    def response(self, sizes, point, caps=None):
        net = self.network(sizes, point, caps)
        bp = load_current(net, "BP", self.load_admittance(point["ops"]["LBP"]))
        return net, bp

    def measure(self, sizes, point, caps=None):
        net, bp = self.response(sizes, point, caps)
        f0, q, gain = measure_bandpass(bp)
        return net, f0, q, gain

    # sizing at tt

    def size_transistor(self, name, corner, current, vds, vsb):
        spec = self.design["devices"][name]
        fit = self.fit(spec["model"], corner)
        units = int(spec["units"])
        finger_width = spec.get("finger_width", FINGER_WIDTH)

        # the finger width moves the current density, so the width is solved twice more
        width = None
        for _ in range(3):
            vgs = fit.vgs_for_gm_id(spec["gm_id"], spec["l"], vds, vsb, width=width)
            density = fit.per_um("ids", spec["l"], vgs, vds, vsb, width)[0]
            total = current / density
            nf = 1 if units > 1 else max(1, int(round(total / finger_width)))
            width = total / units / nf
        return Size(spec["model"], grid(total / units), spec["l"], units, nf)

    def size_devices(self):
        currents = self.nominal_currents(1.0)
        vds = {name: 0.15 for name in STACK}
        sizes = {}
        for _ in range(6):
            nodes = self.stack_nodes(vds)
            vsb = {"M1": 0.0, "M1C": nodes["X1"], "M2": nodes["B"], "M2C": nodes["X2"]}
            for name in STACK:
                sizes[name] = self.size_transistor(name, "tt", currents[name], vds[name], vsb[name])
            self.add_fixed_devices(sizes, currents)
            ops, margin, nodes = self.stack_op(sizes, "tt", 1.0)
            new = {name: ops[name].vds for name in STACK}
            if max(abs(new[n] - vds[n]) for n in STACK) < 1e-4:
                break
            vds = new
        self.size_lines(sizes, ops, nodes)
        return sizes

    def add_fixed_devices(self, sizes, currents):
        vpb = self.design["lines"]["VPB"]
        for name in ("MB1", "MB2"):
            spec = self.design["devices"][name]
            total = currents[name] / vpb["current"] * vpb["diode_w"]
            sizes[name] = fingered(spec["model"], total, spec["l"])
        m1, m2, m1c, m2c = (sizes[n] for n in ("M1", "M2", "M1C", "M2C"))
        lp_units = int(round(m1.units * self.m))
        if abs(lp_units - m1.units * self.m) > 1e-9:
            raise SizingError(f"m = {self.m:g} is not a whole number of M1's {m1.units} units")
        sizes["MLP"] = Size(m1.model, m1.w, m1.l, lp_units)
        sizes["MBP"] = Size(m2.model, m2.w, m2.l, m2.units * self.k)
        sizes["MLPC"] = Size(m1c.model, grid(m1c.w * self.m), m1c.l, 1,
                             max(1, int(round(m1c.nf * self.m))))
        sizes["MBPC"] = Size(m2c.model, grid(m2c.w * self.k), m2c.l, 1, m2c.nf * self.k)
        for name in ("CA", "CB", "CG"):
            spec = self.design["devices"][name]
            sizes.setdefault(name, Size(spec["model"], 1.0, spec["l"], int(spec["units"])))

    def size_lines(self, sizes, ops, nodes):
        """Replicas at their device's current density and resistors that set its source node."""
        density = self.design["reference"]["vbp_density"]
        sheet = self.sheet_resistance()
        for name in SIGNAL_LINES:
            line = self.design["lines"][name]
            device = sizes[line["replica"]]
            op = ops[line["replica"]]
            suffix = LINE_NAMES[name]
            width = grid(device.total_w * line["current"] / op.current)
            sizes["MR" + suffix] = Size(device.model, width, device.l)
            sizes["MS" + suffix] = fingered("pfet_01v8", line["current"] / density,
                                            self.design["reference"]["source_l"])
            heads = self.line_resistance("tt", 0.0)
            sizes["R" + suffix] = Size(RESISTOR, self.design["reference"]["resistor_width"],
                                       grid((nodes[line["node"]] / line["current"] - heads)
                                            / sheet))
            if "decoupling_units" in line:
                sizes["CC" + suffix[-1]] = Size("nfet_01v8", line["decoupling_w"],
                                                line["decoupling_l"], line["decoupling_units"])
        vpb = self.design["lines"]["VPB"]
        sizes["MNPB"] = Size(self.design["reference"]["model"], vpb["sink_w"], vpb["sink_l"], 1,
                             vpb["sink_nf"])
        sizes["MPB"] = Size(sizes["MB1"].model, vpb["diode_w"], vpb["diode_l"])

    def vg2_capacitance(self, point, f0):
        """Smallest CG that holds VG2 under the set share of the pair's impedance at f0."""
        ops = point["ops"]
        pair = ops["M2"].values["cgs"] + ops["MBP"].values["cgs"]
        ratio = self.design["targets"]["vg2_impedance_design"]
        omega = 2 * np.pi * f0
        g_driver = 1 / self.vg2_driver_resistance(point)
        need = (omega * pair / ratio) ** 2 - g_driver ** 2
        return float(np.sqrt(max(need, 0.0)) / omega)

    @staticmethod
    def vg2_driver_resistance(point):
        """Diode replica over its resistor, seen from VG2."""
        replica = point["ops"]["MRG2"].values
        resistance = point["resistances"]["VG2"]
        return (1 + (replica["gm"] + replica["gmbs"]) * resistance) / replica["gm"]

    def solve_caps(self, sizes, point):
        targets = self.design["targets"]
        f0_target, q_target = targets["f0"] / targets["extracted_f0_ratio"], targets["q"]
        cg = self.vg2_capacitance(point, f0_target)

        def error(x):
            caps = {"CA": x[0] * 1e-12, "CB": x[1] * 1e-12, "CG": cg}
            _, f0, q, _ = self.measure(sizes, point, caps)
            return [f0 / f0_target - 1, q / q_target - 1]

        # start from the ideal loop, less the parasitics already at A and B
        ops = point["ops"]
        gm1 = ops["M1"].values["gm"]
        gs2 = ops["M2"].values["gm"] + ops["M2"].values["gmbs"]
        g_b = node_b_conductance(gs2, self.k, 1 / targets["source_resistance"])
        omega = 2 * np.pi * f0_target
        ratio = (q_target * g_b) ** 2 / (gm1 * gs2)
        c1 = np.sqrt(gm1 * gs2 / omega ** 2 / ratio)
        net = self.network(sizes, point, {"CA": 0.0, "CB": 0.0, "CG": cg})
        start = [max(c1 - net.node_capacitance("A"), 0.01e-12) * 1e12,
                 max(c1 * ratio - net.node_capacitance("B"), 0.01e-12) * 1e12]
        solution, info, status, message = fsolve(error, start, full_output=True, xtol=1e-9)
        # With another BLAS build fsolve can stall a hair from the root and say so; a solution
        # within 1e-6 of f0 and Q is taken all the same.
        if status != 1 and max(abs(value) for value in info["fvec"]) < 1e-6:
            status = 1
        if status != 1 or min(solution) <= 0:
            raise SizingError(f"no capacitor values meet f0 and Q ({message.strip()})")
        return {"CA": solution[0] * 1e-12, "CB": solution[1] * 1e-12, "CG": cg}

    def size_caps(self, sizes, point, caps):
        for name, value in caps.items():
            size = sizes[name]
            nf, w = 1, FINGER_WIDTH
            for _ in range(3):
                per_um = self.cap_device_value(name, Size(size.model, w, size.l, 1, nf), point) / w
                w = value / per_um / size.units
                nf = max(1, int(round(w / FINGER_WIDTH))) if size.units == 1 else 1

            # CG is a lower bound, so it rounds up
            w = grid(np.ceil(w / 0.01 - 1e-9) * 0.01) if name == "CG" else grid(w)
            sizes[name] = Size(size.model, w, size.l, size.units, nf)

    def place_lines(self, sizes, rounds=6, step=0.06):
        """Line resistors that maximise the smallest VDS - VDSsat of the four stacked devices
        over every corner and crossing, with each half held to its own rule.

        X1, B and X2 move at tt, each corner follows in proportion to its line current times R,
        and a small linear program picks the move. VG2, VC1 and VC2 keep the line headroom at
        slow.
        """
        sheet = self.sheet_resistance()
        targets = self.design["targets"]
        need = targets["stack_half_margin"] + targets["stack_half_allowance"]
        for _ in range(rounds):
            points = [self.operating_point(sizes, corner) for corner in ALL_CORNERS]

            # variables dX1, dB, dX2, t: maximise t with every device margin at least t
            rows, bounds = [], []
            for point in points:
                follow = point["scale"] * self.resistance_ratio(point["corner"])
                sat, halves = point["saturation"], point["halves"]
                for gradient, value, weight in (
                        ((1, 0, 0), sat["M1"], 1.0), ((-1, 1, 0), sat["M1C"], 1.0),
                        ((0, -1, 1), sat["M2"], 1.0), ((0, 0, -1), sat["M2C"], 1.0),
                        ((0, 1, 0), halves["lower"] - need, 0.0),
                        ((0, -1, 0), halves["upper"] - need, 0.0)):
                    rows.append([-follow * g for g in gradient] + [weight])
                    bounds.append(value)
            rooms = {self.design["lines"][name]["node"]: self.line_room(points, name,
                                                                        targets["line_headroom"])
                     for name in SIGNAL_LINES}
            limits = [(-step, min(step, rooms[node])) for node in ("X1", "B", "X2")]
            result = linprog([0, 0, 0, -1], A_ub=rows, b_ub=bounds,
                             bounds=limits + [(None, None)], method="highs")
            if result.status != 0:
                raise SizingError(f"stack placement failed ({result.message})")
            shift = dict(zip(("X1", "B", "X2"), result.x[:3]))

            # X1 moves M1 and M1C only, so it splits the lower half evenly between them
            follows = [p["scale"] * self.resistance_ratio(p["corner"]) for p in points]
            m1_error = targets["stack_m1_allowance"]

            def lower_pair(move):
                return min(min(p["saturation"]["M1"] - m1_error + f * move,
                               p["saturation"]["M1C"] + f * (shift["B"] - move))
                           for p, f in zip(points, follows))

            best = minimize_scalar(lambda move: -lower_pair(move), method="bounded",
                                   bounds=(-step, min(step, rooms["X1"])))
            shift["X1"] = float(best.x)
            for name in SIGNAL_LINES:
                line = self.design["lines"][name]
                resistor = sizes["R" + LINE_NAMES[name]]
                length = resistor.l + shift[line["node"]] / (line["current"] * sheet)
                sizes["R" + LINE_NAMES[name]] = Size(resistor.model, resistor.w, grid(length),
                                                     resistor.units, resistor.nf)
            if max(abs(v) for v in shift.values()) < 2e-3:
                break

    def line_room(self, points, name, headroom):
        """How far a line's node can rise at tt before the line comes within the headroom of
        VDD at slow, or within its source's own room at the hot crossing with low R."""
        room = []
        for point in points:
            corner = point["corner"]
            if corner in SLOW_CORNERS:
                need = headroom
            elif corner in HOT_LINE_CORNERS:
                need = self.design["targets"]["line_headroom_hot"]
            else:
                continue
            follow = point["scale"] * self.resistance_ratio(corner)
            room.append((point["vdd"] - point["lines"][name] - need) / follow)
        return min(room)

    def size(self):
        sizes = self.size_devices()
        self.place_lines(sizes)
        point = self.operating_point(sizes, "tt")
        caps = self.solve_caps(sizes, point)
        self.size_caps(sizes, point, caps)
        return sizes, caps

    # figures at a corner

    def bp_output_room(self, sizes, point):
        """VDS - VDSsat of the BP copy and its cascode, with BP held by the standard load.

        The cascode's source follows its own VGS, which rises as it nears triode, so it is
        solved with damping rather than taken from M2C.
        """
        ops, corner = point["ops"], point["corner"]
        cascode, copy = sizes["MBPC"], sizes["MBP"]
        fit = self.fit(cascode.model, corner)
        v_bp = point["vdd"] - ops["LBP"].vgs
        v_b = point["nodes"]["B"]
        current = ops["MBPC"].current
        source = point["nodes"]["X2"]
        for _ in range(12):
            vsb = min(max(source, 0.0), 0.8)
            vgs = fit.vgs_for_current(current / cascode.total_w, cascode.l, max(v_bp - source, 0.0),
                                      vsb, width=cascode.finger)
            source = 0.5 * source + 0.5 * (point["lines"]["VC2"] - vgs)
        copy_op = self.device_op(copy, corner, ops["MBP"].current, max(source - v_b, 0.0),
                                 min(max(v_b, 0.0), 0.8), vgs=ops["M2"].vgs)
        cascode_op = self.device_op(cascode, corner, current, max(v_bp - source, 0.0),
                                    min(max(source, 0.0), 0.8), vgs=vgs)
        return {"MBP": copy_op.vds - vdsat(copy_op), "MBPC": cascode_op.vds - vdsat(cascode_op)}

    def evaluate(self, sizes, corner):
        targets = self.design["targets"]
        point = self.operating_point(sizes, corner)
        ops = point["ops"]
        net, bp = self.response(sizes, point)
        f0, q, gain = measure_bandpass(bp)
        state = net.solve(f0, {"B": 1.0})
        peak = targets["input_peak"]
        v_b = abs(state["B"]) * peak
        v_a = abs(state["A"]) * peak

        fit2 = self.fit(sizes["M2"].model, corner)
        pair_w = sizes["M2"].total_w + sizes["MBP"].total_w
        m2 = ops["M2"]

        def pair_current(deltas):
            return np.array([pair_w * fit2.per_um("ids", sizes["M2"].l, m2.vgs - delta,
                                                  m2.vds - delta, min(m2.vsb + delta, 0.8))[0]
                             for delta in deltas])

        hd2_pair = harmonic_db(pair_current, v_b)
        fit1 = self.fit(sizes["M1"].model, corner)
        m1 = ops["M1"]

        def m1_current(delta):
            return sizes["M1"].total_w * fit1.per_um("ids", sizes["M1"].l, m1.vgs + delta, m1.vds)

        hd2_m1 = harmonic_db(m1_current, v_a)
        gm1 = m1.values["gm"]
        gs2 = m2.values["gm"] + m2.values["gmbs"]
        g_b = node_b_conductance(gs2, self.k, 1 / targets["source_resistance"])
        c1 = net.node_capacitance("A")
        c2 = net.node_capacitance("B")
        junction_a = (ops["M2C"].values["cdb"] + ops["MB1"].values["cdb"]
                      + self.design["wire"].get("A", 0.0))
        junction_b = (ops["M2"].values["csb"] + ops["MBP"].values["csb"] + ops["M1C"].values["cdb"]
                      + ops["MB2"].values["cdb"] + self.design["wire"].get("B", 0.0))
        cg = self.cap_device_value("CG", sizes["CG"], point)
        pair_cgs = m2.values["cgs"] + ops["MBP"].values["cgs"]
        omega = 2 * np.pi * f0
        z_g2 = 1 / abs(1 / self.vg2_driver_resistance(point) + 1j * omega * cg)
        return {
            "corner": corner, "vdd": point["vdd"], "scale": point["scale"],
            "f0": f0, "q": q, "gain_db": 20 * np.log10(gain),
            "f0_ideal": f0_ideal(gm1, gs2, c1, c2), "q_ideal": q_ideal(gm1, gs2, c1, c2, g_b),
            "gm1": gm1, "gs2": gs2, "gb": g_b, "c1": c1, "c2": c2,
            "halves": point["halves"], "saturation": point["saturation"],
            "nodes": point["nodes"], "lines": point["lines"],
            "line_headroom": point["vdd"] - max(point["lines"].values()),
            "i_m1": m1.current, "v_b": v_b, "v_a": v_a,
            "hd2_pair_db": hd2_pair, "hd2_m1_db": hd2_m1,
            "hd2_db": in_phase_db(hd2_pair, hd2_m1),
            "hd2_pair_rule_db": 20 * np.log10(0.15 * peak / (ops["M2"].current + ops["MBP"].current)),
            "parasitic_share_a": junction_a / c1, "parasitic_share_b": junction_b / c2,
            "vg2_ratio": z_g2 * omega * pair_cgs,
            "cascode_pole": cascode_pole(ops),
            "vdsat": {name: vdsat(ops[name]) for name in STACK},
            "vgs": {name: ops[name].vgs for name in ops},
            "bp_room": self.bp_output_room(sizes, point),
        }


def fingered(model, total, length):
    nf = max(1, int(round(total / FINGER_WIDTH)))
    return Size(model, grid(total), length, 1, nf)


def small_signal(name, op, d, g, s):
    v = op.values
    cgb = max(v["cgg"] - v["cgs"] - v["cgd"], 0.0)
    return SmallSignalMos(name, d=d, g=g, s=s, b=GROUND, gm=v["gm"], gds=v["gds"], gmb=v["gmbs"],
                          cgs=v["cgs"], cgd=v["cgd"], cgb=cgb, cdb=v["cdb"], csb=v["csb"])


def harmonic_db(transfer, amplitude, points=64):
    """Second harmonic against the fundamental of transfer(amplitude * cos(theta))."""
    theta = 2 * np.pi * np.arange(points) / points
    spectrum = np.fft.rfft(transfer(amplitude * np.cos(theta)))
    return float(20 * np.log10(abs(spectrum[2]) / abs(spectrum[1])))


def in_phase_db(*levels):
    """Harmonics added as if in phase, which the simulated THD has followed within 1.5 dB."""
    return float(20 * np.log10(sum(10 ** (level / 20) for level in levels)))


def cascode_pole(ops):
    """Pole of M1C's source node, the lower of the two cascode nodes in the loop."""
    poles = []
    for lower, upper in (("M1", "M1C"), ("M2", "M2C")):
        c = (ops[upper].values["cgs"] + ops[upper].values["csb"] + ops[lower].values["cdb"]
             + ops[lower].values["cgd"])
        g = ops[upper].values["gm"] + ops[upper].values["gmbs"] + ops[upper].values["gds"]
        poles.append(g / (2 * np.pi * c))
    return min(poles)


SUFFIXED = ("M1", "M2", "MBP", "MLP", "CA", "CB", "CG", "CC1", "CC2")
CELL = {"MBP": "outputs", "MBPC": "outputs", "MLP": "outputs", "MLPC": "outputs",
        "MRG2": "bias_mirror", "MRC1": "bias_mirror", "MRC2": "bias_mirror",
        "MSG2": "bias_mirror", "MSC1": "bias_mirror", "MSC2": "bias_mirror",
        "RG2": "bias_mirror", "RC1": "bias_mirror", "RC2": "bias_mirror",
        "CC1": "bias_mirror", "CC2": "bias_mirror", "MNPB": "bias_mirror", "MPB": "bias_mirror"}


def instance_names(name, size):
    if name in SUFFIXED:
        return [f"{name}_{i}" for i in range(1, size.units + 1)]
    return [name]


def size_reasons(core, sizes, caps, point):
    ops = point["ops"]
    reasons = {}
    for name in ("M1", "M2", "M1C", "M2C", "MLP", "MBP", "MLPC", "MBPC"):
        op = ops[name]
        reasons[name] = f"gm/Id {op.values['gm'] / op.current:.1f} at {op.current * 1e6:.0f} uA"
    for name in ("MB1", "MB2"):
        density = ops[name].current / sizes[name].total_w
        reasons[name] = f"{ops[name].current * 1e6:.0f} uA at {density * 1e6:.2f} uA/um"
    ratio = core.design["targets"]["vg2_impedance_design"]
    reasons["CA"] = f"{caps['CA'] * 1e15:.0f} fF, C1 for f0 and Q"
    reasons["CB"] = f"{caps['CB'] * 1e15:.0f} fF, C2 for f0 and Q, in accumulation"
    reasons["CG"] = f"{caps['CG'] * 1e15:.0f} fF, VG2 at {ratio * 100:.0f}% of pair"
    for name in SIGNAL_LINES:
        line = core.design["lines"][name]
        suffix = LINE_NAMES[name]
        current = line["current"] * 1e6
        reasons["MR" + suffix] = f"{line['replica']} density, {current:.0f} uA"
        reasons["MS" + suffix] = f"{current:.0f} uA from VBP"
        reasons["R" + suffix] = (f"V({line['node']}) {point['nodes'][line['node']]:.2f} V "
                                 f"at {current:.0f} uA")
    for name in ("VC1", "VC2"):
        value = core.decoupling(sizes, point, name)
        reasons["CC" + name[-1]] = f"{name} AC ground, {value * 1e15:.0f} fF in all"
    vpb = core.design["lines"]["VPB"]
    reasons["MNPB"] = f"copy of MREF on VBN, {vpb['current'] * 1e6:.0f} uA"
    reasons["MPB"] = f"VPB diode, {vpb['current'] / vpb['diode_w'] * 1e6:.2f} uA/um as MB1"
    return reasons


def sizes_document(core, sizes, caps, results):
    point = core.operating_point(sizes, "tt")
    reasons = size_reasons(core, sizes, caps, point)
    devices = {}
    for name, size in sizes.items():
        devices[name] = {
            "cell": CELL.get(name, "core"), "model": size.model, "w": size.w, "l": size.l,
            "nf": size.nf, "units": size.units, "instances": instance_names(name, size),
            "reason": reasons[name],
        }

        # the resistor symbol has a fixed width and no fingers
        if size.model == RESISTOR:
            del devices[name]["w"], devices[name]["nf"]
    bias = core.design["bias"]
    return {
        "targets": {"f0_hz": core.design["targets"]["f0"], "q": core.design["targets"]["q"]},
        "bias_tt": {"i_mb1": bias["i_mb1"], "i_mb2": bias["i_mb2"], "k": core.k, "m": core.m,
                    "vg2_driver_ohm": round(core.vg2_driver_resistance(point))},
        "devices": devices,
        "lines_tt": {k: round(v, 4) for k, v in point["lines"].items()},
        "nodes_tt": {k: round(v, 4) for k, v in point["nodes"].items()},
        "corners": {r["corner"]: {
            "f0_hz": r["f0"], "q": r["q"], "bp_gain_db": r["gain_db"],
            "lower_half_v": r["halves"]["lower"], "upper_half_v": r["halves"]["upper"],
            "hd2_pair_dbc": r["hd2_pair_db"], "hd2_m1_dbc": r["hd2_m1_db"],
            "line_headroom_v": r["line_headroom"],
        } for r in results},
    }


def check_rows(core, results):
    targets = core.design["targets"]
    by_corner = {r["corner"]: r for r in results}
    tt = by_corner["tt"]
    expected = tt["f0"] * targets["extracted_f0_ratio"]
    rows = [("f0 at tt within 4% of target, as the extracted layout will run",
             abs(expected / targets["f0"] - 1) <= 0.04,
             f"{expected / 1e6:.1f} MHz ({tt['f0'] / 1e6:.1f} MHz in the model)")]
    spread = [r["f0"] / tt["f0"] - 1 for r in results if r["corner"] not in CROSSINGS]
    rows.append(("f0 within 20% of tt at every corner", max(abs(s) for s in spread) <= 0.2,
                 f"{min(spread) * 100:+.1f}% to {max(spread) * 100:+.1f}%"))
    qs = [r["q"] for r in results]
    rows.append(("Q within 1.0 +/- 0.15 at every corner and crossing",
                 all(abs(q - 1) <= 0.15 for q in qs), f"{min(qs):.3f} to {max(qs):.3f}"))
    need = targets["stack_half_margin"]
    for half, label in (("lower", "V(B) over VDSsat of M1 and M1C"),
                        ("upper", "V(A) - V(B) over VDSsat of M2 and M2C")):
        worst = min(results, key=lambda r: r["halves"][half])
        value = worst["halves"][half]
        rows.append((f"{label} at least {need * 1e3:.0f} mV at every corner and crossing",
                     value >= need, f"{value * 1e3:.0f} mV at {worst['corner']}"))
    for name in STACK:
        worst = min(results, key=lambda r: r["saturation"][name])
        value = worst["saturation"][name]
        rows.append((f"{name} saturated at every corner and crossing", value > 0,
                     f"VDS - VDSsat {value * 1e3:.0f} mV at {worst['corner']}"))
    for name in ("MBP", "MBPC"):
        worst = min(results, key=lambda r: r["bp_room"][name])
        value = worst["bp_room"][name]
        rows.append((f"{name} saturated under the standard load at every corner and crossing",
                     value > 0, f"VDS - VDSsat {value * 1e3:.0f} mV at {worst['corner']}"))
    worst = max(results, key=lambda r: r["hd2_db"])
    rows.append((f"HD2 of the pair and M1 under {targets['hd2_limit_db']:.1f} dBc at every corner "
                 "and crossing", worst["hd2_db"] <= targets["hd2_limit_db"],
                 f"{worst['hd2_db']:.1f} dBc at {worst['corner']}"))
    ratio = min(by_corner[c]["i_m1"] for c in SLOW_CORNERS if c in by_corner) / targets["input_peak"]
    rows.append((f"I(M1) at slow over {targets['min_current_to_peak']:.0f} times the input peak",
                 ratio >= targets["min_current_to_peak"], f"{ratio:.1f} times"))
    headroom = min(by_corner[c]["line_headroom"] for c in SLOW_CORNERS if c in by_corner)
    rows.append((f"VG2 and VC2 at least {targets['line_headroom']:.1f} V below VDD at slow",
                 headroom >= targets["line_headroom"] - 1e-4, f"{headroom:.3f} V"))
    share = max(max(r["parasitic_share_a"], r["parasitic_share_b"]) for r in results)
    rows.append(("junction and wire share of C1 and C2 under 10%", share < 0.1,
                 f"{share * 100:.1f}%"))
    vg2 = max(r["vg2_ratio"] for r in results)
    rows.append((f"VG2 impedance under {targets['vg2_impedance_ratio'] * 100:.0f}% of the pair's at f0",
                 vg2 <= targets["vg2_impedance_ratio"], f"{vg2 * 100:.1f}%"))
    return rows


def format_report(core, sizes, caps, results, document):
    lines = ["viobiq core sizing", ""]
    lines.append("Sizes (W is per unit, in um)")
    lines.append(f"{'device':8} {'cell':11} {'model':16} {'W':>8} {'L':>6} {'nf':>3} {'units':>5}  reason")
    for name, entry in document["devices"].items():
        width = f"{entry['w']:8.2f}" if "w" in entry else f"{'':8}"
        fingers = f"{entry['nf']:3d}" if "nf" in entry else f"{'':3}"
        lines.append(f"{name:8} {entry['cell']:11} {entry['model']:16} {width} "
                     f"{entry['l']:6.2f} {fingers} {entry['units']:5d}  {entry['reason']}")
    lines += ["", "Capacitor device values at tt: " + ", ".join(
        f"{k} {v * 1e15:.0f} fF" for k, v in caps.items())]
    lines.append("Line voltages at tt: " + ", ".join(
        f"{k} {v:.3f} V" for k, v in document["lines_tt"].items()))
    lines.append("Node voltages at tt: " + ", ".join(
        f"{k} {v:.3f} V" for k, v in document["nodes_tt"].items()))

    lines += ["", "Figures from the parasitic small-signal model (fits of the kit's devices)"]
    header = (f"{'corner':12} {'VDD':>5} {'temp':>4} {'I/Itt':>6} {'f0 MHz':>7} {'Q':>6} "
              f"{'BP dB':>6} {'ideal f0':>8} {'ideal Q':>7} {'HD2 pair':>8} {'HD2 M1':>7} "
              f"{'HD2':>6} {'lines V':>7} {'C1 pF':>6} {'C2 pF':>6} {'casc GHz':>8}")
    lines.append(header)
    for r in results:
        lines.append(
            f"{r['corner']:12} {r['vdd']:5.2f} {CORNERS[r['corner']].temp:4.0f} {r['scale']:6.3f} "
            f"{r['f0'] / 1e6:7.1f} {r['q']:6.3f} {r['gain_db']:6.2f} {r['f0_ideal'] / 1e6:8.1f} "
            f"{r['q_ideal']:7.3f} {r['hd2_pair_db']:8.1f} {r['hd2_m1_db']:7.1f} "
            f"{r['hd2_db']:6.1f} {r['line_headroom']:7.3f} {r['c1'] * 1e12:6.3f} "
            f"{r['c2'] * 1e12:6.3f} {r['cascode_pole'] / 1e9:8.2f}")
    lines += ["", "Stack under node A, in mV: each half's room over its two VDSsat, and VDS - VDSsat "
              "of each device and of the BP copy and its cascode"]
    lines.append(f"{'corner':12} {'V(A)':>6} {'V(B)':>6} {'lower':>6} {'upper':>6} "
                 + " ".join(f"{name:>5}" for name in STACK + ("MBP", "MBPC")))
    for r in results:
        lines.append(f"{r['corner']:12} {r['nodes']['A'] * 1e3:6.0f} {r['nodes']['B'] * 1e3:6.0f} "
                     f"{r['halves']['lower'] * 1e3:6.0f} {r['halves']['upper'] * 1e3:6.0f} "
                     + " ".join(f"{r['saturation'][name] * 1e3:5.0f}" for name in STACK) + " "
                     + " ".join(f"{r['bp_room'][name] * 1e3:5.0f}" for name in ("MBP", "MBPC")))
    lines += ["",
              "VDSsat is the model's own (BSIM vdsat), fitted from the sweeps. The BP copy's drain",
              "is VC2 less its cascode's VGS, and BP sits one load VSG below VDD. Lines is VDD less",
              "the higher of VG2 and VC2. HD2 is for a 5 uA peak input at f0, from the fitted Ids",
              "curves of the common-gate pair and of M1, and the two added in phase. I/Itt is the",
              "current of the beta multiplier against tt, with its res_high_po_0p35 resistor from",
              "the sweep. The crossings run at 1.62 V.",
              "", "Checks"]
    for label, ok, value in check_rows(core, results):
        lines.append(f"{'met ' if ok else 'MISS'}  {label}: {value}")

    return "\n".join(lines) + "\n"


def bench_levels(document):
    """The tt levels and one M2 unit, for the drawn blocks' own benches."""
    lines = document["lines_tt"]
    nodes = document["nodes_tt"]
    unit = document["devices"]["M2"]
    # literal sizes in the schematic's own form, because a size given as a parameter
    # moves the threshold by about 1 mV under HSPICE compatibility
    junctions = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
                 "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
                 "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")
    return ("* generated by sizing/size.py from its tt point; do not edit\n"
            f".param vg2_tt = {lines['VG2']} vc1_tt = {lines['VC1']} vc2_tt = {lines['VC2']}\n"
            f".param va_tt = {nodes['A']} vb_tt = {nodes['B']}\n"
            f".param m2_unit_w = {unit['w']} m2_unit_l = {unit['l']}\n"
            ".subckt m2_unit d g s b\n"
            f"xunit d g s b sky130_fd_pr__{unit['model']} l={unit['l']} w={unit['w']} "
            f"nf={unit['nf']} {junctions}\n"
            ".ends m2_unit\n")


def run_sizing(sweeps, out, corners=ALL_CORNERS, design=None):
    core = Core(sweeps, design)
    sizes, caps = core.size()
    results = [core.evaluate(sizes, corner) for corner in corners]
    document = sizes_document(core, sizes, caps, results)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "core_sizes.json").write_text(json.dumps(document, indent=2) + "\n")
    (out / "levels.spice").write_text(bench_levels(document))
    report = format_report(core, sizes, caps, results, document)
    (out / "report.txt").write_text(report)
    return document, report
