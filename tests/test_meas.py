from pathlib import Path

import numpy as np
import pytest

from meas import MeasureError, ac, guard, post, tone, wake
from meas.waves import read_table, time_mean

CASES = Path(__file__).parent / "cases"
F0 = 150e6


def bandpass(frequency, centre, quality):
    s = 1j * frequency / centre
    return np.abs((s / quality) / (s * s + s / quality + 1))


def sweep():
    return np.logspace(6, 10, 2001)


# tones

def test_amplitude_of_a_known_sine():
    time = np.linspace(0, 40 / F0, 40001)
    value = 125e-6 + 3e-6 * np.sin(2 * np.pi * F0 * time + 0.3)
    assert tone.amplitude(time, value, F0, 0, 40) == pytest.approx(3e-6, rel=1e-3)


def test_thd_of_known_harmonics():
    time = np.linspace(0, 20 / F0, 40001)
    phase = 2 * np.pi * F0 * time
    value = np.sin(phase) + 0.02 * np.sin(2 * phase) + 0.01 * np.cos(3 * phase)
    assert tone.thd_dbc(time, value, F0, 0, 20) == pytest.approx(10 * np.log10(5e-4), abs=0.05)


def test_thd_needs_the_data():
    time = np.linspace(0, 5 / F0, 1001)
    with pytest.raises(MeasureError):
        tone.thd_dbc(time, np.sin(2 * np.pi * F0 * time), F0, 0, 10)


# AC response

@pytest.mark.parametrize("quality", [0.8, 1.25])
def test_centre_and_quality_of_a_bandpass(quality):
    frequency = sweep()
    magnitude = bandpass(frequency, 148e6, quality)
    centre, top = ac.peak(frequency, magnitude)
    assert centre == pytest.approx(148e6, rel=2e-3)
    assert top == pytest.approx(1.0, rel=1e-3)
    assert ac.quality(frequency, magnitude) == pytest.approx(quality, rel=5e-3)


def test_high_frequency_peak_of_a_bandpass():
    # |H(5 f0)| = (5/Q) / sqrt(24^2 + (5/Q)^2) = -10.9 dB for Q = 0.7
    frequency = sweep()
    assert ac.hf_peak_db(frequency, bandpass(frequency, F0, 0.7)) == pytest.approx(-10.9, abs=0.05)


def test_high_frequency_peak_sees_a_second_resonance():
    frequency = sweep()
    magnitude = bandpass(frequency, F0, 1.0) + 0.6 * bandpass(frequency, 1.2e9, 5.0)
    assert ac.hf_peak_db(frequency, magnitude) > -6


def test_peak_at_the_sweep_edge_fails():
    frequency = np.logspace(6, 7, 101)
    with pytest.raises(MeasureError):
        ac.peak(frequency, bandpass(frequency, F0, 1.0))


def test_gain_at_a_frequency():
    frequency = sweep()
    assert ac.gain_db(frequency, 0.5 * bandpass(frequency, F0, 1.0), F0) == pytest.approx(-6.02, abs=0.02)


# picking the worse

def test_gain_error_takes_the_worse_output_in_either_order():
    assert post.gain_error(-1.0, 2.5) == 2.5
    assert post.gain_error(2.5, -1.0) == 2.5
    assert post.gain_error(-3.1, 0.2) == 3.1


def test_powerdown_current_adds_magnitudes():
    # supply leakage leaving through IN must not cancel against the source current
    assert post.powerdown_current(1.26e-6, -0.36e-6) == pytest.approx(1.62e-6)
    assert post.powerdown_current(-0.36e-6, 1.26e-6) == pytest.approx(1.62e-6)


# supply ripple

def test_ripple_is_the_input_current_per_millivolt():
    # 1.0 mA/V from the supply against a gain of 0.865 equals 1.156 uA of input per mV
    assert post.ripple_ua_per_mv(1.0e-3, 0.865) == pytest.approx(1.156, rel=1e-3)
    assert post.ripple_ua_per_mv(0.865e-3, 1.0) == pytest.approx(0.865, rel=1e-3)
    with pytest.raises(MeasureError):
        post.ripple_ua_per_mv(1.0e-3, 0.0)


