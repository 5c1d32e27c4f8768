"""Figures of the drawn blocks' own testbenches."""
import argparse
import json
import os
import sys
from pathlib import Path

from meas import MeasureError
from meas.guard import read_probes

SIZES = Path("build/sizing/core_sizes.json")


def copy_width(sizes_path, device):
    """Total width and length of a copied device, as the sizing gives them."""
    sizes_path = Path(sizes_path)
    if not sizes_path.is_file():
        raise MeasureError(f"{sizes_path}: no such file")
    try:
        entry = json.loads(sizes_path.read_text())["devices"][device]
        return float(entry["w"]) * len(entry["instances"]), float(entry["l"])
    except json.JSONDecodeError as error:
        raise MeasureError(f"{sizes_path}: not JSON ({error})") from None
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"{sizes_path}: no width, length or instances for {device}") from None


def copy_ratio(copy_current, unit_current, copy_width, unit_width):
    """A copy's current per um of width against that of a single unit beside it, 1 when exact."""
    if unit_current <= 0 or unit_width <= 0 or copy_width <= 0:
        raise MeasureError("the unit carries no current or a width is not positive")
    return (copy_current / copy_width) / (unit_current / unit_width)


def bench_copy(folder, sizes_path):
    probes = read_probes(folder / "run.log")
    for name in ("bp_ua", "unit_ua", "unit_w", "unit_l"):
        if name not in probes:
            raise MeasureError(f"the deck printed no probe {name}")
    width, length = copy_width(sizes_path, "MBP")
    if abs(length - probes["unit_l"]) > 1e-6:
        raise MeasureError(f"the bench's unit has L = {probes['unit_l']} um, "
                           f"the BP copy's L = {length} um")
    return {"bp_copy_ratio": copy_ratio(abs(probes["bp_ua"]), abs(probes["unit_ua"]), width,
                                        probes["unit_w"])}


BENCHES = {"copy": bench_copy}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meas.block")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--sizes", default=str(SIZES))
    args = parser.parse_args(argv)
    try:
        figures = BENCHES[args.bench](Path(args.dir), Path(args.sizes))
    except MeasureError as error:
        print(f"error: {args.bench}: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
