"""Two-tone and THD-against-amplitude records of the model, with transistor points for THD.

Each corner's folder is a run folder of the model bench: its parameters.txt sets the model, and
its header.spice and cells.spice (the extracted core and outputs) give the transistor points.
"""
import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

from meas import MeasureError, tone
from meas.waves import read_table
from model import bench

TONE_OFFSET = 5e6
TONE_GRID = 1e6
TONE_LEVELS_UA = [0.5, 1, 2, 5, 10, 20]
THD_LEVELS_UA = [1, 2, 5, 10, 20, 40, 80, 150]
TONE_TRANSISTOR_LEVELS_UA = [5, 20]
# LP is recorded in its own passband
TRANSISTOR_CORNERS = ("tt", "slow")
COMMAND = "make model-records"


class Folder(bench.Run):
    """A finished model-bench run, reused as the place for the records' decks."""

    def __init__(self, folder, environ):
        self.folder = Path(folder).resolve()
        self.header = str(self.folder / "header.spice")
        self.netlist = str(self.folder / "cells.spice")
        self.corner = bench.Corner(environ)
        self.cells = Path(environ.get("PDK_ROOT", "")) / \
            "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        for path in (self.header, self.netlist, self.cells, self.folder / "parameters.txt"):
            if not Path(path).is_file():
                raise MeasureError(f"{path}: no such file")


def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected a name and a value")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    for name in bench.MODEL_KEYS + ("level", "fdrive"):
        if name not in values:
            raise MeasureError(f"{path}: no {name}")
    return values


def line_amplitude(time, value, frequency, start, stop, points=40000):
    """Amplitude of one spectral line over [start, stop], which must hold whole periods of it."""
    grid = np.linspace(start, stop, points, endpoint=False)
    samples = np.interp(grid, time, value)
    return float(abs(2 * np.mean(samples * np.exp(-2j * np.pi * frequency * (grid - start)))))


def intercept_ua(level_ua, relative, order):
    """Input amplitude at which a product of this order would equal the fundamental."""
    if not relative > 0:
        raise MeasureError("no product to extrapolate")
    return float(level_ua / relative ** (1 / (order - 1)))


def model_deck(folder, parameters, source, analysis):
    return bench.model_deck(folder, parameters, parameters["level"], source, analysis)


def circuit_deck(folder, parameters, source, analysis):
    top = bench.ROOT / "spice" / "viobiq.spice"
    return ("* viobiq whole circuit, record point\n" + folder.includes(folder.netlist, top)
            + folder.supplies() + "xdut VDD 0 EN IN BP LP viobiq\n" + source
            + f"rsource IN VQ 20k\nvq VQ 0 {parameters['level']:.6g}\n" + bench.LOADS
            + bench.CONTROL_START + analysis + ".endc\n.end\n")


def two_tone(folder, parameters, level_ua, name, transistors=False):
    centre = round(parameters["fdrive"] / TONE_GRID) * TONE_GRID
    low, high = centre - TONE_OFFSET, centre + TONE_OFFSET
    settle, window = 300e-9, 1 / TONE_GRID
    step = 1 / (high * 100)
    source = (f"iin1 0 IN sin(0 {level_ua}u {low:.6g})\n"
              f"iin2 0 IN sin(0 {level_ua}u {high:.6g})\n")
    analysis = (f"tran {step:.4g} {settle + window:.4g} 0 {step:.4g}\n"
                f"let ibp = i(vsensebp)\nwrdata {name}.txt ibp\n")
    deck = circuit_deck if transistors else model_deck
    folder.simulate(name, deck(folder, parameters, source, analysis))
    wave = read_table(folder.folder / f"{name}.txt", ["time", "ibp"])
    start, stop = settle, settle + window
    line = {label: line_amplitude(wave["time"], wave["ibp"], frequency, start, stop)
            for label, frequency in (("fund_low", low), ("fund_high", high),
                                     ("im2_diff", high - low), ("im2_sum", high + low),
                                     ("im3_low", 2 * low - high), ("im3_high", 2 * high - low))}
    fundamental = (line["fund_low"] + line["fund_high"]) / 2
    im2 = max(line["im2_diff"], line["im2_sum"]) / fundamental
    im3 = max(line["im3_low"], line["im3_high"]) / fundamental
    return {"low_mhz": low / 1e6, "high_mhz": high / 1e6,
            "im2_diff_dbc": 20 * np.log10(line["im2_diff"] / fundamental),
            "im2_sum_dbc": 20 * np.log10(line["im2_sum"] / fundamental),
            "im3_low_dbc": 20 * np.log10(line["im3_low"] / fundamental),
            "im3_high_dbc": 20 * np.log10(line["im3_high"] / fundamental),
            "iip2_ua": intercept_ua(level_ua, im2, 2), "iip3_ua": intercept_ua(level_ua, im3, 3)}


