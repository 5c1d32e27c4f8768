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


def test_error_pct_both_orders():
    assert extract.error_pct(105, 100) == pytest.approx(5)
    assert extract.error_pct(95, 100) == pytest.approx(5)
    with pytest.raises(MeasureError):
        extract.error_pct(1, 0)


SQUARE_LAW = {"beta": 2e-3, "v0": -0.2, "theta": 0.5, "width": 0.04, "power": 2.0}


def test_drain_law_recovered_from_its_own_sweep():
    swing = np.linspace(-0.3, 0.3, 301)
    law, error = extract.fit_drain(swing, extract.drain(swing, **SQUARE_LAW))
    assert error < 1e-3
    probe = np.array([-0.1, 0.0, 0.1])
    assert extract.drain(probe, **law) == pytest.approx(extract.drain(probe, **SQUARE_LAW), rel=1e-3)


def test_drain_fit_fails_on_a_sweep_that_misses_the_operating_point():
    swing = np.linspace(0.01, 0.3, 100)
    with pytest.raises(MeasureError):
        extract.fit_drain(swing, extract.drain(swing, **SQUARE_LAW))


def test_rescaled_law_keeps_its_currents_and_takes_the_new_slope():
    slope = 0.8 * extract.drain_slope(SQUARE_LAW)
    law = extract.rescale_drain(SQUARE_LAW, slope)
    assert extract.drain_slope(law) == pytest.approx(slope, rel=1e-4)
    assert extract.drain(0.0, **law) == pytest.approx(extract.drain(0.0, **SQUARE_LAW))
    # the same current is reached at a swing 1/0.8 as wide
    assert extract.drain(0.125, **law) == pytest.approx(extract.drain(0.1, **SQUARE_LAW), rel=1e-6)


def test_excess_lag_of_one_pole():
    tau = 250e-12
    response = -1.7e-3 / (1 + 2j * np.pi * FREQUENCY * tau)
    assert extract.excess_lag(FREQUENCY, response, 150e6) == pytest.approx(tau, rel=0.02)


def test_enable_threshold_of_a_tanh_step():
    level = np.linspace(0, 1.8, 901)
    current = 10e-6 * 0.5 * (1 + np.tanh((level - 0.85) / 0.02))
    share, width = extract.enable_threshold(level, current, 1.8)
    assert share == pytest.approx(0.85 / 1.8, rel=1e-3)
    assert width == pytest.approx(0.02, rel=0.02)


def test_enable_threshold_fails_without_a_start():
    level = np.linspace(0, 1.8, 91)
    with pytest.raises(MeasureError):
        extract.enable_threshold(level, np.zeros_like(level), 1.8)


def test_output_law_of_a_tanh_knee():
    voltage = np.linspace(0, 1.8, 181)
    current = 150e-6 * np.tanh(voltage / 0.3) + 4e-6 * voltage
    gout, knee = extract.output_law(voltage, current, 1.0)
    assert gout == pytest.approx(4e-6 + 150e-6 * (1 - np.tanh(1 / 0.3) ** 2) / 0.3, rel=0.05)
    assert knee == pytest.approx(0.3, rel=0.05)


def test_response_errors_in_magnitude_and_phase():
    circuit = np.ones(FREQUENCY.size, dtype=complex)
    model = circuit * 10 ** (0.5 / 20) * np.exp(1j * np.radians(3))
    magnitude, phase = extract.response_errors(FREQUENCY, circuit, model, 2e7, 5e8)
    assert magnitude == pytest.approx(0.5)
    assert phase == pytest.approx(3)
    assert extract.phase_error(FREQUENCY, circuit, model, 1.5e8) == pytest.approx(3)


def test_copy_harmonic_grows_with_the_cascode_exponent():
    flat = extract.copy_harmonics(SQUARE_LAW, 0.01, 150e6, 250e-12, 0.0)
    steep = extract.copy_harmonics(SQUARE_LAW, 0.01, 150e6, 250e-12, 1.0)
    assert steep > flat
    target = (flat + steep) / 2
    gamma = extract.copy_exponent(SQUARE_LAW, 0.01, 150e6, 250e-12, target)
    assert extract.copy_harmonics(SQUARE_LAW, 0.01, 150e6, 250e-12, gamma) == \
        pytest.approx(target, rel=1e-3)


def test_copy_exponent_out_of_range_fails():
    with pytest.raises(MeasureError):
        extract.copy_exponent(SQUARE_LAW, 0.01, 150e6, 250e-12, 1.0)


def test_reference_start():
    time = np.linspace(0, 2e-6, 2001)
    current = np.where(time > 100e-9, 10e-6 * (1 - np.exp(-(time - 100e-9) / 20e-9)), 0)
    assert bench.reference_start(time, current, 100e-9) == pytest.approx(20e-9 * np.log(10),
                                                                           abs=2e-9)


def test_bench_needs_signoff_environment():
    with pytest.raises(MeasureError):
        bench.Run({})
