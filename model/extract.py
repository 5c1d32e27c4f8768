"""Model parameters from the loop's open-loop admittances."""
import numpy as np

from meas import MeasureError

SOURCE_OHM = 20e3


def interpolate(frequency, values, at):
    """Complex values at one frequency, linear in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("admittance sweep too short or not rising")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the admittance sweep")
    values = np.asarray(values, dtype=complex)
    x = np.log(frequency)
    return complex(np.interp(np.log(at), x, values.real) + 1j * np.interp(np.log(at), x, values.imag))


def loop_at(frequency, sweep, at):
    """gm1, gs2, gB, gA, C1, C2 and the transcapacitances from the admittance matrix at one frequency.

    sweep holds y_aa, y_ab, y_ba and y_bb: the current into node A or B for 1 V on A or B, the
    other node held.
    """
    omega = 2 * np.pi * at
    y = {name: interpolate(frequency, sweep[name], at) for name in ("y_aa", "y_ab", "y_ba", "y_bb")}
    figures = {
        "gm1": y["y_ba"].real,
        "gs2": -y["y_ab"].real,
        "gb": y["y_bb"].real,
        "ga": y["y_aa"].real,
        "c1": y["y_aa"].imag / omega,
        "c2": y["y_bb"].imag / omega,
        "cab": y["y_ab"].imag / omega,
        "cba": y["y_ba"].imag / omega,
    }
    for name in ("gm1", "gs2", "gb", "c1", "c2"):
        if not figures[name] > 0:
            raise MeasureError(f"{name} is {figures[name]:g}, not positive: the loop is not biased")
    return figures


def natural_frequency(figures, source_ohm=SOURCE_OHM):
    """f0 of the loop: sqrt(gm1 gs2 / (C1 C2)) / 2 pi."""
    return float(np.sqrt(figures["gm1"] * figures["gs2"] / (figures["c1"] * figures["c2"])) / (2 * np.pi))


def quality(figures, source_ohm=SOURCE_OHM):
    """Q of the loop with the mixer's source on node B."""
    gb = figures["gb"] + 1 / source_ohm
    return float(np.sqrt(figures["gm1"] * figures["gs2"] * figures["c2"] / figures["c1"]) / gb)


def predict(frequency, sweep, start=150e6, count=20, tolerance=1e-6):
    """Loop figures at the f0 that they give: C1 and C2 are read at that frequency."""
    at = start
    for _ in range(count):
        figures = loop_at(frequency, sweep, at)
        centre = natural_frequency(figures)
        if abs(centre / at - 1) < tolerance:
            return figures, centre
        at = centre
    raise MeasureError(f"the f0 prediction did not settle in {count} steps")


def copy_ratio(frequency, output, driving, at):
    """Output current against the loop current that it copies, at one frequency."""
    ratio = abs(interpolate(frequency, output, at)) / abs(driving)
    if not ratio > 0:
        raise MeasureError("an output copies no current")
    return ratio


def scale_second_order(a2, target_db, model_db):
    """Next second-order term: HD2 grows in proportion to it."""
    return a2 * 10 ** ((target_db - model_db) / 20)


def scale_compression(current, target_db, model_db):
    """Next compression current: HD3 falls as its square."""
    return current * 10 ** ((model_db - target_db) / 40)


def error_pct(model, circuit):
    if circuit == 0:
        raise MeasureError("no circuit figure to compare with")
    return 100 * abs(model / circuit - 1)
