import numpy as np

from meas import MeasureError


def _check(frequency, magnitude):
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 5 or frequency.shape != magnitude.shape:
        raise MeasureError("AC data too short or ragged")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("AC frequencies do not rise")
    if np.any(magnitude <= 0):
        raise MeasureError("AC magnitude is zero or negative")
    return frequency, magnitude


def peak(frequency, magnitude):
    """Peak frequency and magnitude, refined by a parabola in log-log."""
    frequency, magnitude = _check(frequency, magnitude)
    index = int(np.argmax(magnitude))
    if index == 0 or index == frequency.size - 1:
        raise MeasureError("the response peaks at the edge of the sweep")
    x = np.log(frequency[index - 1:index + 2])
    y = np.log(magnitude[index - 1:index + 2])
    a, b, c = np.polyfit(x, y, 2)
    if a >= 0:
        return float(frequency[index]), float(magnitude[index])
    top = -b / (2 * a)
    return float(np.exp(top)), float(np.exp(c - b * b / (4 * a)))


def _crossing(x, y, level):
    """Log-frequency interpolation of the first crossing of level along x."""
    for index in range(len(y) - 1):
        if (y[index] - level) * (y[index + 1] - level) <= 0 and y[index] != y[index + 1]:
            share = (level - y[index]) / (y[index + 1] - y[index])
            return float(np.exp(np.log(x[index]) + share * (np.log(x[index + 1]) - np.log(x[index]))))
    return None


def quality(frequency, magnitude):
    """f0 over the -3 dB bandwidth."""
    frequency, magnitude = _check(frequency, magnitude)
    centre, top = peak(frequency, magnitude)
    level = top / np.sqrt(2)
    index = int(np.argmax(magnitude))
    low = _crossing(frequency[index::-1], magnitude[index::-1], level)
    high = _crossing(frequency[index:], magnitude[index:], level)
    if low is None or high is None:
        raise MeasureError("the -3 dB band runs past the sweep")
    return centre / (high - low)


def hf_peak_db(frequency, magnitude, low_ratio=5, high_ratio=20):
    """Highest response from low_ratio f0 to high_ratio f0 against the peak, in dB."""
    frequency, magnitude = _check(frequency, magnitude)
    centre, top = peak(frequency, magnitude)
    band = (frequency >= low_ratio * centre) & (frequency <= high_ratio * centre)
    if frequency[-1] < high_ratio * centre or not band.any():
        raise MeasureError("the sweep stops below the high-frequency band")
    return float(20 * np.log10(magnitude[band].max() / top))


def gain_db(frequency, magnitude, at):
    """Response at one frequency, interpolated in log-log, in dB."""
    frequency, magnitude = _check(frequency, magnitude)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(20 * np.log10(np.exp(np.interp(np.log(at), np.log(frequency), np.log(magnitude)))))
