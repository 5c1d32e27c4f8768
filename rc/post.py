"""Figures of the rc runs: the function bench's two gains and the operating point's reference."""
import sys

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
    return post.main(argv, BENCHES, "rc.post")


if __name__ == "__main__":
    sys.exit(main())
