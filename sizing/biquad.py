from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from . import SizingError

GROUND = "0"


@dataclass
class SmallSignalMos:
    """Linearised MOSFET. All values are magnitudes, and the same stamp serves nfets and pfets."""
    name: str
    d: str
    g: str
    s: str
    b: str = GROUND
    gm: float = 0.0
    gds: float = 0.0
    gmb: float = 0.0
    cgs: float = 0.0
    cgd: float = 0.0
    cgb: float = 0.0
    cdb: float = 0.0
    csb: float = 0.0


class Network:
    """Nodal admittance matrix Y(s) = G + sC of a linear network driven by current sources."""

    def __init__(self, nodes):
        self.nodes = list(nodes)
        self.index = {name: i for i, name in enumerate(self.nodes)}
        size = len(self.nodes)
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))

    def _stamp(self, matrix, row, column, value):
        if row == GROUND or column == GROUND:
            return
        matrix[self.index[row], self.index[column]] += value

    def _branch(self, matrix, a, b, value):
        self._stamp(matrix, a, a, value)
        self._stamp(matrix, b, b, value)
        self._stamp(matrix, a, b, -value)
        self._stamp(matrix, b, a, -value)

    def conductance(self, a, b, value):
        self._branch(self.g, a, b, value)

    def capacitor(self, a, b, value):
        self._branch(self.c, a, b, value)

    def transconductance(self, out_plus, out_minus, in_plus, in_minus, value):
        """Current value * (v(in_plus) - v(in_minus)) flowing from out_plus to out_minus."""
        for out, sign_out in ((out_plus, 1.0), (out_minus, -1.0)):
            self._stamp(self.g, out, in_plus, sign_out * value)
            self._stamp(self.g, out, in_minus, -sign_out * value)

    def mos(self, device):
        m = device
        self.transconductance(m.d, m.s, m.g, m.s, m.gm)
        self.transconductance(m.d, m.s, m.b, m.s, m.gmb)
        self.conductance(m.d, m.s, m.gds)
        for a, b, value in ((m.g, m.s, m.cgs), (m.g, m.d, m.cgd), (m.g, m.b, m.cgb),
                            (m.d, m.b, m.cdb), (m.s, m.b, m.csb)):
            self.capacitor(a, b, value)

    def node_capacitance(self, node):
        return self.c[self.index[node], self.index[node]]

    def solve(self, frequency, injections):
        """Node voltages at one frequency for the given injected currents {node: amps}."""
        y = self.g + 2j * np.pi * frequency * self.c
        current = np.zeros(len(self.nodes), dtype=complex)
        for node, value in injections.items():
            current[self.index[node]] += value
        try:
            voltages = np.linalg.solve(y, current)
        except np.linalg.LinAlgError:
            raise SizingError(f"singular network at {frequency:.4g} Hz") from None
        return dict(zip(self.nodes, voltages))


def measure_bandpass(response, low=1e6, high=20e9, points=600):
    """Peak frequency and Q = f0 / (-3 dB width) of a band-pass magnitude response."""
    frequencies = np.geomspace(low, high, points)
    magnitude = np.array([abs(response(f)) for f in frequencies])
    peak = int(np.argmax(magnitude))
    if peak in (0, points - 1):
        raise SizingError("band-pass peak at the edge of the frequency range")
    best = minimize_scalar(lambda x: -abs(response(np.exp(x))),
                           bounds=(np.log(frequencies[peak - 1]), np.log(frequencies[peak + 1])),
                           method="bounded", options={"xatol": 1e-9})
    f0 = float(np.exp(best.x))
    level = abs(response(f0)) / np.sqrt(2)
    below = np.flatnonzero(magnitude[:peak] < level)
    above = np.flatnonzero(magnitude[peak:] < level)
    if len(below) == 0 or len(above) == 0:
        raise SizingError("no -3 dB point on one side of the peak")
    low_edge = frequencies[below[-1]]
    high_edge = frequencies[peak + above[0]]

    def drop(f):
        return abs(response(f)) - level

    f_low = brentq(drop, low_edge, f0, xtol=1e-3)
    f_high = brentq(drop, f0, high_edge, xtol=1e-3)
    return f0, f0 / (f_high - f_low), abs(response(f0))


def f0_ideal(gm1, gs2, c1, c2):
    return np.sqrt(gm1 * gs2 / (c1 * c2)) / (2 * np.pi)


def q_ideal(gm1, gs2, c1, c2, g_b):
    return np.sqrt(gm1 * gs2 * c2 / c1) / g_b


def node_b_conductance(gs2, k, g_source):
    return (1 + k) * gs2 + g_source


def ideal_loop(gm1, gs2, c1, c2, k, g_source):
    """Two-node loop with nothing but gm1, gs2, the BP copy, C1, C2 and the source."""
    network = Network(["A", "B", "BP"])
    network.mos(SmallSignalMos("M1", d="B", g="A", s=GROUND, gm=gm1))
    network.mos(SmallSignalMos("M2", d="A", g=GROUND, s="B", gm=gs2))
    network.mos(SmallSignalMos("MBP", d="BP", g=GROUND, s="B", gm=k * gs2))
    network.capacitor("A", GROUND, c1)
    network.capacitor("B", GROUND, c2)
    network.conductance("B", GROUND, g_source)
    network.conductance("BP", GROUND, 1.0)
    return network


def load_current(network, node, load_admittance):
    """Response of the current into a load at node, per amp injected at B."""
    conductance, capacitance = load_admittance

    def response(frequency):
        voltage = network.solve(frequency, {"B": 1.0})[node]
        return (conductance + 2j * np.pi * frequency * capacitance) * voltage

    return response


def node_response(network, node):
    def response(frequency):
        return network.solve(frequency, {"B": 1.0})[node]

    return response
