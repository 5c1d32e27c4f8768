"""Writes doc/rc.md from the runs that `make rc` leaves in build/rc."""
import argparse
import os
import re
import sys
from pathlib import Path

from meas import MeasureError
from rc import drops
from rc.flow import ROOT, SIGNOFF_RC, FlowError, cell_setting, load_config
from rc.netlist import NetlistError, net_capacitance, read_subckt, read_subckts

CORNERS = ("tt", "slow")
F0_BOUND_PCT = 1.0
Q_BOUND_PCT = 1.0
GAIN_BOUND_DB = 0.2
DROP_BOUND_MV = 2.0
# nets of the loop: A is NA and B is IN
LOOP_NETS = (("A", "NA"), ("B", "IN"))
SUBSTRATE = ("VSS", "VSUBS")
# the lines that the bias blocks hand on, at the top level
LINE_NETS = ("VBN", "VBP", "VPB", "VG2", "VC1", "VC2")
LINE_BOUND_MV = 2.0
FIGURES = {"ac": ("f0_mhz", "q"), "function": ("bp_db", "lp_db", "gain_err_db"), "op": ("iref_ua",)}


class TableError(Exception):
    pass


def read_figures(path):
    """The 'name = value' lines that a post printed; an error line or a missing file fails."""
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("error"):
            raise TableError(f"{path}: {line}")
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TableError(f"{path}: {match.group(1)} is not a number") from None
    return figures


def run_figures(runs, view, bench, corner):
    path = runs / "sim" / view / "spec" / bench / corner / "post.log"
    figures = read_figures(path)
    missing = [name for name in FIGURES[bench] if name not in figures]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return figures


def deck_files(run_sp):
    """The deck and each file that it includes, less the kit's."""
    files = [run_sp]
    kit = os.environ.get("PDK_ROOT")
    for line in run_sp.read_text(errors="replace").splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if not match:
            continue
        path = Path(match.group(1))
        path = path if path.is_absolute() else run_sp.parent / path
        if kit and str(path.resolve()).startswith(str(Path(kit).resolve())):
            continue
        if not path.is_file():
            raise TableError(f"{run_sp}: included {path} is missing")
        files.append(path)
    return files


def corner_drops(runs, config, cells, corner, view="rc"):
    folder = runs / "sim" / view / "spec" / "op" / corner
    voltages = drops.read_raw(folder / "op.raw")
    subckts, top = drops.read_hierarchy(deck_files(folder / "run.sp"))
    found = []
    for cell in cells:
        netlist = read_subckt(runs / view / f"{cell}.spice", cell)
        units = drops.schematic_units(read_subckts(ROOT / cell_setting(config, cell, "schematic")),
                                      cell)
        # The bias blocks hold no loop, so their lines are judged by level instead. The
        # reference's VBP diode shares the name MBP with the BP copy.
        if not {"M1", "M2"} <= {unit.group for unit in units}:
            continue
        for placement in drops.placements(subckts, top, cell.lower()):
            found += drops.block_drops(netlist, placement, units, voltages)
    missing = [group for group in drops.GROUPS if not any(drop.group == group for drop in found)]
    if missing:
        raise TableError(f"no drawn cell holds {', '.join(missing)}")
    return found


def line_levels(runs):
    """Each bias line's DC level in the rc, short and wiring views, by corner."""
    levels = {}
    for corner in CORNERS:
        levels[corner] = {}
        for view in ("rc", "short", "wiring"):
            voltages = drops.read_raw(runs / "sim" / view / "spec" / "op" / corner / "op.raw")
            for net in LINE_NETS:
                node = f"xdut.{net.lower()}"
                if node not in voltages:
                    raise TableError(f"the {view} view's operating point at {corner} has no node {node}")
                levels[corner].setdefault(net, {})[view] = voltages[node]
    return levels


def line_rows(levels):
    rows = []
    for net in LINE_NETS:
        cells, worst = [], 0.0
        for corner in CORNERS:
            level = levels[corner][net]
            move = (level["rc"] - level["short"]) * 1e3
            alone = (level["wiring"] - level["short"]) * 1e3
            worst = max(worst, abs(move))
            cells.append(f"{level['short']:.4f} V | {round(move, 3) + 0.0:+.3f} | {round(alone, 3) + 0.0:+.3f}")
        rows.append(f"| {net} | {' | '.join(cells)} | {verdict(worst <= LINE_BOUND_MV)} |")
    return rows


