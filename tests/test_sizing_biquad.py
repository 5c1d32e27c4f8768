import numpy as np
import pytest

from sizing import SizingError
from sizing.biquad import (GROUND, Network, SmallSignalMos, f0_ideal, ideal_loop, load_current,
                           measure_bandpass, node_b_conductance, node_response, q_ideal)
from sizing.size import harmonic_db


def test_hand_solved_loop():
    # gm1 = 4 mS, gs2 = 1 mS, k = 1, no source: gB = 2 mS.
    # w0^2 = gm1 gs2 / (C1 C2) = 4e-6 / 4e-24 = 1e18, so f0 = 1e9 / 2pi = 159.155 MHz.
    # Q = sqrt(gm1 gs2 C2 / C1) / gB = sqrt(16e-6) / 2e-3 = 2, and BP = k gs2 / gB = 0.5 at f0.
    network = ideal_loop(gm1=4e-3, gs2=1e-3, c1=1e-12, c2=4e-12, k=1, g_source=0.0)
    f0, q, gain = measure_bandpass(load_current(network, "BP", (1.0, 0.0)))
    assert f0 == pytest.approx(159.155e6, rel=1e-4)
    assert q == pytest.approx(2.0, rel=1e-4)
    assert gain == pytest.approx(0.5, rel=1e-4)
    assert f0_ideal(4e-3, 1e-3, 1e-12, 4e-12) == pytest.approx(159.155e6, rel=1e-4)
    assert q_ideal(4e-3, 1e-3, 1e-12, 4e-12, 2e-3) == pytest.approx(2.0)


def test_first_point_of_the_plan():
    # gm1 = 1.6 mS, gs2 = 0.5 mS, k = 5, 20 kohm source: gB = 3.05 mS.
    # Q = 1 needs C2/C1 = gB^2 / (gm1 gs2) = 11.628, and 150 MHz then needs
    # C1 = sqrt(gm1 gs2 / w0^2 / 11.628) = 0.2783 pF, C2 = 3.236 pF.
    # BP gain at f0 is k gs2 / gB = 0.8197, or -1.73 dB.
    g_b = node_b_conductance(0.5e-3, 5, 1 / 20e3)
    assert g_b == pytest.approx(3.05e-3)
    network = ideal_loop(gm1=1.6e-3, gs2=0.5e-3, c1=0.2783e-12, c2=3.236e-12, k=5,
                         g_source=1 / 20e3)
    f0, q, gain = measure_bandpass(load_current(network, "BP", (1.0, 0.0)))
    assert f0 == pytest.approx(150e6, rel=2e-3)
    assert q == pytest.approx(1.0, rel=2e-3)
    assert 20 * np.log10(gain) == pytest.approx(-1.73, abs=0.01)


@pytest.mark.parametrize("gm1, gs2, q_expected", [(4e-3, 1e-3, 2.0), (1e-3, 4e-3, 0.5)])
def test_swapping_gm1_and_gs2_inverts_q(gm1, gs2, q_expected):
    # With C1 = C2 and gB = gs2 (k = 0, no source), Q = sqrt(gm1 / gs2).
    network = ideal_loop(gm1=gm1, gs2=gs2, c1=2e-12, c2=2e-12, k=0, g_source=0.0)
    f0, q, _ = measure_bandpass(node_response(network, "B"))
    assert q == pytest.approx(q_expected, rel=1e-4)
    assert q_ideal(gm1, gs2, 2e-12, 2e-12, gs2) == pytest.approx(q_expected)
    assert f0 == pytest.approx(f0_ideal(4e-3, 1e-3, 2e-12, 2e-12), rel=1e-4)
    swapped = q_ideal(gs2, gm1, 2e-12, 2e-12, gm1)
    assert swapped * q == pytest.approx(1.0, rel=1e-4)


def test_common_source_sign_and_gain():
    # gm = 2 mS into 5 kohm: the drain moves -10 times the gate
    network = Network(["G", "D"])
    network.conductance("G", GROUND, 1e-3)
    network.mos(SmallSignalMos("M", d="D", g="G", s=GROUND, gm=2e-3))
    network.conductance("D", GROUND, 0.2e-3)
    voltages = network.solve(1.0, {"G": 1e-3})
    assert voltages["G"].real == pytest.approx(1.0)
    assert voltages["D"].real == pytest.approx(-10.0)


def test_source_follower_body_effect():
    # source node loaded by 1 mS: vs = gm vg / (gm + gmb + gds + 1 mS) = 2 / 3.5
    network = Network(["G", "S"])
    network.conductance("G", GROUND, 1.0)
    network.mos(SmallSignalMos("M", d=GROUND, g="G", s="S", gm=2e-3, gmb=0.4e-3, gds=0.1e-3))
    network.conductance("S", GROUND, 1e-3)
    voltages = network.solve(1.0, {"G": 1.0})
    assert voltages["S"].real == pytest.approx(2 / 3.5)


def test_low_pass_has_no_band_pass_peak():
    network = Network(["N"])
    network.conductance("N", GROUND, 1e-3)
    network.capacitor("N", GROUND, 1e-12)
    with pytest.raises(SizingError):
        measure_bandpass(lambda f: network.solve(f, {"N": 1.0})["N"])


def test_second_harmonic_of_a_known_curve():
    # i = x + 0.1 x^2 at amplitude 0.2: HD2 = 0.1 * 0.2 / 2 = 1%, -40 dBc
    assert harmonic_db(lambda x: x + 0.1 * x ** 2, 0.2) == pytest.approx(-40.0, abs=1e-6)
    assert harmonic_db(lambda x: x + 0.1 * x ** 2, 0.4) == pytest.approx(-33.98, abs=0.01)
