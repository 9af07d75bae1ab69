"""Maximum toggle rate (specification 4.4): the highest clock frequency at
which the function check (benches/function.py, PRBS-7 against the Verilog
model) still holds, by bisection with a fixed number of steps.

python3 -m benches.toggle [--cell C] [--netlist N] [--out D] [--corner C]... [--lo F] [--hi F] [--steps N]
Per corner: a step at --lo (the stated test rate) first; then --steps
bisections of [lo, hi], hi taken as failing (never run).
The latch: a step is the function check (PRBS-7, input edges T/10) and
passes when every sampled bit equals the model's (benches/function.equal).
The flip-flop (specification 4.6): a step is the divide-by-2 bench
(benches/divider.py: Q_N fed to D, a sine clock) and passes when the
output divides by two with the least swing (benches/divider.divides).
Writes D/toggle.json (the figure is checks/figures.judge_toggle); exit 0
measured, 2 could not run.
"""
import argparse
import pathlib
import sys

from benches import bench, divider, function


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
    cell = bench.open_cell(args)
    corners = bench.figure_corners(args.corner)
    bits = function.prbs_bits()
    dff = cell.facts["kind"] == "dff"

    def corner(item):
        n, c = item
        folder = pathlib.Path(args.out) / n
        done = []

        def passes(f):
            step = folder / f"step{len(done)}"
            r = (divider.check(cell, c, f, step) if dff else
                 {"freq_hz": f, "pass": function.check(cell, c, f, step, bits)["equal"]})
            done.append(r)
            return r["pass"]

        fmax, trials = bisect(passes, args.lo, args.hi, args.steps)
        return n, {"fmax_hz": fmax, "trials": done,
                   "bracketed": any(not ok for _, ok in trials)}

    per = dict(bench.parallel(corner, corners.items()))
    how = ("divide-by-2: Q_N fed to D, a differential sine clock; passes when the output "
           f"toggles every clock period over {divider.COUNT_CYCLES} cycles after "
           f"{divider.SETTLE_CYCLES} with at least the least single-ended swing on both outputs"
           if dff else "the function check (PRBS-7 against the Verilog model)")
    return {"bench": "toggle", "netlist": str(cell.path), "form": cell.form,
            "load": cell.facts["load"], "cell": cell.facts["name"], "criterion": how,
            "lo_hz": args.lo, "hi_hz": args.hi, "steps": args.steps, "corners": per}, bench.EXIT_PASS


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    bench.common_args(ap, "toggle")
    ap.add_argument("--lo", type=float, help="lower end, Hz (default: the cell's test rate)")
    ap.add_argument("--hi", type=float, default=200e9)
    ap.add_argument("--steps", type=int, default=7)
    args = ap.parse_args(argv)
    args.lo = args.lo or bench.facts(args.cell)["test_rate"]
    return bench.main_wrapper(run, args, "toggle")


if __name__ == "__main__":
    sys.exit(main())
