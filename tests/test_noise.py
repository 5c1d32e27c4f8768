import csv
import math
from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, guard, noise, records
from meas.post import Corner

CASES = Path(__file__).parent / "cases"
F0 = 150e6
TT = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_RES": "typ", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"}


def bandpass(frequency, centre, quality):
    s = 1j * frequency / centre
    return np.abs((s / quality) / (s * s + s / quality + 1))


def sweep():
    # 400 points a decade, as the decks sweep
    return np.logspace(7, np.log10(2e9), 921)


def _write(path, columns):
    names = list(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row)
                                 for row in zip(*(columns[name] for name in names))]
    path.write_text("\n".join(lines) + "\n")


# signal and noise arithmetic

def test_rms_of_a_known_sine():
    time = np.linspace(0, 10 / F0, 100001)
    wave = 5e-6 * np.sin(2 * np.pi * F0 * time + 0.4)
    sampled = math.sqrt(np.trapezoid(wave ** 2, time) / time[-1])
    assert noise.sine_rms(5e-6) == pytest.approx(sampled, rel=1e-4)
    assert noise.sine_rms(5e-6) == pytest.approx(3.5355e-6, rel=1e-4)


def test_snr_of_signal_against_noise_in_both_orders():
    assert noise.snr_db(1e-6, 100e-9) == pytest.approx(20.0)
    assert noise.snr_db(100e-9, 1e-6) == pytest.approx(-20.0)
    with pytest.raises(MeasureError):
        noise.snr_db(1e-6, 0.0)


def test_thermal_density_of_the_source():
    assert noise.thermal_density(20e3, 27) * 1e12 == pytest.approx(0.9104, rel=1e-3)
    assert noise.thermal_density(20e3, 85) * 1e12 == pytest.approx(0.9104 * math.sqrt(358.15 / 300.15),
                                                                   rel=1e-3)
    with pytest.raises(MeasureError):
        noise.thermal_density(0, 27)


def test_band_is_f0_over_and_times_the_ratio():
    low, high = noise.band(F0)
    assert low == pytest.approx(93.75e6)
    assert high == pytest.approx(240e6)


# integration over the band

def test_white_density_integrates_to_density_squared_times_bandwidth():
    frequency = sweep()
    density = np.full_like(frequency, 3e-12)
    low, high = noise.band(F0)
    result = noise.band_rms(frequency, density, low, high) * 1e9
    assert result ** 2 == pytest.approx(9e-6 * (high - low), rel=1e-6)


def test_rising_density_is_not_density_times_bandwidth():
    # density a f, so the power is a^2 (high^3 - low^3) / 3
    frequency = sweep()
    slope = 1e-19
    low, high = noise.band(F0)
    exact = math.sqrt(slope ** 2 * (high ** 3 - low ** 3) / 3)
    result = noise.band_rms(frequency, slope * frequency, low, high)
    assert result / exact == pytest.approx(1, rel=1e-4)
    shortcut = slope * F0 * math.sqrt(high - low)
    assert abs(shortcut - exact) > 0.1 * exact


def test_flicker_density_integrates_to_a_logarithm():
    frequency = sweep()
    low, high = noise.band(F0)
    power = 1e-20
    result = noise.band_rms(frequency, np.sqrt(power / frequency), low, high)
    assert result ** 2 / power == pytest.approx(math.log(high / low), rel=1e-4)


def test_band_outside_the_spectrum_fails():
    frequency = np.logspace(8, 9, 401)
    with pytest.raises(MeasureError):
        noise.band_rms(frequency, np.full_like(frequency, 1e-12), *noise.band(F0))


def test_spectrum_with_a_zero_fails():
    frequency = sweep()
    density = np.full_like(frequency, 1e-12)
    density[400] = 0
    with pytest.raises(MeasureError):
        noise.band_rms(frequency, density, *noise.band(F0))


# referral to the input

def test_input_referral_divides_by_the_gain():
    assert noise.input_referred(4e-12, 0.5) * 1e12 == pytest.approx(8)
    assert noise.input_referred(4e-12, 2.0) * 1e12 == pytest.approx(2)
    with pytest.raises(MeasureError):
        noise.input_referred(4e-12, 0.0)


def test_gain_on_another_grid():
    frequency = sweep()
    grid = np.logspace(7, 9, 801)
    gain = noise.gain_on(frequency, bandpass(frequency, F0, 1.0), grid)
    assert gain == pytest.approx(bandpass(grid, F0, 1.0), rel=1e-4)
    with pytest.raises(MeasureError):
        noise.gain_on(frequency, bandpass(frequency, F0, 1.0), np.logspace(6, 9, 10))


# supply ripple

