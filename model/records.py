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
THD_LEVELS_UA = [1, 2, 5, 10, 20, 40]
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
    for name in ("gm1", "gs2", "c1", "c2", "ic", "a2", "level", "fdrive"):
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
    card = " ".join(f"{key}={value:.6g}" for key, value in parameters.items()
                    if key not in ("level", "fdrive"))
    return (f"* viobiq model record\n.control\npre_osdi {bench.OSDI}\n.endc\n" + folder.includes()
            + folder.supplies() + "nmodel VDD 0 EN IN BP LP viobiq_card\n"
            + f".model viobiq_card viobiq {card}\n" + source
            + f"rsource IN VQ 20k\nvq VQ 0 {parameters['level']:.6g}\n" + bench.LOADS
            + bench.CONTROL_START + analysis + ".endc\n.end\n")


def two_tone(folder, parameters, level_ua, name):
    centre = round(parameters["fdrive"] / TONE_GRID) * TONE_GRID
    low, high = centre - TONE_OFFSET, centre + TONE_OFFSET
    settle, window = 300e-9, 1 / TONE_GRID
    step = 1 / (high * 100)
    source = (f"iin1 0 IN sin(0 {level_ua}u {low:.6g})\n"
              f"iin2 0 IN sin(0 {level_ua}u {high:.6g})\n")
    analysis = (f"tran {step:.4g} {settle + window:.4g} 0 {step:.4g}\n"
                f"let ibp = i(vsensebp)\nwrdata {name}.txt ibp\n")
    folder.simulate(name, model_deck(folder, parameters, source, analysis))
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
            "im2_dbc": 20 * np.log10(im2), "im3_dbc": 20 * np.log10(im3),
            "iip2_ua": intercept_ua(level_ua, im2, 2), "iip3_ua": intercept_ua(level_ua, im3, 3)}


def thd_point(folder, parameters, level_ua, name, transistors):
    frequency = parameters["fdrive"]
    periods = bench.THD_PERIODS
    step = 1 / (frequency * 200)
    source = f"iin 0 IN dc 0 sin(0 {level_ua}u {frequency:.6g})\n"
    analysis = (f"tran {step:.4g} {100e-9 + periods / frequency:.4g} 0 {step:.4g}\n"
                f"let ibp = i(vsensebp)\nwrdata {name}.txt ibp\n")
    if transistors:
        top = bench.ROOT / "spice" / "viobiq.spice"
        text = ("* viobiq whole circuit, THD point\n" + folder.includes(folder.netlist, top)
                + folder.supplies() + "xdut VDD 0 EN IN BP LP viobiq\n" + source
                + f"rsource IN VQ 20k\nvq VQ 0 {parameters['level']:.6g}\n" + bench.LOADS
                + bench.CONTROL_START + analysis + ".endc\n.end\n")
    else:
        text = model_deck(folder, parameters, source, analysis)
    folder.simulate(name, text)
    wave = read_table(folder.folder / f"{name}.txt", ["time", "ibp"])
    start = wave["time"][-1] - periods / frequency
    return tone.thd_dbc(wave["time"], wave["ibp"], frequency, start, periods)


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
        for level in TONE_LEVELS_UA:
            result, status = attempt(two_tone, folder, parameters, level, f"tone_{level:g}")
            tones.append({"corner": corner, "level_ua": level, "status": status,
                          **{key: f"{value:.4g}" for key, value in (result or {}).items()}})
            print(corner, level, status, result)
        for level in THD_LEVELS_UA:
            for source in ("model", "extracted") if corner in TRANSISTOR_CORNERS else ("model",):
                result, status = attempt(thd_point, folder, parameters, level,
                                         f"thd_{source}_{level:g}", source == "extracted")
                thds.append({"corner": corner, "level_ua": level, "source": source,
                             "status": status, "thd_dbc": "" if result is None else f"{result:.2f}"})
                print(corner, level, source, status, result)

    args.out.mkdir(parents=True, exist_ok=True)
    note = (f"written by `{COMMAND}` (python3 -m model.records), model parameters from each "
            "corner's model bench run")
    write_csv(args.out / "twotone.csv", note + "; tones at f0 - 5 MHz and f0 + 5 MHz, level per tone",
              ["corner", "level_ua", "status", "low_mhz", "high_mhz", "im2_dbc", "im3_dbc",
               "iip2_ua", "iip3_ua"], tones)
    write_csv(args.out / "thd_amplitude.csv",
              note + "; extracted points from the whole circuit with core and outputs extracted",
              ["corner", "level_ua", "source", "status", "thd_dbc"], thds)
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
        rows = [row for row in tones if row["corner"] == corner and row["status"] == "ok"]
        if rows:
            levels = [row["level_ua"] for row in rows]
            axes[0].semilogx(levels, [float(row["im2_dbc"]) for row in rows], "o-", color=colour,
                             label=f"IM2 {corner}")
            axes[0].semilogx(levels, [float(row["im3_dbc"]) for row in rows], "s--", color=colour,
                             label=f"IM3 {corner}")
        for source, style in (("model", "-"), ("extracted", "o")):
            rows = [row for row in thds if row["corner"] == corner and row["source"] == source
                    and row["status"] == "ok"]
            if rows:
                axes[1].semilogx([row["level_ua"] for row in rows],
                                 [float(row["thd_dbc"]) for row in rows], style, color=colour,
                                 label=f"{corner} {source}")
    axes[0].set(xlabel="input per tone (uA peak)", ylabel="product against one tone (dBc)",
                title="Two-tone at BP, model")
    axes[1].set(xlabel="input (uA peak)", ylabel="THD at BP (dBc)",
                title="THD against amplitude")
    axes[1].axhline(-35, color="grey", linewidth=0.8)
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7)
    for (figure, _), name in zip(figures, ("twotone.png", "thd_amplitude.png")):
        figure.tight_layout()
        figure.savefig(out / name, dpi=90)


if __name__ == "__main__":
    sys.exit(main())
