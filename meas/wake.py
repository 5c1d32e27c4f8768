import numpy as np

from meas import MeasureError
from meas.tone import cycle_amplitudes


def rising_edge(time, value, level):
    """First time value rises through level."""
    above = value >= level
    for index in range(1, len(value)):
        if above[index] and not above[index - 1]:
            share = (level - value[index - 1]) / (value[index] - value[index - 1])
            return float(time[index - 1] + share * (time[index] - time[index - 1]))
    raise MeasureError("no rising edge")


def steady_amplitude(time, value, frequency, cycles=20, spread_db=0.1):
    """Mean cycle amplitude over the last cycles of a run that is already settled."""
    start = time[-1] - cycles / frequency
    _, amplitudes = cycle_amplitudes(time, value, frequency, start, time[-1])
    levels = 20 * np.log10(amplitudes)
    if levels.max() - levels.min() > spread_db:
        raise MeasureError(f"the settled run moves by {levels.max() - levels.min():.2f} dB "
                           f"over its last {cycles} cycles")
    return float(amplitudes.mean())


def wake_time(ends, amplitudes, steady, start, band_db=1.0):
    """Time from start after which every cycle lies within band_db of steady.

    Returns the time and whether the last cycle is inside the band.
    """
    error = np.abs(20 * np.log10(np.maximum(amplitudes, 1e-30) / steady))
    outside = np.nonzero(error > band_db)[0]
    if outside.size == 0:
        return float(ends[0] - start), True
    last = outside[-1]
    if last == len(ends) - 1:
        return float(ends[-1] - start), False
    return float(ends[last] - start), True