def _write_sweep(path, column, frequency, magnitude):
    lines = [f"frequency {column}"] + [f"{f:.9e} {m:.9e}" for f, m in zip(frequency, magnitude)]
    path.write_text("\n".join(lines) + "\n")


def test_supply_bench_reads_the_ripple_at_the_peak(tmp_path, monkeypatch):
    frequency = sweep()
    signal = 0.8 * bandpass(frequency, 150e6, 1.0)
    lines = ["frequency bp lp"] + [f"{f:.9e} {m:.9e} 1.0" for f, m in zip(frequency, signal)]
    (tmp_path / "ac.txt").write_text("\n".join(lines) + "\n")
    # supply path rising with frequency, 0.2 mA/V at 150 MHz
    _write_sweep(tmp_path / "supply.txt", "bp", frequency, 0.2e-3 * frequency / 150e6)
    (tmp_path / "run.log").write_text("probe iref 1.0e-05\n")
    table = tmp_path / "iref.csv"
    table.write_text("process,res,temp,vdd,iref_ua\ntt,typ,-40,1.8,10\ntt,typ,85,1.8,10\n")
    monkeypatch.setattr(guard, "DESIGN_TABLE", table)
    corner = post.Corner({"SIGNOFF_PROCESS": "tt", "SIGNOFF_RES": "typ", "SIGNOFF_TEMP": "27",
                          "SIGNOFF_VDD": "1.8"})
    figures = post.bench_supply(tmp_path, corner)
    assert figures["ripple_ua_per_mv"] == pytest.approx(0.25, rel=5e-3)

    _write_sweep(tmp_path / "supply.txt", "bp", frequency[::2], 0.2e-3 * frequency[::2] / 150e6)
    with pytest.raises(MeasureError):
        post.bench_supply(tmp_path, corner)
    (tmp_path / "supply.txt").unlink()
    with pytest.raises(MeasureError):
        post.bench_supply(tmp_path, corner)


# stack

def test_stack_margins_split_at_node_b():
    saturation = {"M1": 0.10, "M1C": 0.08, "M2": 0.12, "M2C": 0.09}
    low, high = post.stack_margins(0.80, 0.35, saturation)
    assert low == pytest.approx(170)
    assert high == pytest.approx(240)
    # a lower node B moves room from the lower half to the upper one
    low, high = post.stack_margins(0.80, 0.25, saturation)
    assert (low, high) == (pytest.approx(70), pytest.approx(340))


def _stack_log(path, **extra):
    probes = {"iref": 1.0e-05, "va": 0.92, "vb": 0.35, "vx1": 0.21, "vx2": 0.58, "sat_m1": 0.14,
              "sat_m1c": 0.09, "sat_m2": 0.17, "sat_m2c": 0.06, **extra}
    (path / "run.log").write_text("".join(f"probe {name} {value}\n" for name, value in probes.items()))


def _typical(tmp_path, monkeypatch):
    table = tmp_path / "iref.csv"
    table.write_text("process,res,temp,vdd,iref_ua\ntt,typ,-40,1.8,10\ntt,typ,85,1.8,10\n")
    monkeypatch.setattr(guard, "DESIGN_TABLE", table)
    return post.Corner({"SIGNOFF_PROCESS": "tt", "SIGNOFF_RES": "typ", "SIGNOFF_TEMP": "27",
                        "SIGNOFF_VDD": "1.8"})


def test_stack_takes_the_tightest_line_source(tmp_path, monkeypatch):
    corner = _typical(tmp_path, monkeypatch)
    _stack_log(tmp_path, room_sg2=0.09, room_sc1=0.43, room_sc2=0.028)
    figures = post.bench_stack(tmp_path, corner)
    assert figures["line_source_mv"] == pytest.approx(28)
    assert figures["m2_mv"] == pytest.approx(60)