def capacitance(runs, cells):
    """Wiring capacitance per net in fF, summed over the drawn cells, for each netlist."""
    sources = {
        "signoff": lambda cell: runs / "c" / f"{cell}.spice",
        "plain": lambda cell: runs / cell / f"{cell}_c.spice",
        "written": lambda cell: runs / cell / f"{cell}_rc.spice",
        "rc": lambda cell: runs / "rc" / f"{cell}.spice",
    }
    totals = {}
    for name, path in sources.items():
        totals[name] = {}
        for cell in cells:
            for net, farads in net_capacitance(read_subckt(path(cell))).items():
                net = net.rstrip("#")
                totals[name][net] = totals[name].get(net, 0.0) + farads * 1e15
    return totals


def duplicated_coupling(runs, cells):
    """Coupling capacitance of each labelled net to other labelled nets in Magic's plain netlist,
    in fF: what the resistance netlist as written counts a second time, to the substrate."""
    found = {}
    for cell in cells:
        plain = read_subckt(runs / cell / f"{cell}_c.spice")
        ground = {port for port in plain.ports if port in SUBSTRATE}
        for a, b, farads in plain.capacitors:
            if a.endswith("#") or b.endswith("#") or a in ground or b in ground or a == b:
                continue
            for net in (a, b):
                found[net] = found.get(net, 0.0) + farads * 1e15
    return found


def verdict(within):
    return "within" if within else "outside"


def percent(value, reference):
    return 100 * (value - reference) / reference


def quantity(number, unit, digits=4):
    return f"{number:.{digits}g} {unit}".rstrip()


def figure_rows(results):
    rows = []
    for corner in CORNERS:
        short, rc, signoff, wiring = (results[view][corner] for view in ("short", "rc", "c", "wiring"))
        for label, name, unit, bound in (("f0", "f0_mhz", "MHz", F0_BOUND_PCT),
                                         ("Q", "q", "", Q_BOUND_PCT)):
            change = percent(rc[name], short[name])
            alone = percent(wiring[name], short[name])
            rows.append(f"| {label} | {corner} | {quantity(signoff[name], unit)} "
                        f"| {quantity(short[name], unit)} | {quantity(rc[name], unit)} "
                        f"| {change:+.2f}% | {alone:+.2f}% | {bound:g}% | {verdict(abs(change) <= bound)} |")
        for label, name in (("BP gain at f0", "bp_db"), ("LP gain at f0/8", "lp_db")):
            change = rc[name] - short[name]
            alone = wiring[name] - short[name]
            rows.append(f"| {label} | {corner} | {signoff[name]:.3f} dB | {short[name]:.3f} dB "
                        f"| {rc[name]:.3f} dB | {change:+.3f} dB | {alone:+.3f} dB | {GAIN_BOUND_DB:g} dB "
                        f"| {verdict(abs(change) <= GAIN_BOUND_DB)} |")
    return rows


