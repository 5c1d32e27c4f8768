"""Testbench figures from the files that a deck leaves in its run folder."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from meas import MeasureError, ac, guard, tone, wake
from meas.waves import read_table, time_mean

INPUT_FUNCTION_A = 1e-6
INPUT_WAKE_A = 2e-6
INPUT_THD_A = 5e-6


class Corner:
    def __init__(self, environ):
        try:
            self.process = environ["SIGNOFF_PROCESS"]
            self.res = environ["SIGNOFF_RES"]
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vdd = float(environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as error:
            raise MeasureError(f"corner not given in the environment: {error}") from None


def _reference(probes, corner, name="iref"):
    if name not in probes:
        raise MeasureError(f"the deck printed no probe {name}")
    guard.check_iref(abs(probes[name]) * 1e6, corner.process, corner.res, corner.temp)


def _drive(probes):
    if "fdrive" not in probes:
        raise MeasureError("the deck printed no probe fdrive")
    return probes["fdrive"]


def _ac(folder):
    table = read_table(folder / "ac.txt", ["frequency", "bp", "lp"])
    return table["frequency"], table["bp"], table["lp"]


def bench_ac(folder, corner):
    probes = guard.read_probes(folder / "run.log")
    _reference(probes, corner)
    frequency, bp, _ = _ac(folder)
    centre, _ = ac.peak(frequency, bp)
    return {
        "f0_mhz": centre / 1e6,
        "q": ac.quality(frequency, bp),
        "hf_peak_db": ac.hf_peak_db(frequency, bp),
    }


def gain_error(bp_db, lp_db):
    """The larger gain error of the two outputs."""
    return max(abs(bp_db), abs(lp_db))


def function_gains(folder, probes):
    """BP gain at f0 and LP gain at f0/8 in dB, from the function bench's transient."""
    frequency, bp, _ = _ac(folder)
    centre = _drive(probes)
    wave = read_table(folder / "tran.txt", ["time", "ibp", "ilp"])
    slow = centre / 8
    periods = int(probes.get("slow_periods", 0))
    if periods < 1:
        raise MeasureError("the deck printed no probe slow_periods")
    start = wave["time"][-1] - periods / slow
    bp_db = 20 * np.log10(tone.amplitude(wave["time"], wave["ibp"], centre, start, 8 * periods)
                          / INPUT_FUNCTION_A)
    lp_db = 20 * np.log10(tone.amplitude(wave["time"], wave["ilp"], slow, start, periods)
                          / INPUT_FUNCTION_A)
    guard.check_amplitude(bp_db, ac.gain_db(frequency, bp, centre))
    return bp_db, lp_db


def bench_function(folder, corner):
    probes = guard.read_probes(folder / "run.log")
    _reference(probes, corner)
    return {"gain_err_db": gain_error(*function_gains(folder, probes))}


def bench_thd(folder, corner):
    probes = guard.read_probes(folder / "run.log")
    _reference(probes, corner)
    frequency, bp, _ = _ac(folder)
    centre = _drive(probes)
    wave = read_table(folder / "tran.txt", ["time", "ibp"])
    periods = int(probes.get("periods", 0))
    if periods < 1:
        raise MeasureError("the deck printed no probe periods")
    start = wave["time"][-1] - periods / centre
    level = 20 * np.log10(tone.amplitude(wave["time"], wave["ibp"], centre, start, periods)
                          / INPUT_THD_A)
    guard.check_amplitude(level, ac.gain_db(frequency, bp, centre))
    return {"thd_dbc": tone.thd_dbc(wave["time"], wave["ibp"], centre, start, periods)}


def bench_wake(folder, corner):
    probes = guard.read_probes(folder / "run.log")
    _reference(probes, corner)
    _reference(probes, corner, "iref_settled")
    frequency, bp, _ = _ac(folder)
    centre = _drive(probes)
    wave = read_table(folder / "tran.txt", ["time", "ibp", "ibp_settled", "en"])
    steady = wake.steady_amplitude(wave["time"], wave["ibp_settled"], centre)
    guard.check_amplitude(20 * np.log10(steady / INPUT_WAKE_A), ac.gain_db(frequency, bp, centre))

    enable = wake.rising_edge(wave["time"], wave["en"], corner.vdd / 2)
    ends, amplitudes = tone.cycle_amplitudes(wave["time"], wave["ibp"], centre, enable,
                                             wave["time"][-1])
    final_db = 20 * np.log10(amplitudes[-1] / INPUT_WAKE_A)
    guard.check_amplitude(final_db, ac.gain_db(frequency, bp, centre))
    delay, settled = wake.wake_time(ends, amplitudes, steady, enable)
    if not settled:
        print(f"note: BP is still outside 1 dB of the settled amplitude at the end of the run")
    return {"t_wake_ns": delay * 1e9}


def ripple_ua_per_mv(supply_a_per_v, signal_gain):
    """Input current that 1 mV of supply ripple equals at the BP output."""
    if signal_gain <= 0:
        raise MeasureError("the BP gain is zero")
    return 1e3 * supply_a_per_v / signal_gain


