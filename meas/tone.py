import numpy as np

from meas import MeasureError

POINTS_PER_PERIOD = 256


def resample(time, value, frequency, start, periods):
    """Uniform samples over whole periods of frequency from start."""
    if periods < 1:
        raise MeasureError("fewer than one period to analyse")
    stop = start + periods / frequency
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"{periods} periods from {start:g} s run past the data "
                           f"({time[0]:g} to {time[-1]:g} s)")
    count = int(round(periods)) * POINTS_PER_PERIOD
    grid = start + np.arange(count) / (POINTS_PER_PERIOD * frequency)
    return grid, np.interp(grid, time, value)


def phasor(time, value, frequency, start, periods, harmonic=1):
    """Complex amplitude of one harmonic over whole periods."""
    grid, samples = resample(time, value, frequency, start, periods)
    omega = 2 * np.pi * frequency * harmonic
    return 2 * np.mean(samples * np.exp(-1j * omega * (grid - start)))


def amplitude(time, value, frequency, start, periods, harmonic=1):
    return float(abs(phasor(time, value, frequency, start, periods, harmonic)))


def thd_dbc(time, value, frequency, start, periods, highest=5):
    """Harmonics 2 to highest against the fundamental, in dBc."""
    fundamental = amplitude(time, value, frequency, start, periods)
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    power = sum(amplitude(time, value, frequency, start, periods, order) ** 2
                for order in range(2, highest + 1))
    if power <= 0:
        return -300.0
    return float(10 * np.log10(power / fundamental ** 2))


def cycle_amplitudes(time, value, frequency, start, stop):
    """Fundamental amplitude of each whole period from start to stop.

    Each period is fitted with an offset and a slope beside the tone, because the output's DC
    level is still settling after a wake-up and a plain projection reads its slope as signal.
    """
    period = 1 / frequency
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError("no whole period in the window")
    ends = start + period * np.arange(1, count + 1)
    amplitudes = []
    for end in ends:
        grid, samples = resample(time, value, frequency, end - period, 1)
        phase = 2 * np.pi * frequency * (grid - grid[0])
        basis = np.column_stack([np.ones_like(grid), phase, np.cos(phase), np.sin(phase)])
        coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
        amplitudes.append(np.hypot(coefficients[2], coefficients[3]))
    return ends, np.array(amplitudes)
