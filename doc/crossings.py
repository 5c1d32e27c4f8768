"""Writes doc/crossings.md from the crossing runs that `make crossings` leaves in build/crossings."""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/viobiq.limits.toml", "signoff/viobiq.toml", "crossings/crossings.toml")
RANGE = (0.8, 1.2)
# signoff's names for the netlists that a value came from
NETLISTS = {"configured": "on the extracted layouts", "layout": "on the extracted layouts",
            "schematic": "on the schematics"}


def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def limits():
    """Every row that binds at every corner, by name, with its bounds and unit."""
    rows = {}
    for path in CONFIGS:
        for spec in load(path).get("spec", []):
            if "corners" in spec or "samples" in spec:
                continue
            rows[spec["name"]] = spec
    return rows


def crossings():
    config = load("crossings/crossings.toml")
    return [corner for corner in config["corner"]]


def read_values(path):
    """Values that one signoff sim run over every crossing wrote, keyed by crossing and row.
    A run at another temperature than its crossing's own is named 'CROSSING temp=T'."""
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values table")
        for line in reader:
            where = line["where"].split()
            if not where:
                raise ValueError(f"{path}: a value with no corner")
            try:
                value = float(line["value"])
            except ValueError:
                raise ValueError(f"{path}: {line['row']} at {line['where']} is not a number") from None
            entry = values.setdefault((where[0], line["row"]), {"values": [], "own": None,
                                                                "netlist": line.get("netlist", "")})
            entry["values"].append(value)
            if len(where) == 1:
                entry["own"] = value
    return values


def judge(spec, values):
    """The worst value of a row at one crossing, and whether it holds."""
    if "min" in spec and "max" not in spec:
        worst = min(values)
    elif "max" in spec and "min" not in spec:
        worst = max(values)
    else:
        middle = (spec["min"] + spec["max"]) / 2
        worst = max(values, key=lambda value: abs(value - middle))
    held = spec.get("min", -float("inf")) <= worst <= spec.get("max", float("inf"))
    return worst, held


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "crossings.md")
    args = parser.parse_args(argv)

    rows = limits()
    names = ["slow"] + [corner["name"] for corner in crossings()]
    results, failures, f0, own = [], [], {}, {}
    for bench in args.benches:
        path = args.runs / f"{bench}.csv"
        try:
            values = read_values(path)
        except (OSError, ValueError) as error:
            failures.append(("every crossing", bench, str(error)))
            continue
        expected = [name for name in rows if rows[name]["figure"].split(".")[0] == bench]
        for name in ["tt"] + names:
            if name == "tt" and bench != "ac":
                continue
            for row_name in expected:
                entry = values.get((name, row_name))
                if entry is None:
                    failures.append((name, bench, f"no value of {row_name}; see build/crossings/{bench}.log"))
                    continue
                if row_name == "bp_f0_high":
                    f0.setdefault(name, {})["high"] = max(entry["values"])
                    f0[name]["low"] = min(entry["values"])
                if row_name == "bp_f0_low":
                    continue
                if name == "tt":
                    continue
                if row_name == "bp_f0_high":
                    continue
                worst, held = judge(rows[row_name], entry["values"])
                status = ("met" if held else "missed") + " " + NETLISTS.get(entry["netlist"],
                                                                             "on an unnamed netlist")
                results.append((name, row_name, limit_text(rows[row_name]), worst,
                                rows[row_name].get("unit", ""), status))
            if bench == "ac":
                typical = values.get((name, "bp_f0_typ"))
                if typical is None or typical["own"] is None:
                    failures.append((name, bench, "no f0 at the crossing's own temperature"))
                else:
                    own[name] = typical["own"]

    corners = {corner["name"]: corner for corner in crossings()}
    corners["slow"] = {"process": "ss", "res": "high", "vdd": 1.62, "temp": -40}
    for corner in corners.values():
        corner.setdefault("res", "typical")
    out = ["# Crossings", "",
           "Generated by `make crossings` (doc/crossings.py); do not edit. Each bench ran once over",
           "every crossing, `signoff sim crossings/crossings.toml BENCH --corner LIST --samples 0`, outside CI,",
           "with every leaf drawn and extracted, the kit's EN buffer extracted from the kit's layout,",
           "and the wires between the leaves as the top level estimates them. The `stack` bench runs",
           "on the schematics alone, because it probes devices by their schematic names. The f0 rows",
           "also run each crossing at -40, 27 and 85 C.", "",
           "| Crossing | Transistors | R and C | VDD (V) | Temperature (C) |", "|---|---|---|---|---|"]
    for name in names:
        corner = corners[name]
        out.append(f"| {name} | {corner['process']} | {corner['res']} | {corner['vdd']} | {corner['temp']} |")

    out += ["", "## f0 against tt", "",
            f"The specification holds f0 within {RANGE[0]} to {RANGE[1]} of its typical value.", "",
            "| Crossing | Lowest f0 (MHz) | Highest f0 (MHz) | Lowest ratio | Highest ratio | Within |",
            "|---|---|---|---|---|---|"]
    typical = own.get("tt")
    for name in names:
        if name not in f0 or typical is None:
            out.append(f"| {name} | failed | failed | | | no |")
            continue
        low, high = f0[name]["low"] / typical, f0[name]["high"] / typical
        inside = "yes" if RANGE[0] <= low and high <= RANGE[1] else "no"
        out.append(f"| {name} | {f0[name]['low']:.1f} | {f0[name]['high']:.1f} | {low:.3f} | {high:.3f} | {inside} |")

    out += ["", "## f0 against VDD at tt and 27 C", "", "| VDD (V) | f0 (MHz) | Against 1.8 V |", "|---|---|---|"]
    for name, vdd in (("tt_lowv", 1.62), ("tt", 1.8), ("tt_highv", 1.98)):
        if name in own and typical:
            out.append(f"| {vdd} | {own[name]:.2f} | {100 * (own[name] / typical - 1):+.2f}% |")
        else:
            out.append(f"| {vdd} | failed | |")

    out += ["", "## Rows at each crossing", "", "| Crossing | Row | Limit | Value | Unit | Status |",
            "|---|---|---|---|---|---|"]
    for name, row_name, limit, worst, unit, status in results:
        out.append(f"| {name} | {row_name} | {limit} | {worst:.5g} | {unit} | {status} |")

    if failures:
        out += ["", "## Runs that failed", "", "| Crossing | Bench | What |", "|---|---|---|"]
        out += [f"| {name} | {bench} | {what} |" for name, bench, what in failures]
    args.out.write_text("\n".join(out) + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