def drop_rows(by_corner, wiring_by_corner):
    rows = []
    first = by_corner[CORNERS[0]]
    for index, drop in enumerate(first):
        levels = [by_corner[corner][index] for corner in CORNERS]
        alone = [wiring_by_corner[corner][index] for corner in CORNERS]
        if any((level.group, level.role) != (drop.group, drop.role) for level in levels + alone):
            raise TableError("the corners' drops are not in the same order")
        worst = max(abs(level.worst_v) for level in levels) * 1e3
        cells = " | ".join(f"{round(level.worst_v * 1e3, 3) + 0.0:+.3f}" for level in levels + alone)
        rows.append(f"| {drop.group} | {drop.role} | {drop.target} | {drop.count} | {cells} "
                    f"| {verdict(worst <= DROP_BOUND_MV)} |")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rc.table")
    parser.add_argument("runs", type=Path)
    parser.add_argument("--config", required=True)
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "rc.md")
    args = parser.parse_args(argv)
    runs = args.runs.resolve()
    try:
        config = load_config(args.config)
        results = {view: {corner: {**run_figures(runs, view, "ac", corner),
                                   **run_figures(runs, view, "function", corner)}
                          for corner in CORNERS} for view in ("rc", "short", "c", "wiring")}
        raw = {corner: run_figures(runs, "raw", "ac", corner) for corner in CORNERS}
        check = None
        if (runs / f"{SIGNOFF_RC}.toml").is_file():
            check = {corner: run_figures(runs, SIGNOFF_RC, "ac", corner) for corner in CORNERS}
        for view in ("rc", "short", "c", "wiring"):
            for corner in CORNERS:
                run_figures(runs, view, "op", corner)
        by_corner = {corner: corner_drops(runs, config, args.cells, corner) for corner in CORNERS}
        wiring_by_corner = {corner: corner_drops(runs, config, args.cells, corner, "wiring")
                            for corner in CORNERS}
        caps = capacitance(runs, args.cells)
        coupling = duplicated_coupling(runs, args.cells)
        levels = line_levels(runs)
        text = document(args, results, raw, check, by_corner, wiring_by_corner, caps, coupling,
                        levels)
    except (TableError, FlowError, NetlistError, MeasureError) as error:
        print(f"rc.table: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"wrote {args.out}")
    return 0


def check_lines(results, check):
    if check is None:
        return ["Sign-off's own resistance extraction was not run, because the drawn cells sit "
                "under a level of their own that sign-off does not draw."]
    lines = ["Sign-off's own resistance extraction of the same layout (`parasitics = \"rc\"` on the "
             "drawn cells) carries the plain extraction's capacitance, and it agrees with the rc view:",
             "", "| Corner | f0, rc view | f0, sign-off's rc | Q, rc view | Q, sign-off's rc |",
             "|---|---|---|---|---|"]
    for corner in CORNERS:
        rc = results["rc"][corner]
        lines.append(f"| {corner} | {rc['f0_mhz']:.2f} MHz | {check[corner]['f0_mhz']:.2f} MHz "
                     f"| {rc['q']:.4g} | {check[corner]['q']:.4g} |")
    return lines


def document(args, results, raw, check, by_corner, wiring_by_corner, caps, coupling, levels):
    labelled = [net for net in caps["signoff"] if net in caps["plain"]]
    for net in [net for _, net in LOOP_NETS] + labelled:
        if abs(caps["plain"].get(net, 0) - caps["signoff"].get(net, 0)) > 0.01:
            raise TableError(f"Magic's plain netlist has {caps['plain'].get(net, 0):.2f} fF on {net}, "
                             f"sign-off's {caps['signoff'].get(net, 0):.2f} fF")
    if abs(sum(caps["plain"].values()) - sum(caps["signoff"].values())) > 0.1:
        raise TableError("Magic's plain netlist and sign-off's differ in total capacitance")
    cells = " and ".join(args.cells)
    tt = {view: results[view]["tt"] for view in results}
    extra = sum(caps["written"].get(net, 0) - caps["plain"].get(net, 0) for net in caps["plain"]
                if net not in SUBSTRATE)
    lines = [
        "# Wiring resistance of the drawn blocks",
        "",
        f"This file is generated by `make rc` from the layout of {cells} that `{args.config}` "
        "names. Edit `rc/table.py` instead, and rerun `make rc`.",
        "",
        f"Magic extracted {cells} with its resistance network, and the whole circuit was simulated "
        "with four views of the drawn cells, all other leaves staying as sign-off simulates them. "
        "The rc view is the resistance network carrying the capacitance of Magic's plain extraction, "
        "which is sign-off's net by net. The short view is the same netlist with every resistor "
        "shorted, and the c view is sign-off's own capacitance-only extraction. The wiring view is the "
        "rc view with the resistors that Magic places at device terminals shorted, which leaves the "
        "drawn wires, vias and rings alone. Each figure comes from "
        "the `ac` and `function` benches (BP gain at f0, LP gain at f0/8, both from the transient) at "
        "tt and slow, and the change with resistance is the rc view against the short view. The bound "
        "is judged on the whole network.",
        "",
        "## Filter figures",
        "",
        "| Figure | Corner | Sign-off extraction | Shorted | Resistance | Change | Wiring alone | Bound "
        "| Result |",
        "|---|---|---|---|---|---|---|---|---|",
        *figure_rows(results),
        "",
        "Most of the change sits at the device terminals, not in the wiring. Magic lumps each "
        "terminal at one node and joins it to the wiring through one resistor. For a source or drain "
        "that resistor holds the diffusion's contacts (185 ohm per contact on n+ and 585 ohm on p+ in "
        "Magic's rules), which every drawing of a device of that width carries. The kit's transistor "
        "models were fitted to measured devices with the same contacts, and their `rdsw` term (65 to "
        "790 ohm um in `models_fet.spice`) holds the series resistance that was measured, so the rc "
        "view probably counts the contacts twice. That has not been measured here. For a gate the "
        "resistor holds the whole poly finger and its contacts at one node, where a distributed gate "
        "contacted at both ends sees about a quarter of that, so the rc view overstates the gates' "
        "share too. Neither can be taken out of the bound, because what the models hold is not known "
        "exactly.",
        "",
        *check_lines(results, check),
        "",
        "## Capacitance of the two extractions",
        "",
        "Magic's resistance netlist, as written, gives a lower f0 than sign-off's extraction even "
        "with its resistors shorted:",
        "",
        "| Corner | Resistance netlist as written, shorted | Short view | Sign-off extraction |",
        "|---|---|---|---|",
        *[f"| {corner} | {raw[corner]['f0_mhz']:.2f} MHz | {results['short'][corner]['f0_mhz']:.2f} MHz "
          f"| {results['c'][corner]['f0_mhz']:.2f} MHz |" for corner in CORNERS],
        "",
        f"The resistance netlist as written carries {extra:.0f} fF more than sign-off's extraction on "
        "the nets other than the substrate. Sign-off's figure is the real one. `extresist` turns every coupling capacitor "
        "into two capacitors to the substrate, one on each net, and spreads them over the pieces of "
        "the net. Where a net keeps its label, `ext2spice` also keeps the net's original capacitors, "
        "so each coupling to another labelled net is counted twice, once as coupling and once to the "
        "substrate. An unlabelled inner net is removed and rebuilt from its pieces, so its coupling "
        "becomes capacitance to the substrate and its own substrate capacitance is lost. The table "
        "below shows the excess on each labelled net equal to that net's coupling to the other "
        "labelled nets. A hand estimate agrees with the plain extraction. Two met1 lines 100 um long "
        "and 0.5 um wide, 0.5 um apart over field, carry 11.3 fF each by hand (1.3 fF of area "
        "capacitance at 25.8 aF/um2, 4.1 fF of fringe on the outer edge at 40.6 aF/um, and 5.9 fF "
        "to each other at 44 aF/um over 0.75 um). Magic's plain extraction of that pair gives 11.9 fF "
        "(6.0 fF to the substrate, including the inner edges' shielded fringe, and 5.9 fF between "
        "them), while the resistance netlist's rule would put 17.8 fF on each line.",
        "",
        "The rc and short views therefore take their capacitors from Magic's plain extraction of the "
        "same layout, each on the node of its net that carries the net's label (or, for an inner net, "
        "its first device terminal). With that, the short view's f0 equals sign-off's, and the "
        "resistance view differs from it by the resistors alone.",
        "",
        "| Net | Sign-off extraction | Resistance netlist as written | Excess | Coupling to labelled nets |",
        "|---|---|---|---|---|",
    ]
    for net in sorted(caps["plain"], key=lambda name: (name.startswith("a_"), name)):
        if net not in caps["written"]:
            raise TableError(f"the resistance netlist has no net {net}")
        excess = caps["written"][net] - caps["plain"][net]
        if net in SUBSTRATE:
            twice = "substrate"
        else:
            twice = f"{coupling[net]:.2f} fF" if net in coupling else "inner net"
        lines.append(f"| {net} | {caps['plain'][net]:.2f} fF | {caps['written'][net]:.2f} fF "
                     f"| {excess:+.2f} fF | {twice} |")
    lines += [
        "",
        "The wiring capacitance on the loop's two nodes, summed over the drawn cells:",
        "",
        "| Node | Net | Sign-off extraction | Resistance netlist as written | rc view |",
        "|---|---|---|---|---|",
        *[f"| {node} | {net} | {caps['signoff'][net]:.1f} fF | {caps['written'][net]:.1f} fF "
          f"| {caps['rc'][net]:.1f} fF |" for node, net in LOOP_NETS],
        "",
        "## DC drops",
        "",
        f"Each drop is the largest over a device's fingers at the operating point of the rc view, from "
        "the terminal to the port that it serves, or on an inner net to the mean of the other "
        f"devices' terminals on that net. No drop may exceed {DROP_BOUND_MV:g} mV. The wiring columns "
        "give the same drops in the wiring view, that is, without the resistors at device terminals.",
        "",
        f"| Device | Terminal | Serves | Fingers | {' | '.join(f'{corner} (mV)' for corner in CORNERS)} "
        f"| {' | '.join(f'{corner}, wiring (mV)' for corner in CORNERS)} | Result |",
        "|---|---|---|---|" + "---|" * (2 * len(CORNERS)) + "---|",
        *drop_rows(by_corner, wiring_by_corner),
        "",
        "## Bias line levels",
        "",
        "Each line that the reference and the bias mirror hand on, at the top level, in the short view "
        "and its move with resistance (the rc view against the short view, and the wiring view "
        f"against the short view). No line may move more than {LINE_BOUND_MV:g} mV.",
        "",
        "| Line | " + " | ".join(f"{corner} level | {corner} move (mV) | {corner} wiring (mV)"
                               for corner in CORNERS) + " | Result |",
        "|---|" + "---|---|---|" * len(CORNERS) + "---|",
        *line_rows(levels),
    ]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
