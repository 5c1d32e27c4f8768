import numpy as np
import pytest

from meas import MeasureError
from model import bench, extract

FREQUENCY = np.logspace(7, 9, 201)


def biquad_sweep(gm1=1.6e-3, gs2=0.5e-3, gb=3e-3, c1=280e-15, c2=3.2e-12):
    s = 2j * np.pi * FREQUENCY
    ones = np.ones_like(s)
    return {"y_aa": s * c1, "y_ab": -gs2 * ones, "y_ba": gm1 * ones, "y_bb": gb + s * c2}


def test_hand_solved_loop():
    figures, centre = extract.predict(FREQUENCY, biquad_sweep())
    assert centre == pytest.approx(np.sqrt(1.6e-3 * 0.5e-3 / (280e-15 * 3.2e-12)) / (2 * np.pi),
                                   rel=1e-4)
    assert figures["c1"] == pytest.approx(280e-15, rel=1e-4)
    assert figures["c2"] == pytest.approx(3.2e-12, rel=1e-4)
    assert figures["gm1"] == pytest.approx(1.6e-3)
    assert figures["gs2"] == pytest.approx(0.5e-3)


def test_doubled_capacitor_lowers_f0_by_root_two():
    _, centre = extract.predict(FREQUENCY, biquad_sweep())
    _, lower = extract.predict(FREQUENCY, biquad_sweep(c2=6.4e-12))
    assert centre / lower == pytest.approx(np.sqrt(2), rel=1e-4)


def test_quality_counts_the_source():
    figures = {"gm1": 1.6e-3, "gs2": 0.5e-3, "gb": 3e-3, "c1": 280e-15, "c2": 3.2e-12}
    expected = np.sqrt(1.6e-3 * 0.5e-3 * 3.2e-12 / 280e-15) / (3e-3 + 1 / 20e3)
    assert extract.quality(figures) == pytest.approx(expected)


def test_positive_feedback_fails():
    sweep = biquad_sweep()
    sweep["y_ab"] = -sweep["y_ab"]
    with pytest.raises(MeasureError):
        extract.predict(FREQUENCY, sweep)


def test_unbiased_loop_fails():
    with pytest.raises(MeasureError):
        extract.predict(FREQUENCY, biquad_sweep(gm1=0))


def test_frequency_outside_sweep_fails():
    with pytest.raises(MeasureError):
        extract.interpolate(FREQUENCY, FREQUENCY, 5e9)


def test_copy_ratio():
    assert extract.copy_ratio(FREQUENCY, 2.5e-3 * np.ones(FREQUENCY.size), 0.5e-3, 1.5e8) == \
        pytest.approx(5)


def test_fit_steps_move_the_right_way():
    assert extract.scale_second_order(1.0, -40, -46) == pytest.approx(10 ** 0.3)
    assert extract.scale_second_order(1.0, -46, -40) == pytest.approx(10 ** -0.3)
    assert extract.scale_compression(1e-3, -60, -48) == pytest.approx(1e-3 * 10 ** 0.3)


def test_error_pct_both_orders():
    assert extract.error_pct(105, 100) == pytest.approx(5)
    assert extract.error_pct(95, 100) == pytest.approx(5)
    with pytest.raises(MeasureError):
        extract.error_pct(1, 0)


def test_enable_tau_of_a_known_exponential():
    time = np.linspace(0, 2e-6, 4001)
    start, tau = 50e-9, 120e-9
    current = np.where(time > start, 100e-6 * (1 - np.exp(-(time - start) / tau)), 0)
    assert bench.enable_tau(time, current, start) == pytest.approx(tau, rel=0.02)


def test_enable_tau_reads_an_overshoot_as_unsettled():
    time = np.linspace(0, 2e-6, 4001)
    start = 50e-9
    current = np.where(time > start, 100e-6, 0.0)
    current[(time > 300e-9) & (time < 400e-9)] = 130e-6
    assert bench.enable_tau(time, current, start) == pytest.approx((400e-9 - start) / np.log(10),
                                                                   rel=0.02)


def test_enable_tau_fails_without_current():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        bench.enable_tau(time, np.zeros_like(time), 50e-9)


def test_bench_needs_signoff_environment():
    with pytest.raises(MeasureError):
        bench.Run({})
