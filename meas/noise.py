"""Noise and supply-rejection figures of the records that run outside CI."""
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from meas import MeasureError, ac, guard
from meas.post import Corner
from meas.waves import read_table

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 20e3
INPUT_PEAK_A = 5e-6
BAND_RATIO = 1.6
WHITE_TOLERANCE = 0.02
REFERRAL_TOLERANCE = 0.02


def thermal_density(resistance, temp_c):
    """Short-circuit noise current density of a resistor, in A/rtHz."""
    if resistance <= 0:
        raise MeasureError(f"resistance {resistance:g} ohm is not positive")
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) / resistance)


def sine_rms(peak):
    return peak / math.sqrt(2)


def snr_db(signal_rms, noise_rms):
    if signal_rms <= 0 or noise_rms <= 0:
        raise MeasureError("signal or noise is zero")
    return 20 * math.log10(signal_rms / noise_rms)


def band(centre, ratio=BAND_RATIO):
    return centre / ratio, centre * ratio


def _spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 5 or frequency.shape != density.shape:
        raise MeasureError("spectrum too short or ragged")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("spectrum frequencies do not rise")
    if np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise MeasureError("spectrum is zero, negative or not finite")
    return frequency, density


def density_at(frequency, density, at):
    """Density at one frequency, interpolated in log-log."""
    frequency, density = _spectrum(frequency, density)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the spectrum")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def band_rms(frequency, density, low, high):
    """Root of the noise power between low and high, integrated from the density squared."""
    frequency, density = _spectrum(frequency, density)
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"band {low:g} to {high:g} Hz lies outside the spectrum")
    inside = (frequency > low) & (frequency < high)
    if np.count_nonzero(inside) < 4:
        raise MeasureError("fewer than four spectrum points in the band")
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([density_at(frequency, density, low)], density[inside],
                             [density_at(frequency, density, high)]))
    return float(math.sqrt(np.trapezoid(values ** 2, grid)))


def input_referred(output_density, gain):
    if np.any(np.asarray(gain) <= 0):
        raise MeasureError("the signal gain is zero")
    return output_density / gain


def gain_on(frequency, magnitude, grid):
    """Response on another sweep's frequencies, interpolated in log-log.

    ngspice steps .noise and .ac sweeps of the same range a little differently."""
    frequency, magnitude = _spectrum(frequency, magnitude)
    grid = np.asarray(grid, dtype=float)
    if grid.size == 0 or grid[0] < frequency[0] or grid[-1] > frequency[-1]:
        raise MeasureError("the noise sweep runs outside the signal sweep")
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(magnitude)))


def ripple_ua_per_mv(supply_a_per_v, signal_gain):
    """Input current that 1 mV of supply ripple equals, point by point."""
    supply = np.asarray(supply_a_per_v, dtype=float)
    signal = np.asarray(signal_gain, dtype=float)
    if supply.shape != signal.shape or np.any(signal <= 0):
        raise MeasureError("the supply and signal responses are ragged or the gain is zero")
    return 1e3 * supply / signal


