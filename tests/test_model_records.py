import numpy as np
import pytest

from meas import MeasureError
from model import records


def test_line_amplitude_of_two_tones():
    time = np.linspace(0, 2e-6, 200001)
    value = 3e-6 * np.sin(2 * np.pi * 141e6 * time) + 1e-8 * np.cos(2 * np.pi * 131e6 * time)
    assert records.line_amplitude(time, value, 141e6, 1e-6, 2e-6) == pytest.approx(3e-6, rel=1e-3)
    assert records.line_amplitude(time, value, 131e6, 1e-6, 2e-6) == pytest.approx(1e-8, rel=1e-2)
    assert records.line_amplitude(time, value, 10e6, 1e-6, 2e-6) < 1e-10


def test_intercepts():
    # a product 40 dB down at 1 uA meets the fundamental at 100 uA (second order), 10 uA (third)
    assert records.intercept_ua(1, 1e-2, 2) == pytest.approx(100)
    assert records.intercept_ua(1, 1e-2, 3) == pytest.approx(10)
    with pytest.raises(MeasureError):
        records.intercept_ua(1, 0, 3)


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("gm1 1e-3\ngs2 oops\n")
    with pytest.raises(MeasureError):
        records.read_parameters(path)
    path.write_text("gm1 1e-3\n")
    with pytest.raises(MeasureError):
        records.read_parameters(path)
