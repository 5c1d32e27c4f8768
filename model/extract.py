"""Model parameters from the loop's open-loop admittances and DC sweeps."""
import numpy as np
from scipy.optimize import least_squares

from meas import MeasureError

SOURCE_OHM = 20e3
DRAIN_NAMES = ("beta", "v0", "theta", "width", "power")
DRAIN_START = (1e-2, -0.1, 1.0, 0.05, 2.0)
DRAIN_LOW = (1e-7, -2.0, 0.0, 0.005, 1.0)
DRAIN_HIGH = (100.0, 2.0, 500.0, 0.3, 3.0)
# residual bound of a drain-law fit, as a share of the quiescent current
DRAIN_FIT_LIMIT = 0.02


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


def error_pct(model, circuit):
    if circuit == 0:
        raise MeasureError("no circuit figure to compare with")
    return 100 * abs(model / circuit - 1)


# device laws

def drain(swing, beta, v0, theta, width, power):
    """The model's drain law: a smooth-onset power law with velocity saturation."""
    x = np.maximum((np.asarray(swing, dtype=float) - v0) / width, -60)
    overdrive = width * np.logaddexp(0, x)
    return beta * overdrive ** power / (1 + theta * overdrive)


def drain_slope(parameters, step=1e-5):
    values = [drain(swing, **parameters) for swing in (-step, step)]
    return float((values[1] - values[0]) / (2 * step))


def fit_drain(swing, current, near=0.05):
    """Drain-law parameters for a device's current against its own swing.

    The residual is weighted towards the operating point, where the distortion at small and
    moderate levels is decided, and taken as a share of the quiescent current.
    """
    swing = np.asarray(swing, dtype=float)
    current = np.asarray(current, dtype=float)
    if swing.size < 20 or not swing.min() < 0 < swing.max():
        raise MeasureError("a device sweep must hold 20 points either side of its operating point")
    quiescent = float(np.interp(0, swing, current))
    if not quiescent > 0:
        raise MeasureError(f"a device carries {quiescent:g} A at its operating point")
    weight = 1 / (1 + (swing / near) ** 2)

    def residual(values):
        return weight * (drain(swing, *values) - current) / quiescent

    result = least_squares(residual, DRAIN_START, bounds=(DRAIN_LOW, DRAIN_HIGH),
                           x_scale=(1e-2, 0.1, 1.0, 0.01, 1.0))
    error = float(np.sqrt(np.mean(result.fun ** 2)))
    if error > DRAIN_FIT_LIMIT:
        raise MeasureError(f"the drain law fits a device sweep to {100 * error:.2f}% only")
    return dict(zip(DRAIN_NAMES, (float(value) for value in result.x))), error


def rescale_drain(parameters, slope):
    """The same law with its swing stretched so that its slope at zero is slope.

    The DC sweep sets the shape and the currents, and the open-loop AC bench at f0 sets the
    slope, so that the model's f0 and Q are those of the small-signal loop.
    """
    stretch = slope / drain_slope(parameters)
    if not stretch > 0:
        raise MeasureError("a device law and its small-signal slope have opposite signs")
    return {"beta": parameters["beta"] * stretch ** parameters["power"],
            "v0": parameters["v0"] / stretch,
            "theta": parameters["theta"] * stretch,
            "width": parameters["width"] / stretch,
            "power": parameters["power"]}


def excess_lag(frequency, response, at, count=30):
    """Time constant of the one pole that gives a response's phase lag at one frequency.

    The lag is counted from the response's phase at the lowest frequency of the sweep, where the
    same pole already lags a little.
    """
    lowest = frequency[0]
    lag = -np.angle(interpolate(frequency, response, at) / interpolate(frequency, response, lowest))
    if not lag > 0:
        return 0.0
    tau = np.tan(lag) / (2 * np.pi * at)
    for _ in range(count):
        tau = np.tan(min(lag + np.arctan(2 * np.pi * lowest * tau), 1.5)) / (2 * np.pi * at)
    return float(tau)


def local_slope(swing, current, span=0.01):
    """DC slope of a sweep at its operating point, from a line over +/- span."""
    swing = np.asarray(swing, dtype=float)
    near = np.abs(swing) <= span
    if np.count_nonzero(near) < 3:
        raise MeasureError("too few sweep points about the operating point")
    return float(np.polyfit(swing[near], np.asarray(current)[near], 1)[0])


