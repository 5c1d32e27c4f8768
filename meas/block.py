"""Figures of the drawn blocks' own testbenches."""
import argparse
import json
import math
import os
import sys
from pathlib import Path

from meas import MeasureError
from meas.guard import design_iref, read_probes
from meas.post import Corner

SIZES = Path("build/sizing/core_sizes.json")

# each copy and the loop device whose gate and source it shares
COPIES = {"bp": ("MBP", "M2"), "lp": ("MLP", "M1")}


def unit_count(sizes_path, device):
    """Number of drawn units of a device, as the sizing gives them."""
    sizes_path = Path(sizes_path)
    if not sizes_path.is_file():
        raise MeasureError(f"{sizes_path}: no such file")
    try:
        count = len(json.loads(sizes_path.read_text())["devices"][device]["instances"])
    except json.JSONDecodeError as error:
        raise MeasureError(f"{sizes_path}: not JSON ({error})") from None
    except (KeyError, TypeError):
        raise MeasureError(f"{sizes_path}: no instances for {device}") from None
    if count < 1:
        raise MeasureError(f"{sizes_path}: {device} has no instances")
    return count


def copy_ratio(copy_current, copy_units, loop_current, loop_units):
    """A copy's current per unit against that of the loop device beside it, 1 when exact."""
    if not (math.isfinite(copy_current) and math.isfinite(loop_current)):
        raise MeasureError("a copy or a loop current is not a number")
    if copy_current <= 0 or loop_current <= 0:
        raise MeasureError("a copy or a loop device carries no current, or current of the wrong sign")
    return (copy_current / copy_units) / (loop_current / loop_units)


def bench_copy(folder, sizes_path):
    probes = read_probes(folder / "run.log")
    for name in ("m2_ua", "m1_ua", "bp_ua", "lp_ua"):
        if name not in probes:
            raise MeasureError(f"the deck printed no probe {name}")

    figures = {}
    for output, (copy, loop) in COPIES.items():
        figures[f"{output}_copy_ratio"] = copy_ratio(
            probes[f"{output}_ua"], unit_count(sizes_path, copy),
            probes[f"{loop.lower()}_ua"], unit_count(sizes_path, loop))

    # the row takes whichever ratio lies further from 1
    figures["copy_ratio_worst"] = max(figures.values(), key=lambda ratio: abs(ratio - 1))
    return figures


def bench_iref(folder, sizes_path):
    """The reference current, and its ratio to the schematic's design value at this corner."""
    probes = read_probes(folder / "run.log")
    if "iref" not in probes:
        raise MeasureError("the deck printed no probe iref")
    corner = Corner(os.environ)
    iref_ua = abs(probes["iref"]) * 1e6
    design = design_iref(corner.process, corner.res, corner.temp)
    return {"iref_ua": iref_ua, "iref_ratio": iref_ua / design}


BENCHES = {"copy": bench_copy, "iref": bench_iref}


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
