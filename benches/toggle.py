"""Maximum toggle rate (specification 4.4): the highest clock frequency at
which the function check (benches/function.py, PRBS-7 against the Verilog
model) still holds, by bisection with a fixed number of steps.

python3 -m benches.toggle [--netlist N] [--out D] [--corner C]... [--lo F] [--hi F] [--steps N]
Per corner: the function check at --lo (the stated test rate) first; then
--steps bisections of [lo, hi], hi taken as failing (never run). Input
edges scale with the period (T/10). A step passes when every sampled bit
equals the model's (benches/function.equal). Writes D/toggle.json (the
figure is checks/figures.judge_toggle); exit 0 measured, 2 could not run.
"""
import argparse
import pathlib
import sys

from benches import bench, function


def bisect(passes, lo, hi, steps):
    """Highest passing frequency found by `steps` bisections of [lo, hi].
    lo is tried first: when it fails the result is None. hi is taken as
    failing (never run); the answer is at most hi*(1 - 2**-steps)."""
    trials = [(lo, bool(passes(lo)))]
    if not trials[0][1]:
        return None, trials
    good, bad = lo, hi
    for _ in range(steps):
        mid = (good + bad) / 2
        ok = bool(passes(mid))
        trials.append((mid, ok))
        if ok:
            good = mid
        else:
            bad = mid
    return good, trials


def run(args):
    cell = bench.Cell(args.netlist)
    corners = bench.figure_corners(args.corner)
    bits = function.prbs_bits()

    def corner(item):
        n, c = item
        folder = pathlib.Path(args.out) / n
        done = []

        def passes(f):
            done.append(f)
            return function.check(cell, c, f, folder / f"step{len(done) - 1}", bits)["equal"]

        fmax, trials = bisect(passes, args.lo, args.hi, args.steps)
        return n, {"fmax_hz": fmax, "trials": [{"freq_hz": f, "pass": ok} for f, ok in trials],
                   "bracketed": any(not ok for _, ok in trials)}

    per = dict(bench.parallel(corner, corners.items()))
    return {"bench": "toggle", "netlist": str(cell.path), "form": cell.form, "load": bench.LOAD,
            "lo_hz": args.lo, "hi_hz": args.hi, "steps": args.steps, "corners": per}, bench.EXIT_PASS


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    bench.common_args(ap, "toggle")
    ap.add_argument("--lo", type=float, default=bench.CELL["test_rate"])
    ap.add_argument("--hi", type=float, default=200e9)
    ap.add_argument("--steps", type=int, default=7)
    return bench.main_wrapper(run, ap.parse_args(argv), "toggle")


if __name__ == "__main__":
    sys.exit(main())
