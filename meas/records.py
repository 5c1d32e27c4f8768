"""Writes the noise and supply-rejection records in doc/ from the runs of `make noise` and `make psrr`."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from meas import MeasureError
from meas.noise import BAND_RATIO
from meas.waves import read_table

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "viobiq.limits.toml"
VIEWS = ("The core and the outputs are simulated from their extracted layouts (Magic, capacitance only), "
         "bias_ref and bias_mirror from their schematics.")
COMMAND = ("make {record}: signoff sim records/records.toml {record} --corner C --samples 0 "
           "for C in {corners}, then python3 -m meas.records {record} build/records/{record}")

NOISE_FIGURES = ("f0_mhz", "bp_gain_db", "in_pa_rthz", "source_pa_rthz", "bp_pa_rthz", "bp_noise_na",
                 "bp_signal_ua", "snr_db")
PSRR_FIGURES = ("f0_mhz", "ripple_f0_ua_per_mv", "ripple_band_ua_per_mv", "ripple_band_mhz")
PSRR_POINTS = np.logspace(6, 9, 31)


def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def read_figures(path, names):
    """Figures that a post script printed as 'name = number', or the reason that it printed none."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("error:"):
            raise MeasureError(line.removeprefix("error:").strip())
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path.name}: {match.group(1)} is not a number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{path.name} gives no {', '.join(missing)}")
    if not all(np.isfinite(figures[name]) for name in names):
        raise MeasureError(f"{path.name} gives a figure that is not finite")
    return figures


def simulation_error(folder):
    """The first error line of the run's own log, if any."""
    log = folder / "run.log"
    if not log.is_file():
        return "run.log is missing"
    for line in log.read_text(errors="replace").splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            return f"ngspice: {line.strip()}"
    return None


def load_corner(folder, names, data, columns):
    """The figures and curves of one corner's run, or the reason that it failed."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError("no run folder")
    if not (folder / "post.log").is_file():
        raise MeasureError(simulation_error(folder) or "the deck left no measurement")
    figures = read_figures(folder / "post.log", names)
    return figures, read_table(folder / data, columns)


def collect(runs, names, data, columns, corner_names, derive=None):
    results = {}
    for corner in corner_names:
        try:
            figures, curves = load_corner(Path(runs) / corner, names, data, columns)
            points = derive(curves) if derive else None
            results[corner] = {"figures": figures, "curves": curves, "points": points, "reason": ""}
        except MeasureError as error:
            results[corner] = {"figures": None, "curves": None, "points": None, "reason": str(error)}
    return results


def _header(handle, record, corner_names, title):
    handle.write(f"# {COMMAND.format(record=record, corners=', '.join(corner_names))}\n")
    handle.write(f"# {title}.\n# {VIEWS}\n")


def write_noise_csv(path, results):
    with open(path, "w", newline="") as handle:
        _header(handle, "noise", list(results),
                "viobiq noise, an estimate from ngspice .noise of the whole circuit, with the BP noise "
                "integrated from f0/1.6 to 1.6 f0 and a 5 uA peak signal at f0")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "status", *NOISE_FIGURES, "reason"])
        for corner, result in results.items():
            figures = result["figures"]
            if figures is None:
                writer.writerow([corner, "failed", *[""] * len(NOISE_FIGURES), result["reason"]])
            else:
                writer.writerow([corner, "ok", *[f"{figures[name]:.4g}" for name in NOISE_FIGURES], ""])


def psrr_points(curves, points=PSRR_POINTS):
    """Ripple and VDD-to-BP transfer at the record's frequencies, interpolated in log frequency."""
    frequency = curves["frequency"]
    if points[0] < frequency[0] * (1 - 1e-9) or points[-1] > frequency[-1] * (1 + 1e-9):
        raise MeasureError("the sweep does not cover 1 MHz to 1 GHz")
    where = np.log(np.clip(points, frequency[0], frequency[-1]))
    ripple = np.exp(np.interp(where, np.log(frequency), np.log(curves["ripple"])))
    vdd_db = np.interp(where, np.log(frequency), curves["vdd_db"])
    return ripple, vdd_db