def test_stack_needs_every_line_source_once_one_is_printed(tmp_path, monkeypatch):
    corner = _typical(tmp_path, monkeypatch)
    _stack_log(tmp_path, room_sg2=0.09, room_sc2=0.028)
    with pytest.raises(MeasureError, match="room_sc1"):
        post.bench_stack(tmp_path, corner)


# enable levels

def _enable_log(path, shifts):
    levels = {"vbn": 0.71, "vbp": 1.21, "vpb": 0.70, "vg2": 1.37, "vc1": 1.03, "vc2": 1.40}
    lines = ["probe iref 1.0e-05", "probe trip_share 0.46"]
    for line, level in levels.items():
        lines.append(f"probe {line}_full {level}")
        for copy in ("low", "weak"):
            lines.append(f"probe {line}_{copy} {level + shifts.get((line, copy), 0.0)}")
    (path / "run.log").write_text("\n".join(lines) + "\n")


def test_enable_takes_the_largest_move_of_either_copy(tmp_path, monkeypatch):
    corner = _typical(tmp_path, monkeypatch)
    _enable_log(tmp_path, {("vc2", "low"): -0.153, ("vbn", "weak"): 0.004})
    figures = post.bench_enable(tmp_path, corner)
    assert figures["line_shift_mv"] == pytest.approx(153)
    assert figures["trip_share"] == pytest.approx(0.46)
    _enable_log(tmp_path, {})
    assert post.bench_enable(tmp_path, corner)["line_shift_mv"] == pytest.approx(0)


def test_enable_needs_every_line(tmp_path, monkeypatch):
    corner = _typical(tmp_path, monkeypatch)
    _enable_log(tmp_path, {})
    text = (tmp_path / "run.log").read_text().replace("probe vpb_weak", "probe vpb_weakest")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasureError, match="vpb_weak"):
        post.bench_enable(tmp_path, corner)


# wake-up

def test_rising_edge_time():
    time = np.linspace(0, 10e-9, 101)
    value = np.clip((time - 4e-9) / 1e-9, 0, 1) * 1.8
    assert wake.rising_edge(time, value, 0.9) == pytest.approx(4.5e-9, abs=1e-12)
    with pytest.raises(MeasureError):
        wake.rising_edge(time, value[::-1], 0.9)


def test_wake_time_counts_the_last_cycle_outside_the_band():
    ends = np.arange(1, 9) * 1e-9
    amplitudes = np.array([0.1, 0.5, 0.8, 0.95, 0.86, 1.0, 1.02, 1.0])
    delay, settled = wake.wake_time(ends, amplitudes, 1.0, 0.0)
    assert settled
    assert delay == pytest.approx(5e-9)


def test_wake_time_counts_overshoot_too():
    ends = np.arange(1, 7) * 1e-9
    amplitudes = np.array([0.95, 1.2, 1.0, 1.0, 1.0, 1.0])
    assert wake.wake_time(ends, amplitudes, 1.0, 0.0)[0] == pytest.approx(2e-9)


def test_wake_time_reports_a_run_that_never_settles():
    ends = np.arange(1, 5) * 1e-9
    delay, settled = wake.wake_time(ends, np.array([0.1, 0.95, 1.0, 0.5]), 1.0, 0.0)
    assert not settled
    assert delay == pytest.approx(4e-9)


def test_envelope_of_a_slow_tail():
    # BP settles with a 200 ns time constant: 1 dB is reached at -ln(1 - 10^(-1/20)) * 200 ns
    time = np.linspace(0, 2e-6, 400001)
    envelope = 1 - np.exp(-time / 200e-9)
    value = envelope * np.sin(2 * np.pi * F0 * time)
    ends, amplitudes = tone.cycle_amplitudes(time, value, F0, 0.0, time[-1])
    delay, settled = wake.wake_time(ends, amplitudes, 1.0, 0.0)
    assert settled
    assert delay == pytest.approx(-np.log(1 - 10 ** (-1 / 20)) * 200e-9, abs=2 / F0)