def worst_in_band(frequency, values, low, high):
    """Frequency and value of the largest value between low and high."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (frequency >= low) & (frequency <= high)
    if frequency.shape != values.shape or not inside.any():
        raise MeasureError(f"no point between {low:g} and {high:g} Hz")
    index = np.flatnonzero(inside)[np.argmax(values[inside])]
    return float(frequency[index]), float(values[index])


def _probes(folder, corner, names):
    probes = guard.read_probes(folder / "run.log")
    missing = [name for name in ("iref", *names) if name not in probes]
    if missing:
        raise MeasureError(f"the deck printed no probe {', '.join(missing)}")
    guard.check_iref(abs(probes["iref"]) * 1e6, corner.process, corner.res, corner.temp)
    return probes


def _same_grid(first, second, what):
    if first.shape != second.shape or np.any(first != second):
        raise MeasureError(f"the {what} sweep does not match the signal sweep")


def _write_columns(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def check_white(name, measured, expected):
    if not abs(measured - expected) <= WHITE_TOLERANCE * expected:
        raise MeasureError(f"{name} gives {measured * 1e12:.4g} pA/rtHz against "
                           f"{expected * 1e12:.4g} pA/rtHz of 4kT/R")


def bench_noise(folder, corner):
    probes = _probes(folder, corner, ("poly_ohm", "white_plain", "white_poly"))

    # white-noise checks of the units and of the poly resistors
    check_white("the plain 20 kohm", probes["white_plain"], thermal_density(SOURCE_OHM, corner.temp))
    check_white("the res_high_po strip", probes["white_poly"],
                thermal_density(probes["poly_ohm"], corner.temp))

    signal = read_table(folder / "ac.txt", ["frequency", "bp"])
    noise = read_table(folder / "noise.txt", ["frequency", "onoise_spectrum", "inoise_spectrum"])
    frequency = noise["frequency"]
    output = noise["onoise_spectrum"]
    response = gain_on(signal["frequency"], signal["bp"], frequency)

    # input referral at f0, held against ngspice's own
    centre, _ = ac.peak(signal["frequency"], signal["bp"])
    gain = 10 ** (ac.gain_db(signal["frequency"], signal["bp"], centre) / 20)
    referred = input_referred(density_at(frequency, output, centre), gain)
    own = density_at(frequency, noise["inoise_spectrum"], centre)
    if not abs(own - referred) <= REFERRAL_TOLERANCE * referred:
        raise MeasureError(f"ngspice refers {own * 1e12:.4g} pA/rtHz to the input "
                           f"against {referred * 1e12:.4g} from the AC gain")

    low, high = band(centre)
    in_band = band_rms(frequency, output, low, high)
    signal_rms = sine_rms(INPUT_PEAK_A * gain)
    _write_columns(folder / "noise_density.txt", {
        "frequency": frequency,
        "bp": output,
        "input": input_referred(output, response),
    })
    return {
        "f0_mhz": centre / 1e6,
        "bp_gain_db": 20 * math.log10(gain),
        "in_pa_rthz": referred * 1e12,
        "bp_pa_rthz": density_at(frequency, output, centre) * 1e12,
        "bp_noise_na": in_band * 1e9,
        "bp_signal_ua": signal_rms * 1e6,
        "snr_db": snr_db(signal_rms, in_band),
        "source_pa_rthz": thermal_density(SOURCE_OHM, corner.temp) * 1e12,
    }


def bench_psrr(folder, corner):
    _probes(folder, corner, ())
    signal = read_table(folder / "ac.txt", ["frequency", "bp"])
    supply = read_table(folder / "supply.txt", ["frequency", "bp"])
    frequency = signal["frequency"]
    _same_grid(frequency, supply["frequency"], "supply")
    if np.any(supply["bp"] <= 0):
        raise MeasureError("the supply response is zero")

    centre, gain = ac.peak(frequency, signal["bp"])
    ripple = ripple_ua_per_mv(supply["bp"], signal["bp"])
    _write_columns(folder / "psrr.txt", {
        "frequency": frequency,
        "ripple": ripple,
        "vdd_db": 20 * np.log10(supply["bp"]),
        "bp_db": 20 * np.log10(signal["bp"]),
    })

    supply_f0 = 10 ** (ac.gain_db(frequency, supply["bp"], centre) / 20)
    worst_frequency, worst = worst_in_band(frequency, ripple, *band(centre))
    return {
        "f0_mhz": centre / 1e6,
        "ripple_f0_ua_per_mv": 1e3 * supply_f0 / gain,
        "ripple_band_ua_per_mv": worst,
        "ripple_band_mhz": worst_frequency / 1e6,
        "vdd_to_bp_f0_db": 20 * math.log10(supply_f0),
    }


BENCHES = {"noise": bench_noise, "psrr": bench_psrr}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.noise")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures = BENCHES[args.bench](Path(args.dir), Corner(os.environ))
    except MeasureError as error:
        print(f"error: {args.bench}: {error}")
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"error: {args.bench}: {name} is not finite")
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
