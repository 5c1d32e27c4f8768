import argparse
import sys
import time
from pathlib import Path

from . import SizingError


def command_sweep(args):
    from .sweep import run_sweeps
    done, seconds = run_sweeps(args.sweeps, jobs=args.jobs)
    print(f"{len(done)} sweeps in {seconds:.1f} s into {args.sweeps}")


def command_fit(args):
    from .data import read_sweep
    from .fit import DeviceFit, held_out_errors
    from .kit import SWEEP_SETS
    limit = 0.05
    lines = [f"{'device':10} {'corner':10} {'quantity':8} {'mean %':>7} {'max %':>7} {'points':>7}"]
    failed = []
    for device in ("nfet_01v8", "pfet_01v8"):
        for corner in SWEEP_SETS:
            table = read_sweep(args.sweeps, device, corner)
            errors = held_out_errors(table, DeviceFit(table, device))
            for quantity, (mean, worst, count) in errors.items():
                lines.append(f"{device:10} {corner:10} {quantity:8} {mean * 100:7.2f} "
                             f"{worst * 100:7.2f} {count:7d}")
                if quantity in ("gm", "cgs") and mean > limit:
                    failed.append(f"{device} {corner} {quantity}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    text = "\n".join(lines) + "\n"
    (out / "held_out.txt").write_text(text)
    print(text, end="")
    if failed:
        raise SizingError("held-out mean error over 5%: " + ", ".join(failed))


def command_size(args):
    from .size import run_sizing
    start = time.monotonic()
    _, report = run_sizing(args.sweeps, args.out)
    print(report, end="")
    print(f"sized in {time.monotonic() - start:.1f} s, written to {args.out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing")
    parser.add_argument("--sweeps", default="build/sweeps")
    sub = parser.add_subparsers(dest="command", required=True)
    sweep = sub.add_parser("sweep", help="run the ngspice device sweeps")
    sweep.add_argument("--jobs", type=int, default=4)
    fit = sub.add_parser("fit", help="fit the sweeps and report held-out errors")
    fit.add_argument("--out", default="build/fits")
    size = sub.add_parser("size", help="size the core")
    size.add_argument("--out", default="build/sizing")
    args = parser.parse_args(argv)
    handlers = {"sweep": command_sweep, "fit": command_fit, "size": command_size}
    try:
        handlers[args.command](args)
    except SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