def test_cycle_amplitude_ignores_a_settling_offset():
    time = np.linspace(0, 400e-9, 80001)
    value = 120e-6 + 180e-6 * np.exp(-time / 60e-9) + 1.6e-6 * np.sin(2 * np.pi * F0 * time)
    _, amplitudes = tone.cycle_amplitudes(time, value, F0, 50e-9, 400e-9)
    assert np.abs(amplitudes / 1.6e-6 - 1).max() < 0.05


def test_settled_run_must_be_flat():
    time = np.linspace(0, 1e-6, 200001)
    drifting = (1 + time / 1e-6) * np.sin(2 * np.pi * F0 * time)
    with pytest.raises(MeasureError):
        wake.steady_amplitude(time, drifting, F0)


# guards

def test_design_current_is_interpolated_in_temperature():
    table = CASES / "iref_design_case.csv"
    assert guard.design_iref("tt", "typ", 56, table) == pytest.approx(11.0)
    assert guard.design_iref("ss", "high", -40, table) == pytest.approx(6.0)


def test_reference_window_holds_on_both_sides():
    table = CASES / "iref_design_case.csv"
    guard.check_iref(11.5, "tt", "typ", 27, table)
    guard.check_iref(8.5, "tt", "typ", 27, table)
    for current in (12.5, 7.5, 0.0):
        with pytest.raises(MeasureError):
            guard.check_iref(current, "tt", "typ", 27, table)


def test_design_current_needs_its_corner():
    table = CASES / "iref_design_case.csv"
    with pytest.raises(MeasureError):
        guard.design_iref("ff", "low", 27, table)
    with pytest.raises(MeasureError):
        guard.design_iref("tt", "typ", 125, table)
    with pytest.raises(MeasureError):
        guard.design_iref("tt", "typ", 27, CASES / "no_such_table.csv")


def test_amplitude_window_in_either_direction():
    guard.check_amplitude(-1.0, -2.9)
    for transient in (-5.0, 1.5):
        with pytest.raises(MeasureError):
            guard.check_amplitude(transient, -1.7)


def test_probes_are_read_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\nprobe iref 1.02e-05\nprobe en_fall 1e-07\n")
    assert guard.read_probes(log) == {"iref": 1.02e-05, "en_fall": 1e-07}
    log.write_text("probe iref ten\n")
    with pytest.raises(MeasureError):
        guard.read_probes(log)


# input files

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "ac.txt", ["frequency"])


@pytest.mark.parametrize("name", ["ac_garbled.txt", "ac_ragged.txt"])
def test_garbled_file_fails(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name, ["frequency", "bp", "lp"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency bp\n1e6 0.1\n2e6 0.2\n")
    with pytest.raises(MeasureError):
        read_table(path, ["frequency", "bp", "lp"])


def test_time_mean_of_a_ramp():
    time = np.array([0.0, 1e-9, 5e-9, 10e-9])
    value = time * 1e9
    assert time_mean(time, value, 2e-9, 6e-9) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        time_mean(time, value, 2e-9, 20e-9)


# a whole post step

def test_ac_bench_end_to_end(tmp_path, monkeypatch, capsys):
    frequency = sweep()
    magnitude = 0.82 * bandpass(frequency, 151e6, 0.95)
    lines = ["frequency bp lp"] + [f"{f:.9e} {m:.9e} 1.0" for f, m in zip(frequency, magnitude)]
    (tmp_path / "ac.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "run.log").write_text("probe iref 1.0e-05\n")
    table = tmp_path / "iref.csv"
    table.write_text("process,res,temp,vdd,iref_ua\ntt,typ,-40,1.8,10\ntt,typ,85,1.8,10\n")
    monkeypatch.setattr(guard, "DESIGN_TABLE", table)
    environ = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_RES": "typ", "SIGNOFF_TEMP": "27",
               "SIGNOFF_VDD": "1.8", "SIGNOFF_DIR": str(tmp_path)}
    for key, value in environ.items():
        monkeypatch.setenv(key, value)
    assert post.main(["ac"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["f0_mhz"]) == pytest.approx(151, rel=2e-3)
    assert float(printed["q"]) == pytest.approx(0.95, rel=5e-3)

    (tmp_path / "run.log").write_text("probe iref 0\n")
    assert post.main(["ac"]) == 1