def thd_point(folder, parameters, output, level_ua, name, transistors):
    """THD of BP at f0 or of LP at f0/8, from the model or from the extracted circuit."""
    frequency = parameters["fdrive"] / (bench.LP_DIVIDER if output == "lp" else 1)
    periods = bench.LP_PERIODS if output == "lp" else bench.THD_PERIODS
    step = 1 / (frequency * 200)
    source = f"iin 0 IN dc 0 sin(0 {level_ua}u {frequency:.6g})\n"
    analysis = (f"tran {step:.4g} {100e-9 + periods / frequency:.4g} 0 {step:.4g}\n"
                f"let out = i(vsense{output})\nwrdata {name}.txt out\n")
    deck = circuit_deck if transistors else model_deck
    folder.simulate(name, deck(folder, parameters, source, analysis))
    wave = read_table(folder.folder / f"{name}.txt", ["time", "out"])
    start = wave["time"][-1] - periods / frequency
    return tone.thd_dbc(wave["time"], wave["out"], frequency, start, periods)


def attempt(function, *args):
    try:
        return function(*args), "ok"
    except MeasureError as error:
        return None, f"failed: {error}"


def corner_environment(corner):
    settings = {"tt": ("tt", "typ", 27, 1.8), "slow": ("ss", "high", -40, 1.62),
                "fast": ("ff", "low", 85, 1.98)}
    if corner not in settings:
        raise MeasureError(f"unknown corner {corner}")
    process, res, temp, vdd = settings[corner]
    return {**os.environ, "SIGNOFF_PROCESS": process, "SIGNOFF_RES": res,
            "SIGNOFF_TEMP": str(temp), "SIGNOFF_VDD": str(vdd)}