def write_psrr_csv(path, results):
    with open(path, "w", newline="") as handle:
        _header(handle, "psrr", list(results),
                "viobiq supply rejection at the BP load, as the input current that 1 mV of VDD ripple "
                "equals and as the VDD-to-BP transfer in dB re 1 A/V")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "status", "frequency_mhz", "ripple_ua_per_mv", "vdd_to_bp_db", "reason"])
        for corner, result in results.items():
            if result["figures"] is None:
                writer.writerow([corner, "failed", "", "", "", result["reason"]])
                continue
            ripple, vdd_db = result["points"]
            for frequency, value, level in zip(PSRR_POINTS, ripple, vdd_db):
                writer.writerow([corner, "ok", f"{frequency / 1e6:.4g}", f"{value:.4g}", f"{level:.2f}", ""])


def _label(corner, result):
    return corner if result["figures"] is not None else f"{corner} (failed)"


def plot_noise(path, results):
    figure, (referred, output) = plt.subplots(1, 2, figsize=(10, 3.8))
    for corner, result in results.items():
        if result["figures"] is None:
            referred.plot([], [], label=_label(corner, result))
            continue
        curves, figures = result["curves"], result["figures"]
        megahertz = curves["frequency"] / 1e6
        line, = referred.loglog(megahertz, curves["input"] * 1e12, label=corner)
        referred.axhline(figures["source_pa_rthz"], color=line.get_color(), linestyle=":", linewidth=1)
        output.loglog(megahertz, curves["bp"] * 1e12, color=line.get_color(),
                      label=f"{corner}, {figures['bp_noise_na']:.0f} nA rms in band")
        centre = figures["f0_mhz"]
        output.axvspan(centre / BAND_RATIO, centre * BAND_RATIO, color=line.get_color(), alpha=0.08)
    referred.set(xlim=(10, 2000), xlabel="frequency (MHz)", ylabel="input-referred density (pA/rtHz)",
                 title="referred to IN (dotted: the 20 kohm source)")
    output.set(xlim=(10, 2000), xlabel="frequency (MHz)", ylabel="BP load current density (pA/rtHz)",
               title="at the BP load (shaded: f0/1.6 to 1.6 f0)")
    for axes in (referred, output):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
    figure.suptitle("Noise estimated with ngspice .noise, make noise: core and outputs extracted, "
                    "bias leaves schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_psrr(path, results):
    figure, (ripple, transfer) = plt.subplots(1, 2, figsize=(10, 3.8))
    for corner, result in results.items():
        if result["figures"] is None:
            ripple.plot([], [], label=_label(corner, result))
            continue
        curves, figures = result["curves"], result["figures"]
        megahertz = curves["frequency"] / 1e6
        line, = ripple.loglog(megahertz, curves["ripple"],
                              label=f"{corner}, {figures['ripple_f0_ua_per_mv']:.3f} uA/mV at f0, "
                                    f"{figures['ripple_band_ua_per_mv']:.3f} at most in band")
        ripple.axvline(figures["f0_mhz"], color=line.get_color(), linestyle=":", linewidth=1)
        transfer.semilogx(megahertz, curves["vdd_db"], color=line.get_color(), label=corner)
    ripple.set(xlim=(1, 1000), ylim=(0.1, 20), xlabel="frequency (MHz)",
               ylabel="input current per mV of ripple (uA/mV)",
               title="VDD ripple referred to IN (dotted: f0, band f0/1.6 to 1.6 f0)")
    transfer.set(xlim=(1, 1000), xlabel="frequency (MHz)", ylabel="VDD to BP load current (dB re 1 A/V)",
                 title="VDD to the BP load")
    for axes in (ripple, transfer):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
    figure.suptitle("Supply rejection from AC, make psrr: core and outputs extracted, bias leaves schematic",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


RECORDS = {
    "noise": (NOISE_FIGURES, "noise_density.txt", ["frequency", "bp", "input"], None,
              write_noise_csv, plot_noise),
    "psrr": (PSRR_FIGURES, "psrr.txt", ["frequency", "ripple", "vdd_db"], psrr_points,
             write_psrr_csv, plot_psrr),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.records")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("runs", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)

    names, data, columns, derive, write_csv, plot = RECORDS[args.record]
    results = collect(args.runs, names, data, columns, corners(), derive)
    write_csv(args.out / f"{args.record}.csv", results)
    plot(args.out / f"{args.record}.png", results)
    failed = [corner for corner, result in results.items() if result["figures"] is None]
    for corner in failed:
        print(f"{args.record} {corner}: failed, {results[corner]['reason']}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
