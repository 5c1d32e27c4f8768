from pathlib import Path

import numpy as np
import pytest

from sizing.data import read_sweep
from sizing.fit import DeviceFit, held_out_errors, held_out_points, is_fit_vgs
from sizing.size import Core
from sizing.sweep import DEVICES

ROOT = Path(__file__).resolve().parents[1]
SWEEPS = ROOT / "build" / "sweeps"


@pytest.mark.parametrize("corner", ["tt", "fast_hot", "slow_cold"])
@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_held_out_mean_error(device, corner):
    table = read_sweep(SWEEPS, device, corner)
    errors = held_out_errors(table, DeviceFit(table, device), ("gm", "cgs"))
    for quantity in ("gm", "cgs"):
        mean, _, count = errors[quantity]
        assert count > 1000
        assert mean < 0.05, f"{device} {corner} {quantity}: {mean:.3%}"


def test_held_out_points_were_never_fitted():
    table = read_sweep(SWEEPS, "nfet_01v8", "tt")
    rows = held_out_points(table, "nfet_01v8")
    fitted_length = np.isin(np.round(table["l"], 6), DEVICES["nfet_01v8"].fit_lengths)
    assert not np.any(rows & fitted_length & is_fit_vgs(table["vgs"]))
    assert np.all(table["ids"][rows] / table["w"][rows] >= 1e-6)
    assert np.all(table["vds"][rows] > table["vdsat"][rows])


def test_fit_lies_between_neighbouring_lengths():
    fit = DeviceFit(read_sweep(SWEEPS, "nfet_01v8", "tt"), "nfet_01v8")
    short, held, long = (fit.per_um("gm", l, 0.8, 0.9)[0] for l in (0.25, 0.3, 0.35))
    assert long < held < short


def test_reference_sets_ten_microamps_at_tt():
    core = Core(SWEEPS)
    resistance = core.reference_resistance()
    assert core.reference_current("tt", resistance) == pytest.approx(10e-6, rel=1e-4)
    assert core.current_scale("tt") == 1.0


def test_finger_width_weights_go_as_one_over_w():
    fit = DeviceFit(read_sweep(SWEEPS, "nfet_01v8", "tt"), "nfet_01v8")
    assert list(fit.widths) == [1.0, 2.0, 5.0, 10.0]
    # 2.5 um lies a third of the way from 1/2 to 1/5
    (narrow, low), (wide, high) = fit.width_weights(2.5)
    assert (narrow, wide) == (2.0, 5.0)
    assert low == pytest.approx(2 / 3) and high == pytest.approx(1 / 3)
    assert fit.width_weights(40.0) == [(10.0, 1.0)]
    assert fit.width_weights(0.5) == [(1.0, 1.0)]
    assert fit.width_weights(None) == [(10.0, 1.0)]


def test_narrow_fingers_carry_less_current_per_um():
    fit = DeviceFit(read_sweep(SWEEPS, "nfet_01v8", "tt"), "nfet_01v8")
    narrow, wide = (fit.per_um("ids", 0.15, 0.85, 0.3, 0.0, w)[0] for w in (2.0, 10.0))
    assert 0.7 < narrow / wide < 0.9
