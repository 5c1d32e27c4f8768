import json
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, fsolve

from . import SizingError
from .biquad import (GROUND, Network, SmallSignalMos, f0_ideal, load_current, measure_bandpass,
                     node_b_conductance, q_ideal)
from .data import read_resistance
from .fit import load_fit
from .kit import CORNERS

DESIGN_FILE = Path(__file__).with_name("design.toml")
REPORT_CORNERS = ("tt", "fast_cold", "slow_hot")
ALL_CORNERS = ("tt", "tt_hot", "fast_cold", "fast_hot", "slow_cold", "slow_hot")
HOT_CORNERS = ("tt_hot", "fast_hot", "slow_hot")
SLOW_CORNERS = ("slow_cold", "slow_hot")
STACK = ("M1", "M1C", "M2", "M2C")
FINGER_WIDTH = 10.0
MIN_FINGER_WIDTH = 7.0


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


def vdsat_estimate(op):
    """Saturation voltage taken as 2 Id/gm, which holds from weak to strong inversion."""
    return 2 * op.current / op.values["gm"]


class Core:
    def __init__(self, sweeps, design=None):
        self.sweeps = str(sweeps)
        self.design = design or load_design()
        bias = self.design["bias"]
        self.k = int(bias["k"])
        self.m = int(bias["m"])
        self.resistor_tt = None

    def fit(self, model, corner):
        return load_fit(self.sweeps, model, corner)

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
        ratio = read_resistance(self.sweeps, corner) / read_resistance(self.sweeps, "tt")
        resistance = self.reference_resistance() * ratio
        return self.reference_current(corner, resistance) / self.design["reference"]["current"]

    # DC operating point

    def currents(self, scale):
        bias = self.design["bias"]
        i_mb1 = bias["i_mb1"] * scale
        i_mb2 = bias["i_mb2"] * scale
        i_m1 = (1 + self.k) * i_mb1 + i_mb2
        return {"M1": i_m1, "M1C": i_m1, "M2": i_mb1, "M2C": i_mb1, "MB1": i_mb1, "MB2": i_mb2,
                "MBP": self.k * i_mb1, "MBPC": self.k * i_mb1,
                "MLP": self.m * i_m1, "MLPC": self.m * i_m1}

    def device_op(self, size, corner, current, vds, vsb, vgs=None):
        fit = self.fit(size.model, corner)
        if vgs is None:
            vgs = fit.vgs_for_current(current / size.total_w, size.l, vds, vsb)
        op = DeviceOp(current, vgs, vds, vsb)
        for quantity in ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdb", "csb", "ids"):
            op.values[quantity] = fit.value(quantity, size.total_w, size.l, vgs, vds, vsb)
        for quantity in ("cdb", "csb"):
            op.values[quantity] *= size.junction_scale()
        return op

    def stack_op(self, sizes, corner, scale):
        """Operating points of the four stacked devices, with the spare margin shared by weight."""
        currents = self.currents(scale)
        margin_each = self.design["targets"]["stack_margin_each"]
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
            need = {name: vdsat_estimate(ops[name]) + margin_each for name in STACK}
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

    def operating_point(self, sizes, corner):
        scale = self.current_scale(corner)
        vdd = CORNERS[corner].vdd
        currents = self.currents(scale)
        ops, margin, nodes = self.stack_op(sizes, corner, scale)

        # copies share the gate, source and cascode node of their originals
        ops["MLP"] = self.device_op(sizes["MLP"], corner, currents["MLP"], ops["M1"].vds, 0.0,
                                    vgs=ops["M1"].vgs)
        ops["MBP"] = self.device_op(sizes["MBP"], corner, currents["MBP"], ops["M2"].vds,
                                    ops["M2"].vsb, vgs=ops["M2"].vgs)
        ops["MLPC"] = self.device_op(sizes["MLPC"], corner, currents["MLPC"], 0.4, nodes["X1"])
        ops["MBPC"] = self.device_op(sizes["MBPC"], corner, currents["MBPC"], 0.4, nodes["X2"])
        ops["MB1"] = self.device_op(sizes["MB1"], corner, currents["MB1"], vdd - nodes["A"], 0.0)
        ops["MB2"] = self.device_op(sizes["MB2"], corner, currents["MB2"], vdd - nodes["B"], 0.0)
        for name, current in (("LBP", currents["MBP"]), ("LLP", currents["MLP"])):
            load = self.load_size()
            fit = self.fit(load.model, corner)
            vgs = fit.vgs_for_current(current / load.total_w, load.l, 0.7)
            ops[name] = self.device_op(load, corner, current, vgs, 0.0, vgs=vgs)

        lines = {"VC1": nodes["X1"] + ops["M1C"].vgs, "VG2": nodes["B"] + ops["M2"].vgs,
                 "VC2": nodes["X2"] + ops["M2C"].vgs}
        return {"corner": corner, "scale": scale, "vdd": vdd, "ops": ops, "margin": margin,
                "nodes": nodes, "lines": lines}

    def load_size(self):
        load = self.design["load"]
        return Size(load["model"], load["w"], load["l"])

    # capacitor devices

    def cap_device_value(self, name, size, point):
        """Capacitance that a capacitor device puts on its node, to AC ground."""
        vdd = point["vdd"]
        node = {"CA": point["nodes"]["A"], "CB": point["nodes"]["B"], "CG": point["lines"]["VG2"]}
        voltage = node[name]
        fit = self.fit(size.model, point["corner"])
        nfet = size.model.startswith("nfet")
        if self.design["devices"][name].get("terminal", "gate") == "gate":
            vgs = voltage if nfet else vdd - voltage
            return fit.value("cgg", size.total_w, size.l, vgs, 0.0)

        # channel on the node and gate on the far rail
        vgs = vdd - voltage if nfet else voltage
        vsb = voltage if nfet else vdd - voltage
        values = [fit.value(q, size.total_w, size.l, vgs, 0.0, vsb) for q in ("cgs", "cgd")]
        junction = [fit.value(q, size.total_w, size.l, vgs, 0.0, vsb) for q in ("cdb", "csb")]
        return sum(values) + size.junction_scale() * sum(junction)

    def cap_junction(self, name, size, point):
        if self.design["devices"][name].get("terminal", "gate") == "gate":
            return 0.0
        voltage = point["nodes"]["B"] if name == "CB" else point["nodes"]["A"]
        fit = self.fit(size.model, point["corner"])
        vgs, vsb = point["vdd"] - voltage, voltage
        return size.junction_scale() * sum(fit.value(q, size.total_w, size.l, vgs, 0.0, vsb)
                                           for q in ("cdb", "csb"))

    # small-signal network

    def network(self, sizes, point, caps=None):
        ops = point["ops"]
        net = Network(["A", "B", "X1", "X2", "G2", "XP", "XL", "BP", "LP"])
        wiring = {
            "M1": ("X1", "A", GROUND), "M1C": ("B", GROUND, "X1"),
            "M2": ("X2", "G2", "B"), "M2C": ("A", GROUND, "X2"),
            "MBP": ("XP", "G2", "B"), "MBPC": ("BP", GROUND, "XP"),
            "MLP": ("XL", "A", GROUND), "MLPC": ("LP", GROUND, "XL"),
            "MB1": ("A", GROUND, GROUND), "MB2": ("B", GROUND, GROUND),
            "LBP": ("BP", "BP", GROUND), "LLP": ("LP", "LP", GROUND),
        }
        for name, (d, g, s) in wiring.items():
            net.mos(small_signal(name, ops[name], d, g, s))

        caps = caps or {name: self.cap_device_value(name, sizes[name], point)
                        for name in ("CA", "CB", "CG")}
        net.capacitor("A", GROUND, caps["CA"])
        net.capacitor("B", GROUND, caps["CB"])
        net.capacitor("G2", GROUND, caps["CG"])
        for node, value in self.design["wire"].items():
            net.capacitor(node, GROUND, value)
        net.conductance("G2", GROUND, 1 / self.design["bias"]["vg2_driver_resistance"])
        net.conductance("B", GROUND, 1 / self.design["targets"]["source_resistance"])
        return net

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
        if "gm_id" in spec:
            vgs = fit.vgs_for_gm_id(spec["gm_id"], spec["l"], vds, vsb)
            density = fit.per_um("ids", spec["l"], vgs, vds, vsb)[0]
        else:
            density = spec["current_density"]
        total = current / density
        units = int(spec["units"])
        nf = 1 if units > 1 else max(1, int(round(total / FINGER_WIDTH)))
        return Size(spec["model"], grid(total / units), spec["l"], units, nf)

    def size_devices(self):
        currents = self.currents(1.0)
        vds = {name: 0.15 for name in STACK}
        sizes = {}
        for _ in range(6):
            nodes = self.stack_nodes(vds)
            vsb = {"M1": 0.0, "M1C": nodes["X1"], "M2": nodes["B"], "M2C": nodes["X2"]}
            for name in STACK:
                sizes[name] = self.size_transistor(name, "tt", currents[name], vds[name], vsb[name])
            self.add_fixed_devices(sizes, currents)
            ops, margin, _ = self.stack_op(sizes, "tt", 1.0)
            new = {name: ops[name].vds for name in STACK}
            if max(abs(new[n] - vds[n]) for n in STACK) < 1e-4:
                break
            vds = new
        return sizes

    def add_fixed_devices(self, sizes, currents):
        for name in ("MB1", "MB2"):
            sizes[name] = self.size_transistor(name, "tt", currents[name], 0.6, 0.0)
        m1, m2, m1c, m2c = (sizes[n] for n in ("M1", "M2", "M1C", "M2C"))
        sizes["MLP"] = Size(m1.model, m1.w, m1.l, m1.units * self.m)
        sizes["MBP"] = Size(m2.model, m2.w, m2.l, m2.units * self.k)
        sizes["MLPC"] = fingered(m1c.model, m1c.total_w * self.m, m1c.l)
        sizes["MBPC"] = fingered(m2c.model, m2c.total_w * self.k, m2c.l)
        for name in ("CA", "CB", "CG"):
            spec = self.design["devices"][name]
            sizes.setdefault(name, Size(spec["model"], 1.0, spec["l"], int(spec["units"])))

    def vg2_capacitance(self, point, f0):
        """Smallest CG that holds VG2 under the set share of the pair's impedance at f0."""
        ops = point["ops"]
        pair = ops["M2"].values["cgs"] + ops["MBP"].values["cgs"]
        ratio = self.design["targets"]["vg2_impedance_design"]
        omega = 2 * np.pi * f0
        g_driver = 1 / self.design["bias"]["vg2_driver_resistance"]
        need = (omega * pair / ratio) ** 2 - g_driver ** 2
        return float(np.sqrt(max(need, 0.0)) / omega)

    def solve_caps(self, sizes, point):
        targets = self.design["targets"]
        f0_target, q_target = targets["f0"], targets["q"]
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
        if status != 1 or min(solution) <= 0:
            raise SizingError(f"no capacitor values meet f0 and Q ({message.strip()})")
        return {"CA": solution[0] * 1e-12, "CB": solution[1] * 1e-12, "CG": cg}

    def size_caps(self, sizes, point, caps):
        for name, value in caps.items():
            size = sizes[name]
            nf = 1
            for _ in range(3):
                per_um = self.cap_device_value(name, Size(size.model, 1.0, size.l, 1, nf), point)
                w = value / per_um / size.units
                nf = max(1, int(round(w / FINGER_WIDTH)))

            # CG is a lower bound, so it rounds up
            w = grid(np.ceil(w / 0.01 - 1e-9) * 0.01) if name == "CG" else grid(w)
            sizes[name] = Size(size.model, w, size.l, size.units, nf)

    def size(self):
        sizes = self.size_devices()
        point = self.operating_point(sizes, "tt")
        caps = self.solve_caps(sizes, point)
        self.size_caps(sizes, point, caps)
        return sizes, caps

    # figures at a corner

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

        fit1 = self.fit(sizes["M1"].model, corner)
        m1 = ops["M1"]

        def m1_current(delta):
            return sizes["M1"].total_w * fit1.per_um("ids", sizes["M1"].l, m1.vgs + delta, m1.vds)

        gm1 = m1.values["gm"]
        gs2 = m2.values["gm"] + m2.values["gmbs"]
        g_b = node_b_conductance(gs2, self.k, 1 / targets["source_resistance"])
        c1 = net.node_capacitance("A")
        c2 = net.node_capacitance("B")
        junction_a = (ops["M2C"].values["cdb"] + ops["MB1"].values["cdb"]
                      + self.design["wire"].get("A", 0.0))
        junction_b = (ops["M2"].values["csb"] + ops["MBP"].values["csb"] + ops["M1C"].values["cdb"]
                      + ops["MB2"].values["cdb"] + self.design["wire"].get("B", 0.0)
                      + self.cap_junction("CB", sizes["CB"], point))
        cg = self.cap_device_value("CG", sizes["CG"], point)
        pair_cgs = m2.values["cgs"] + ops["MBP"].values["cgs"]
        omega = 2 * np.pi * f0
        z_g2 = 1 / abs(1 / self.design["bias"]["vg2_driver_resistance"] + 1j * omega * cg)
        return {
            "corner": corner, "vdd": point["vdd"], "scale": point["scale"],
            "f0": f0, "q": q, "gain_db": 20 * np.log10(gain),
            "f0_ideal": f0_ideal(gm1, gs2, c1, c2), "q_ideal": q_ideal(gm1, gs2, c1, c2, g_b),
            "gm1": gm1, "gs2": gs2, "gb": g_b, "c1": c1, "c2": c2,
            "stack_margin": point["margin"], "nodes": point["nodes"], "lines": point["lines"],
            "line_headroom": point["vdd"] - max(point["lines"].values()),
            "i_m1": m1.current, "v_b": v_b, "v_a": v_a,
            "hd2_pair_db": harmonic_db(pair_current, v_b),
            "hd2_m1_db": harmonic_db(m1_current, v_a),
            "hd2_pair_rule_db": 20 * np.log10(0.15 * peak / (ops["M2"].current + ops["MBP"].current)),
            "parasitic_share_a": junction_a / c1, "parasitic_share_b": junction_b / c2,
            "vg2_ratio": z_g2 * omega * pair_cgs,
            "cascode_pole": cascode_pole(ops),
            "vdsat": {name: vdsat_estimate(ops[name]) for name in STACK},
            "vgs": {name: ops[name].vgs for name in ops},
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


def cascode_pole(ops):
    """Pole of M1C's source node, the lower of the two cascode nodes in the loop."""
    poles = []
    for lower, upper in (("M1", "M1C"), ("M2", "M2C")):
        c = (ops[upper].values["cgs"] + ops[upper].values["csb"] + ops[lower].values["cdb"]
             + ops[lower].values["cgd"])
        g = ops[upper].values["gm"] + ops[upper].values["gmbs"] + ops[upper].values["gds"]
        poles.append(g / (2 * np.pi * c))
    return min(poles)


SUFFIXED = ("M1", "M2", "MBP", "MLP", "CA", "CB", "CG")
CELL = {"MBP": "outputs", "MBPC": "outputs", "MLP": "outputs", "MLPC": "outputs"}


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
    reasons["CA"] = f"{caps['CA'] * 1e15:.0f} fF, C1 for f0 and Q"
    reasons["CB"] = f"{caps['CB'] * 1e15:.0f} fF, C2 for f0 and Q"
    reasons["CG"] = f"{caps['CG'] * 1e15:.0f} fF, VG2 under 5% of pair"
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
    bias = core.design["bias"]
    return {
        "targets": {"f0_hz": core.design["targets"]["f0"], "q": core.design["targets"]["q"]},
        "bias_tt": {"i_mb1": bias["i_mb1"], "i_mb2": bias["i_mb2"], "k": core.k, "m": core.m,
                    "vg2_driver_ohm": bias["vg2_driver_resistance"]},
        "devices": devices,
        "lines_tt": {k: round(v, 4) for k, v in point["lines"].items()},
        "nodes_tt": {k: round(v, 4) for k, v in point["nodes"].items()},
        "corners": {r["corner"]: {
            "f0_hz": r["f0"], "q": r["q"], "bp_gain_db": r["gain_db"],
            "stack_margin_v": r["stack_margin"], "hd2_pair_dbc": r["hd2_pair_db"],
            "hd2_m1_dbc": r["hd2_m1_db"], "line_headroom_v": r["line_headroom"],
        } for r in results},
    }


def check_rows(core, results):
    targets = core.design["targets"]
    by_corner = {r["corner"]: r for r in results}
    tt = by_corner["tt"]
    rows = [("f0 at tt within 4% of target", abs(tt["f0"] / targets["f0"] - 1) <= 0.04,
             f"{tt['f0'] / 1e6:.1f} MHz")]
    spread = [r["f0"] / tt["f0"] - 1 for r in results]
    rows.append(("f0 within 20% of tt at every corner", max(abs(s) for s in spread) <= 0.2,
                 f"{min(spread) * 100:+.1f}% to {max(spread) * 100:+.1f}%"))
    qs = [r["q"] for r in results]
    rows.append(("Q within 1.0 +/- 0.15", all(abs(q - 1) <= 0.15 for q in qs),
                 f"{min(qs):.3f} to {max(qs):.3f}"))
    margin = min(by_corner[c]["stack_margin"] for c in HOT_CORNERS if c in by_corner)
    rows.append(("stack margin at 85 C not negative", margin >= 0, f"{margin * 1e3:.0f} mV"))
    for key, label in (("hd2_pair_db", "HD2 of the pair"), ("hd2_m1_db", "HD2 of M1")):
        worst = max(by_corner[c][key] for c in SLOW_CORNERS if c in by_corner)
        rows.append((f"{label} at slow under {targets['hd2_limit_db']:.0f} dBc",
                     worst <= targets["hd2_limit_db"], f"{worst:.1f} dBc"))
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
    lines.append(f"{'device':8} {'cell':8} {'model':14} {'W':>8} {'L':>6} {'nf':>3} {'units':>5}  reason")
    for name, entry in document["devices"].items():
        lines.append(f"{name:8} {entry['cell']:8} {entry['model']:14} {entry['w']:8.2f} "
                     f"{entry['l']:6.2f} {entry['nf']:3d} {entry['units']:5d}  {entry['reason']}")
    lines += ["", "Capacitor device values at tt: " + ", ".join(
        f"{k} {v * 1e15:.0f} fF" for k, v in caps.items())]
    lines.append("Line voltages at tt: " + ", ".join(
        f"{k} {v:.3f} V" for k, v in document["lines_tt"].items()))
    lines.append("Node voltages at tt: " + ", ".join(
        f"{k} {v:.3f} V" for k, v in document["nodes_tt"].items()))

    lines += ["", "Figures from the parasitic small-signal model (fits of the kit's devices)"]
    header = (f"{'corner':10} {'VDD':>5} {'I/Itt':>6} {'f0 MHz':>7} {'Q':>6} {'BP dB':>6} "
              f"{'ideal f0':>8} {'ideal Q':>7} {'stack mV':>8} {'HD2 pair':>8} {'HD2 M1':>7} "
              f"{'lines V':>7} {'C1 pF':>6} {'C2 pF':>6} {'casc GHz':>8}")
    lines.append(header)
    for r in results:
        lines.append(
            f"{r['corner']:10} {r['vdd']:5.2f} {r['scale']:6.3f} {r['f0'] / 1e6:7.1f} {r['q']:6.3f} "
            f"{r['gain_db']:6.2f} {r['f0_ideal'] / 1e6:8.1f} {r['q_ideal']:7.3f} "
            f"{r['stack_margin'] * 1e3:8.0f} {r['hd2_pair_db']:8.1f} {r['hd2_m1_db']:7.1f} "
            f"{r['line_headroom']:7.3f} {r['c1'] * 1e12:6.3f} {r['c2'] * 1e12:6.3f} "
            f"{r['cascode_pole'] / 1e9:8.2f}")
    lines += ["",
              "Stack margin is VGS(M1) less VDSsat + 40 mV of M1, M1C, M2 and M2C, with VDSsat",
              "taken as 2 Id/gm. Lines is VDD less the higher of VG2 and VC2. HD2 is for a 5 uA",
              "peak input at f0, from the fitted Ids curves. I/Itt is the current of the beta",
              "multiplier against tt, with its res_high_po_0p35 resistor from the sweep.",
              "", "Checks"]
    for label, ok, value in check_rows(core, results):
        lines.append(f"{'met ' if ok else 'MISS'}  {label}: {value}")

    narrow = [name for name, size in sizes.items() if size.w / size.nf < MIN_FINGER_WIDTH]
    if narrow:
        lines += ["", f"Fingers under {MIN_FINGER_WIDTH:g} um ({', '.join(narrow)}) fall in narrower "
                  "model bins than the 10 um sweep.",
                  "Their current per um at a given VGS is a few percent lower, which moves their VGS",
                  "by a few mV and their gm and capacitance by about 1%."]
    return "\n".join(lines) + "\n"


def run_sizing(sweeps, out, corners=ALL_CORNERS, design=None):
    core = Core(sweeps, design)
    sizes, caps = core.size()
    results = [core.evaluate(sizes, corner) for corner in corners]
    document = sizes_document(core, sizes, caps, results)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "core_sizes.json").write_text(json.dumps(document, indent=2) + "\n")
    report = format_report(core, sizes, caps, results, document)
    (out / "report.txt").write_text(report)
    return document, report
