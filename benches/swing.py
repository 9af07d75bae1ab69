"""Swing bench (specification 4.1): single-ended swing of Q_P and Q_N.

python3 -m benches.swing [--netlist N] [--out D] [--corner C]...
Swing of an output = its DC level with D high minus with D low (Q_P) or
with D low minus D high (Q_N), the latch transparent (CLK high), the stated
load (benches/bench.py) in place. Writes D/swing.json (the gate is
checks/figures.judge_swing); exit 0 measured, 2 could not run.
"""
import argparse
import pathlib
import sys

from benches import bench, dcop


def levels(cell, corner, folder):
    """{d: op vectors} for the transparent latch with D high (1) and low (0)."""
    folder = pathlib.Path(folder)
    return {d: dcop.op_state(cell, corner, 1, d, d, folder, f"clk1_d{d}", check_state=False)[0]
            for d in (1, 0)}


def swings(ops):
    return {"Q_P": ops[1]["v(qp)"] - ops[0]["v(qp)"],
            "Q_N": ops[0]["v(qn)"] - ops[1]["v(qn)"]}


def run(args):
    cell = bench.Cell(args.netlist)
    corners = bench.figure_corners(args.corner)
    measured = {n: swings(levels(cell, c, pathlib.Path(args.out) / n)) for n, c in corners.items()}
    return {"bench": "swing", "netlist": str(cell.path), "form": cell.form,
            "load": bench.LOAD, "swing_v": measured}, bench.EXIT_PASS


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    bench.common_args(ap, "swing")
    return bench.main_wrapper(run, ap.parse_args(argv), "swing")


if __name__ == "__main__":
    sys.exit(main())
