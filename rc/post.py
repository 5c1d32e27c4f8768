"""Figures of the rc runs: the function bench's two gains and the operating point's reference."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from meas import MeasureError, guard, post
from rc.drops import read_raw


def bench_function(folder, corner):
    figures = post.bench_function(folder, corner)
    probes = guard.read_probes(folder / "run.log")
    figures["bp_db"], figures["lp_db"] = post.function_gains(folder, probes)
    return figures


def bench_op(folder, corner):
    probes = guard.read_probes(folder / "run.log")
    if "iref" not in probes:
        raise MeasureError("the deck printed no probe iref")
    guard.check_iref(abs(probes["iref"]) * 1e6, corner.process, corner.res, corner.temp)
    voltages = read_raw(folder / "op.raw")
    return {"iref_ua": abs(probes["iref"]) * 1e6, "nodes": len(voltages)}


BENCHES = {"ac": post.bench_ac, "function": bench_function, "op": bench_op}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rc.post")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures = BENCHES[args.bench](Path(args.dir), post.Corner(os.environ))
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