def copy_harmonics(law, amplitude, frequency, tau, gamma, cycles=8, steps=400):
    """Second harmonic against the fundamental of a copy driven by amplitude sin(wt) at its source.

    The copy is its drain law followed by its cascode's pole, whose time constant goes as the
    current to the power -gamma (1/2 for a square-law cascode, 1 for one in weak inversion).
    """
    quiescent = float(drain(0.0, **law))
    period = 1 / frequency
    step = period / steps
    time = np.arange(cycles * steps + 1) * step

    def slope(moment, current):
        driven = drain(-amplitude * np.sin(2 * np.pi * frequency * moment), **law)
        lag = tau * (quiescent / max(current, 0.1 * quiescent)) ** gamma
        return (driven - current) / lag

    current = np.empty_like(time)
    current[0] = quiescent
    for index in range(time.size - 1):
        moment, value = time[index], current[index]
        k1 = slope(moment, value)
        k2 = slope(moment + step / 2, value + step * k1 / 2)
        k3 = slope(moment + step / 2, value + step * k2 / 2)
        k4 = slope(moment + step, value + step * k3)
        current[index + 1] = value + step * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    last = slice(time.size - 2 * steps - 1, time.size - 1)
    phase = 2 * np.pi * frequency * time[last]
    first = abs(np.mean(current[last] * np.exp(-1j * phase)))
    second = abs(np.mean(current[last] * np.exp(-2j * phase)))
    return second / first


def copy_exponent(law, amplitude, frequency, tau, target, low=0.0, high=2.0, count=16):
    """The cascode pole's exponent that gives the circuit's second harmonic, by bisection."""
    ends = [copy_harmonics(law, amplitude, frequency, tau, gamma) for gamma in (low, high)]
    if not min(ends) <= target <= max(ends):
        raise MeasureError(f"no cascode exponent from {low:g} to {high:g} gives the copy's "
                           f"second harmonic of {20 * np.log10(target):.1f} dBc")
    rising = ends[1] > ends[0]
    for _ in range(count):
        middle = (low + high) / 2
        if (copy_harmonics(law, amplitude, frequency, tau, middle) < target) == rising:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# pins

def enable_threshold(level, current, vdd):
    """EN's trip point over VDD and the width of a tanh step through the 10% and 90% points."""
    level = np.asarray(level, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    final = current[-1]
    if not final > 0 or current[0] > 0.1 * final:
        raise MeasureError("the reference does not turn on across the EN sweep")
    points = []
    for share in (0.1, 0.5, 0.9):
        above = np.nonzero(current >= share * final)[0]
        index = above[0]
        if index == 0:
            raise MeasureError("the EN sweep starts above the trip point")
        fraction = (share * final - current[index - 1]) / (current[index] - current[index - 1])
        points.append(level[index - 1] + fraction * (level[index] - level[index - 1]))
    width = max((points[2] - points[0]) / (2 * np.arctanh(0.8)), 1e-3)
    return float(points[1] / vdd), float(width)


def output_law(voltage, current, operating):
    """Output conductance at the pin's operating voltage and the pin voltage of the tanh knee.

    The model's output is I tanh(V / voutsat) + gout V, so voutsat is where the current less
    gout V falls to tanh(1) of its value at the operating point.
    """
    voltage = np.asarray(voltage, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    near = np.abs(voltage - operating) <= 0.05
    if np.count_nonzero(near) < 3:
        raise MeasureError("the output sweep does not reach the pin's operating voltage")
    gout = max(float(np.polyfit(voltage[near], current[near], 1)[0]), 0.0)
    source = current - gout * voltage
    knee = np.tanh(1) * float(np.interp(operating, voltage, source))
    above = np.nonzero(source >= knee)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasureError("the output current has no knee in the sweep")
    index = above[0]
    fraction = (knee - source[index - 1]) / (source[index] - source[index - 1])
    return gout, float(voltage[index - 1] + fraction * (voltage[index] - voltage[index - 1]))


# comparisons

def response_errors(frequency, circuit, model, low, high):
    """Largest magnitude error in dB and phase error in degrees over [low, high]."""
    frequency = np.asarray(frequency, dtype=float)
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 2:
        raise MeasureError("no points in the compared band")
    ratio = np.asarray(model)[band] / np.asarray(circuit)[band]
    return (float(np.max(np.abs(20 * np.log10(np.abs(ratio))))),
            float(np.max(np.abs(np.degrees(np.angle(ratio))))))


def phase_error(frequency, circuit, model, at):
    ratio = interpolate(frequency, model, at) / interpolate(frequency, circuit, at)
    return float(abs(np.degrees(np.angle(ratio))))
