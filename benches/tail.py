"""Tail current bench (specification 4.2).

python3 -m benches.tail [--netlist N] [--out D] [--corner C]...
Tail current = the cell's VEE pin current, i(VIEE), positive out of the pin
(tail, substrate tie and all), at the DC operating points with the latch
transparent and D high and low, with the cell's stated nominal (1 mA).
Writes D/tail.json (the figure is checks/figures.judge_tail); exit 0
measured, 2 could not run.
"""
import argparse
import pathlib
import sys

from benches import bench, swing


def run(args):
    cell = bench.Cell(args.netlist)
    corners = bench.figure_corners(args.corner)
    nominal = bench.CELL["tail_nominal"]
    measured = {}
    for n, c in corners.items():
        ops = swing.levels(cell, c, pathlib.Path(args.out) / n)
        measured[n] = {f"d{d}": ops[d]["i(viee)"] for d in ops}
    return {"bench": "tail", "definition": bench.TAIL_DEFINITION, "nominal": nominal,
            "netlist": str(cell.path), "form": cell.form, "current_a": measured}, bench.EXIT_PASS


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    bench.common_args(ap, "tail")
    return bench.main_wrapper(run, ap.parse_args(argv), "tail")


if __name__ == "__main__":
    sys.exit(main())