def test_ripple_per_millivolt():
    assert noise.ripple_ua_per_mv([1e-4], [0.5]) == pytest.approx([0.2])
    assert noise.ripple_ua_per_mv([1e-4], [2.0]) == pytest.approx([0.05])
    with pytest.raises(MeasureError):
        noise.ripple_ua_per_mv([1e-4], [0.0])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_band_in_either_order(order):
    frequency = np.array([50e6, 100e6, 150e6, 200e6, 300e6])
    values = np.array([9.0, 0.1, 0.2, 0.3, 9.0])
    values[1:4] = values[1:4][::order]
    where, worst = noise.worst_in_band(frequency, values, *noise.band(F0))
    assert worst == pytest.approx(0.3)
    assert where == (200e6 if order == 1 else 100e6)


def test_worst_in_an_empty_band_fails():
    with pytest.raises(MeasureError):
        noise.worst_in_band([1e6, 2e6], [1.0, 2.0], *noise.band(F0))


# whole post steps

def noise_run(folder, monkeypatch, output=2e-11, gain=0.8, white_poly=None):
    frequency = sweep()
    response = gain * bandpass(frequency, F0, 1.0)
    _write(folder / "ac.txt", {"frequency": frequency, "bp": response})
    # the noise sweep sits a little off the signal sweep, as ngspice steps it
    grid = frequency[:-1] * (1 - 2e-6)
    grid[0] = frequency[0]
    density = np.full_like(grid, output)
    _write(folder / "noise.txt", {"frequency": grid, "onoise_spectrum": density,
                                  "inoise_spectrum": density / noise.gain_on(frequency, response, grid)})
    white = noise.thermal_density(20e3, 27)
    poly = white_poly if white_poly is not None else noise.thermal_density(21e3, 27)
    (folder / "run.log").write_text(f"probe iref 1.0e-05\nprobe poly_ohm 21000\n"
                                    f"probe white_plain {white:.6e}\nprobe white_poly {poly:.6e}\n")
    monkeypatch.setattr(guard, "DESIGN_TABLE", CASES / "iref_design_case.csv")


def test_noise_bench_on_a_white_output(tmp_path, monkeypatch):
    noise_run(tmp_path, monkeypatch)
    figures = noise.bench_noise(tmp_path, Corner(TT))
    low, high = noise.band(F0)
    assert figures["f0_mhz"] == pytest.approx(150, rel=2e-3)
    assert figures["in_pa_rthz"] == pytest.approx(25, rel=1e-3)
    assert figures["bp_noise_na"] == pytest.approx(2e-11 * math.sqrt(high - low) * 1e9, rel=1e-3)
    assert figures["bp_signal_ua"] == pytest.approx(0.8 * 5 / math.sqrt(2), rel=1e-3)
    expected = 20 * math.log10(0.8 * 5e-6 / math.sqrt(2) / (2e-11 * math.sqrt(high - low)))
    assert figures["snr_db"] == pytest.approx(expected, abs=0.01)
    assert figures["source_pa_rthz"] == pytest.approx(0.9104, rel=1e-3)
    written = (tmp_path / "noise_density.txt").read_text().splitlines()
    assert written[0].split() == ["frequency", "bp", "input"]


def test_noise_bench_fails_on_a_silent_poly_resistor(tmp_path, monkeypatch):
    noise_run(tmp_path, monkeypatch, white_poly=0.0)
    with pytest.raises(MeasureError):
        noise.bench_noise(tmp_path, Corner(TT))


def test_noise_bench_fails_when_ngspice_refers_otherwise(tmp_path, monkeypatch):
    noise_run(tmp_path, monkeypatch)
    table = (tmp_path / "noise.txt").read_text().splitlines()
    fields = [line.split() for line in table]
    for row in fields[1:]:
        row[2] = f"{2 * float(row[2]):.9e}"
    (tmp_path / "noise.txt").write_text("\n".join(" ".join(row) for row in fields) + "\n")
    with pytest.raises(MeasureError):
        noise.bench_noise(tmp_path, Corner(TT))


def test_noise_bench_fails_without_its_files(tmp_path, monkeypatch):
    noise_run(tmp_path, monkeypatch)
    (tmp_path / "noise.txt").unlink()
    with pytest.raises(MeasureError):
        noise.bench_noise(tmp_path, Corner(TT))


def test_noise_bench_fails_on_a_garbled_spectrum(tmp_path, monkeypatch):
    noise_run(tmp_path, monkeypatch)
    (tmp_path / "noise.txt").write_text((CASES / "noise_garbled.txt").read_text())
    with pytest.raises(MeasureError):
        noise.bench_noise(tmp_path, Corner(TT))


def test_noise_bench_fails_on_a_dead_reference(tmp_path, monkeypatch):
    noise_run(tmp_path, monkeypatch)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("probe iref 1.0e-05", "probe iref 1.0e-08"))
    with pytest.raises(MeasureError):
        noise.bench_noise(tmp_path, Corner(TT))