def write_csv(path, header, fields, rows):
    with open(path, "w", newline="") as out:
        out.write(f"# {header}\n")
        writer = csv.DictWriter(out, fieldnames=fields)
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder of model-bench runs, one per corner")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--corners", nargs="+", default=["tt", "slow", "fast"])
    args = parser.parse_args(argv)

    tones, thds = [], []
    for corner in args.corners:
        try:
            folder = Folder(args.runs / corner, corner_environment(corner))
            parameters = read_parameters(folder.folder / "parameters.txt")
        except MeasureError as error:
            print(f"{corner}: {error}", file=sys.stderr)
            return 1
        points = [(level, "model") for level in TONE_LEVELS_UA]
        if corner in TRANSISTOR_CORNERS:
            points += [(level, "extracted") for level in TONE_TRANSISTOR_LEVELS_UA]
        for level, source in points:
            result, status = attempt(two_tone, folder, parameters, level,
                                     f"tone_{source}_{level:g}", source == "extracted")
            tones.append({"corner": corner, "level_ua": level, "source": source, "status": status,
                          **{key: f"{value:.4g}" for key, value in (result or {}).items()}})
            print(corner, level, source, status, result)
        for output in ("bp", "lp"):
            for level in THD_LEVELS_UA:
                for source in ("model", "extracted") if corner in TRANSISTOR_CORNERS else ("model",):
                    result, status = attempt(thd_point, folder, parameters, output, level,
                                             f"thd_{output}_{source}_{level:g}",
                                             source == "extracted")
                    thds.append({"corner": corner, "output": output, "level_ua": level,
                                 "source": source, "status": status,
                                 "thd_dbc": "" if result is None else f"{result:.2f}"})
                    print(corner, output, level, source, status, result)

    args.out.mkdir(parents=True, exist_ok=True)
    note = (f"written by `{COMMAND}` (python3 -m model.records), model parameters from each "
            "corner's model bench run")
    write_csv(args.out / "twotone.csv", note + "; tones at f0 - 5 MHz and f0 + 5 MHz, level per tone",
              ["corner", "level_ua", "source", "status", "low_mhz", "high_mhz", "im2_diff_dbc",
               "im2_sum_dbc", "im3_low_dbc", "im3_high_dbc", "iip2_ua", "iip3_ua"], tones)
    write_csv(args.out / "thd_amplitude.csv",
              note + "; BP at f0 and LP at f0/8; extracted points from the whole circuit with "
              "every block extracted",
              ["corner", "output", "level_ua", "source", "status", "thd_dbc"], thds)
    plot(args.out, tones, thds)
    return 0


def plot(out, tones, thds):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figures = [plt.subplots(figsize=(5.5, 4)) for _ in range(2)]
    axes = [axis for _, axis in figures]
    colours = {"tt": "C0", "slow": "C1", "fast": "C2"}
    for corner, colour in colours.items():
        rows = [row for row in tones if row["corner"] == corner and row["status"] == "ok"
                and row["source"] == "model"]
        if rows:
            levels = [row["level_ua"] for row in rows]
            for key, style, label in (("im2_diff_dbc", "o-", "IM2 f2-f1"),
                                      ("im2_sum_dbc", "o:", "IM2 f1+f2"),
                                      ("im3_low_dbc", "s--", "IM3 2f1-f2")):
                axes[0].semilogx(levels, [float(row[key]) for row in rows], style, color=colour,
                                 label=f"{label} {corner}", markersize=3)
        rows = [row for row in tones if row["corner"] == corner and row["status"] == "ok"
                and row["source"] == "extracted"]
        for key, marker in (("im2_diff_dbc", "x"), ("im2_sum_dbc", "+"), ("im3_low_dbc", "*")):
            if rows:
                axes[0].semilogx([row["level_ua"] for row in rows], [float(row[key]) for row in rows],
                                 marker, color=colour, markersize=7)
        for output, marker in (("bp", "o"), ("lp", "^")):
            for source in ("model", "extracted"):
                rows = [row for row in thds if row["corner"] == corner and row["output"] == output
                        and row["source"] == source and row["status"] == "ok"]
                if rows:
                    style = "-" if source == "model" else marker
                    line = "--" if output == "lp" and source == "model" else style
                    axes[1].semilogx([row["level_ua"] for row in rows],
                                     [float(row["thd_dbc"]) for row in rows], line, color=colour,
                                     label=f"{output.upper()} {corner} {source}", markersize=4)
    axes[0].set(xlabel="input per tone (uA peak)", ylabel="product against one tone (dBc)",
                title="Two-tone at BP, model (lines) and extracted (marks)")
    axes[1].set(xlabel="input (uA peak)", ylabel="THD (dBc)",
                title="THD against amplitude, BP at f0 and LP at f0/8")
    axes[1].axhline(-35, color="grey", linewidth=0.8)
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=6)
    for (figure, _), name in zip(figures, ("twotone.png", "thd_amplitude.png")):
        figure.tight_layout()
        figure.savefig(out / name, dpi=90)


if __name__ == "__main__":
    sys.exit(main())
