"""Magic's resistance extraction of the drawn blocks, and the netlists and configurations of the
views that `make rc` simulates."""
import argparse
import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from rc.netlist import (NetlistError, read_subckt, shorted, with_capacitors, with_ports,
                        without_terminals, write)

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rc" / "extract.tcl"
# rc: the resistance network with sign-off's capacitance, short: the same with its resistors
# shorted, raw: Magic's resistance netlist as written with its resistors shorted, wiring: the rc view
# with the resistors at device terminals shorted, c: sign-off's own
VIEWS = ("rc", "short", "raw", "wiring", "c")
SIGNOFF_RC = "signoff-rc"
OWN_POSTS = {"function": "python3 -m rc.post function"}
OP_BENCH = {"name": "op", "deck": "rc/op.sp", "post": "python3 -m rc.post op"}


class FlowError(Exception):
    pass


def load_config(path):
    """A configuration with the files that it includes merged in, as signoff reads it."""
    path = ROOT / path
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    includes = config.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, setting in load_config(include).items():
            if isinstance(setting, list) and isinstance(config.get(key), list):
                config[key] = setting + config[key]
            elif isinstance(setting, dict) and isinstance(config.get(key), dict):
                config[key] = {**setting, **config[key]}
            else:
                config.setdefault(key, setting)
    return config


def own_include(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle).get("include", [])


def cell_setting(config, cell, key):
    for entry in config.get("cell", []):
        if entry.get("name") == cell and key in entry:
            return entry[key].replace("{cell}", cell)
    setting = config.get("library", {}).get(key)
    if not setting:
        raise FlowError(f"the configuration gives {cell} no {key}")
    return setting.replace("{cell}", cell)


def extract(cell, layout, folder):
    """Run Magic on one cell in its own folder; both netlists must come out."""
    folder.mkdir(parents=True, exist_ok=True)
    magicrc = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not magicrc.is_file():
        raise FlowError(f"{magicrc}: no such file (is PDK_ROOT set?)")
    environment = dict(os.environ, RC_CELL=cell, RC_GDS=str((ROOT / layout).resolve()))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(SCRIPT)]
    with (folder / "magic.log").open("w") as log:
        try:
            status = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=1800).returncode
        except (OSError, subprocess.TimeoutExpired) as error:
            raise FlowError(f"magic on {cell}: {error}") from None
    if status != 0:
        raise FlowError(f"magic on {cell} exited {status}; see {folder / 'magic.log'}")
    for name in (f"{cell}_c.spice", f"{cell}_rc.spice"):
        if not (folder / name).is_file() or (folder / name).stat().st_size == 0:
            raise FlowError(f"magic on {cell} wrote no {name}; see {folder / 'magic.log'}")


def write_views(cell, schematic, folder):
    ports = read_subckt(ROOT / schematic, cell).ports
    network = read_subckt(folder / cell / f"{cell}_rc.spice", f"{cell}_flat")
    plain = read_subckt(folder / cell / f"{cell}_c.spice", f"{cell}_flat")
    if not network.resistors:
        raise FlowError(f"{cell}: Magic's netlist has no resistor")
    rc = with_ports(with_capacitors(network, plain), cell, ports)
    views = {
        "rc": (rc, "resistance network with the capacitance of Magic's plain extraction"),
        "short": (shorted(rc), "the rc view with its resistors shorted"),
        "wiring": (without_terminals(rc), "the rc view with its device terminals' resistors shorted"),
        "raw": (with_ports(shorted(network), cell, ports),
                "Magic's resistance netlist as written, its resistors shorted"),
    }
    for view, (subckt, title) in views.items():
        (folder / view).mkdir(parents=True, exist_ok=True)
        write(subckt, folder / view / f"{cell}.spice", f"{cell}: {title}, from make rc")


def toml_value(setting):
    if isinstance(setting, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in setting.items()) + "}"
    if isinstance(setting, list):
        return "[" + ", ".join(toml_value(item) for item in setting) + "]"
    if isinstance(setting, bool):
        return "true" if setting else "false"
    if isinstance(setting, (int, float)):
        return repr(setting)
    return json.dumps(setting)


def write_config(view, base_path, cells, levels, folder):
    """A configuration that simulates the view's netlists of the drawn cells in place of their
    library cells. Its own name keeps signoff's folders apart from the sign-off's."""
    base = load_config(base_path)
    library = dict(base.get("library", {}))
    library["cells"] = [cell for cell in library.get("cells", []) if cell not in cells]
    library.pop("layout", None)
    spice = dict(base.get("spice", {}))
    netlists = [str((folder / view / f"{cell}.spice").relative_to(ROOT)) for cell in cells]
    spice["include"] = list(spice.get("include", [])) + list(levels) + netlists
    benches = {bench["name"]: dict(bench) for bench in base.get("bench", [])}
    missing = [name for name in ("ac", "function") if name not in benches]
    if missing:
        raise FlowError(f"{base_path} has no bench {', '.join(missing)}")

    lines = [f"# {view} view of {' '.join(cells)}, written by make rc", f"name = \"rc-{view}\""]
    include = own_include(base_path)
    lines.append(f"include = {toml_value(include)}")
    if base.get("vars"):
        lines += ["", "[vars]"] + [f"{key} = {toml_value(item)}" for key, item in base["vars"].items()]
    lines += ["", "[library]"] + [f"{key} = {toml_value(item)}" for key, item in library.items()]
    for entry in base.get("cell", []):
        if entry.get("name") not in cells:
            lines += ["", "[[cell]]"] + [f"{key} = {toml_value(item)}" for key, item in entry.items()]
    lines += ["", "[spice]"] + [f"{key} = {toml_value(item)}" for key, item in spice.items()]
    for name in ("ac", "function"):
        bench = dict(benches[name], post=OWN_POSTS.get(name, benches[name].get("post")))
        lines += ["", "[[bench]]"] + [f"{key} = {toml_value(item)}" for key, item in bench.items()]
    lines += ["", "[[bench]]"] + [f"{key} = {toml_value(item)}" for key, item in OP_BENCH.items()]
    (folder / f"{view}.toml").write_text("\n".join(lines) + "\n")


def write_signoff_rc(base_path, cells, folder):
    """Sign-off's own resistance extraction of the drawn cells, a check on the rc view. It needs
    the cells to be library cells of the configuration, with no level between them and the top."""
    lines = [f"# sign-off's resistance extraction of {' '.join(cells)}, written by make rc",
             f"name = \"rc-{SIGNOFF_RC}\"", f"include = {toml_value(str(base_path))}"]
    for cell in cells:
        lines += ["", "[[cell]]", f"name = {toml_value(cell)}", 'parasitics = "rc"']
    (folder / f"{SIGNOFF_RC}.toml").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rc.flow")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--config", required=True, help="configuration that draws the cells")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--levels", nargs="*", default=[],
                        help="SPICE levels between the drawn cells and the top level")
    args = parser.parse_args(argv)
    folder = args.folder.resolve()
    try:
        config = load_config(args.config)
        for cell in args.cells:
            extract(cell, cell_setting(config, cell, "layout"), folder / cell)
            write_views(cell, cell_setting(config, cell, "schematic"), folder)
            if not (folder / "c" / f"{cell}.spice").is_file():
                raise FlowError(f"signoff extract wrote no {folder / 'c' / cell}.spice")
        for view in VIEWS:
            write_config(view, args.config, args.cells, args.levels, folder)
        if not args.levels:
            write_signoff_rc(args.config, args.cells, folder)
    except (FlowError, NetlistError) as error:
        print(f"rc.flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