def test_psrr_bench_reads_the_ripple_at_the_peak(tmp_path, monkeypatch):
    frequency = np.logspace(6, 9, 601)
    _write(tmp_path / "ac.txt", {"frequency": frequency, "bp": 0.8 * bandpass(frequency, F0, 1.0)})
    # supply path rising with frequency, 0.2 mA/V at f0
    _write(tmp_path / "supply.txt", {"frequency": frequency, "bp": 0.2e-3 * frequency / F0})
    (tmp_path / "run.log").write_text("probe iref 1.0e-05\n")
    monkeypatch.setattr(guard, "DESIGN_TABLE", CASES / "iref_design_case.csv")
    figures = noise.bench_psrr(tmp_path, Corner(TT))
    assert figures["ripple_f0_ua_per_mv"] == pytest.approx(0.25, rel=5e-3)
    assert figures["vdd_to_bp_f0_db"] == pytest.approx(20 * math.log10(0.2e-3), abs=0.01)
    assert figures["ripple_band_mhz"] == pytest.approx(240, rel=5e-3)

    _write(tmp_path / "supply.txt", {"frequency": frequency[::2], "bp": 0.2e-3 * frequency[::2] / F0})
    with pytest.raises(MeasureError):
        noise.bench_psrr(tmp_path, Corner(TT))


def test_post_step_reports_an_error(tmp_path, monkeypatch, capsys):
    for key, value in TT.items():
        monkeypatch.setenv(key, value)
    assert noise.main(["noise", "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("error: noise:")


# the record tables

def test_figures_are_read_from_a_post_log():
    figures = records.read_figures(CASES / "records_noise" / "tt" / "post.log", records.NOISE_FIGURES)
    assert figures["snr_db"] == pytest.approx(23.4)


def test_garbled_or_short_post_logs_fail(tmp_path):
    with pytest.raises(MeasureError):
        records.read_figures(CASES / "post_garbled.log", ["f0_mhz", "snr_db"])
    with pytest.raises(MeasureError):
        records.read_figures(CASES / "records_psrr" / "tt" / "post.log", records.NOISE_FIGURES)
    with pytest.raises(MeasureError):
        records.read_figures(tmp_path / "post.log", ["f0_mhz"])


def _rows(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# make ")
    return list(csv.DictReader(line for line in lines if not line.startswith("#")))


def test_noise_record_lists_every_failed_corner(tmp_path):
    names = ["tt", "slow", "fast", "cold"]
    results = records.collect(CASES / "records_noise", records.NOISE_FIGURES, "noise_density.txt",
                              ["frequency", "bp", "input"], names)
    records.write_noise_csv(tmp_path / "noise.csv", results)
    rows = {row["corner"]: row for row in _rows(tmp_path / "noise.csv")}
    assert list(rows) == names
    assert rows["tt"]["status"] == "ok" and float(rows["tt"]["in_pa_rthz"]) == pytest.approx(22)
    assert rows["slow"]["status"] == "failed" and "reference current" in rows["slow"]["reason"]
    assert rows["fast"]["status"] == "failed" and "no such vector" in rows["fast"]["reason"]
    assert rows["cold"]["status"] == "failed" and rows["cold"]["reason"] == "no run folder"
    records.plot_noise(tmp_path / "noise.png", results)
    assert (tmp_path / "noise.png").stat().st_size > 0


def test_psrr_record_fails_a_short_sweep(tmp_path):
    results = records.collect(CASES / "records_psrr", records.PSRR_FIGURES, "psrr.txt",
                              ["frequency", "ripple", "vdd_db"], ["tt", "slow"], records.psrr_points)
    records.write_psrr_csv(tmp_path / "psrr.csv", results)
    rows = _rows(tmp_path / "psrr.csv")
    good = [row for row in rows if row["corner"] == "tt"]
    assert len(good) == len(records.PSRR_POINTS) and all(row["status"] == "ok" for row in good)
    assert float(good[0]["ripple_ua_per_mv"]) == pytest.approx(3.0)
    assert float(good[20]["ripple_ua_per_mv"]) == pytest.approx(0.2)
    assert float(good[-1]["vdd_to_bp_db"]) == pytest.approx(-64)
    slow = [row for row in rows if row["corner"] == "slow"]
    assert len(slow) == 1 and slow[0]["status"] == "failed" and "1 GHz" in slow[0]["reason"]
    records.plot_psrr(tmp_path / "psrr.png", results)
    assert (tmp_path / "psrr.png").stat().st_size > 0


def test_record_corners_are_the_sign_off_corners():
    assert records.corners() == ["tt", "slow", "fast"]