def bench_supply(folder, corner):
    probes = guard.read_probes(folder / "run.log")
    _reference(probes, corner)
    frequency, bp, _ = _ac(folder)
    centre, gain = ac.peak(frequency, bp)
    ripple = read_table(folder / "supply.txt", ["frequency", "bp"])
    if ripple["frequency"].shape != frequency.shape or np.any(ripple["frequency"] != frequency):
        raise MeasureError("the supply sweep does not match the signal sweep")
    supply = 10 ** (ac.gain_db(ripple["frequency"], ripple["bp"], centre) / 20)
    return {"ripple_ua_per_mv": ripple_ua_per_mv(supply, gain)}


LINE_SOURCES = ("sg2", "sc1", "sc2")
LINES = ("vbn", "vbp", "vpb", "vg2", "vc1", "vc2")
ENABLE_COPIES = ("low", "weak")


def stack_margins(va, vb, saturation):
    """Room of each half of the stack under A over its two saturation voltages, in mV."""
    low = vb - saturation["M1"] - saturation["M1C"]
    high = va - vb - saturation["M2"] - saturation["M2C"]
    return 1e3 * low, 1e3 * high


def bench_stack(folder, corner):
    probes = guard.read_probes(folder / "run.log")
    _reference(probes, corner)
    names = {"M1": "sat_m1", "M1C": "sat_m1c", "M2": "sat_m2", "M2C": "sat_m2c"}
    missing = [probe for probe in ("va", "vb", *names.values()) if probe not in probes]
    if missing:
        raise MeasureError(f"the deck printed no probe {', '.join(missing)}")
    saturation = {device: probes[probe] for device, probe in names.items()}
    low, high = stack_margins(probes["va"], probes["vb"], saturation)
    figures = {"low_half_mv": low, "high_half_mv": high}
    if "vx1" in probes and "vx2" in probes:
        nodes = [0.0, probes["vx1"], probes["vb"], probes["vx2"], probes["va"]]
        for index, device in enumerate(("M1", "M1C", "M2", "M2C")):
            room = nodes[index + 1] - nodes[index] - saturation[device]
            figures[f"{device.lower()}_mv"] = 1e3 * room
    sources = [f"room_{line}" for line in LINE_SOURCES]
    if any(name in probes for name in sources):
        missing = [name for name in sources if name not in probes]
        if missing:
            raise MeasureError(f"the deck printed no probe {', '.join(missing)}")
        figures["line_source_mv"] = 1e3 * min(probes[name] for name in sources)
    return figures


def bench_power(folder, corner):
    wave = read_table(folder / "tran.txt", ["time", "ivdd", "iref"])
    stop = wave["time"][-1]
    guard.check_iref(abs(wave["iref"][-1]) * 1e6, corner.process, corner.res, corner.temp)
    current = time_mean(wave["time"], wave["ivdd"], stop - 200e-9, stop)
    return {"p_uw": abs(current) * corner.vdd * 1e6}


def powerdown_current(vdd_current, source_current):
    """Supply and mixer-source currents added as magnitudes, so neither hides the other."""
    return abs(vdd_current) + abs(source_current)


def bench_pd(folder, corner):
    probes = guard.read_probes(folder / "run.log")
    _reference(probes, corner)
    wave = read_table(folder / "tran.txt", ["time", "ivdd", "isource", "en"])
    falling = probes.get("en_fall")
    if falling is None:
        raise MeasureError("the deck printed no probe en_fall")
    start = falling + 2e-6
    supply = time_mean(wave["time"], wave["ivdd"], start, start + 500e-9)
    source = time_mean(wave["time"], wave["isource"], start, start + 500e-9)
    print(f"note: supply {supply * 1e6:.4g} uA, mixer source {source * 1e6:.4g} uA")
    return {"i_ua": powerdown_current(supply, source) * 1e6}


def bench_enable(folder, corner):
    """Largest move of a bias line when EN comes from a buffer on 1.62 V or on 0.7 VDD
    instead of one on VDD, in mV, and the EN level at which the enable trips, over VDD."""
    probes = guard.read_probes(folder / "run.log")
    _reference(probes, corner)
    names = [f"{line}_{copy}" for line in LINES for copy in ("full", *ENABLE_COPIES)]
    missing = [name for name in names if name not in probes]
    if missing:
        raise MeasureError(f"the deck printed no probe {', '.join(missing)}")
    if "trip_share" not in probes:
        raise MeasureError("the deck printed no probe trip_share")
    return {"line_shift_mv": 1e3 * max(abs(probes[f"{line}_{copy}"] - probes[f"{line}_full"])
                                       for line in LINES for copy in ENABLE_COPIES),
            "trip_share": probes["trip_share"]}


def bench_startup(folder, corner):
    probes = guard.read_probes(folder / "run.log")
    for name in ("iref", "istart"):
        if name not in probes:
            raise MeasureError(f"the deck printed no probe {name}")
    iref = abs(probes["iref"])
    kick = 100 * abs(probes["istart"]) / iref if iref > 0 else float("inf")
    return {"iref_ua": iref * 1e6, "kick_pct": kick}


BENCHES = {
    "ac": bench_ac,
    "function": bench_function,
    "thd": bench_thd,
    "wake": bench_wake,
    "power": bench_power,
    "supply": bench_supply,
    "stack": bench_stack,
    "pd": bench_pd,
    "startup": bench_startup,
    "enable": bench_enable,
}


def main(argv=None, benches=BENCHES, prog="meas.post"):
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("bench", choices=sorted(benches))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures = benches[args.bench](Path(args.dir), Corner(os.environ))
    except (MeasureError, ValueError) as error:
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
