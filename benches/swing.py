"""Swing bench (specification 4.1): single-ended swing of every latch output.

python3 -m benches.swing [--cell C] [--netlist N] [--names M] [--out D] [--corner C]...
Swing of an output = its DC level with the output high minus with it low
(the P leg: high when the state is 1; the N leg: the reverse), the stated
load (benches/bench.py) in place. The latch: Q_P and Q_N, transparent (CLK
high) with D high and low. The flip-flop: the slave's Q_P, Q_N and the
master's QM_P, QM_N (an inner net, found through the device map), with CLK
high (the slave transparent, the master holding) and D = QM = Q high and
low. The gain cell: OUT_P and OUT_N with IN high and low. Writes D/swing.json (the gate is checks/figures.judge_swing); exit 0
measured, 2 could not run.
"""
import argparse
import pathlib
import sys

from benches import bench, dcop


def levels(cell, corner, folder):
    """{state: op vectors} with every output high (1) and low (0)."""
    folder = pathlib.Path(folder)
    if cell.facts["kind"] == "gain":
        return {v: dcop.op_state_gain(cell, corner, v, folder, f"in{v}", currents=True)[0] for v in (1, 0)}
    if cell.facts["kind"] == "dff":
        return {v: dcop.op_state_dff(cell, corner, 1, v, v, v, folder, f"clk1_d{v}", currents=True)[0]
                for v in (1, 0)}
    return {d: dcop.op_state(cell, corner, 1, d, d, folder, f"clk1_d{d}", check_state=False)[0]
            for d in (1, 0)}


def level(cell, op, where):
    return op[cell.node_vector(cell.node(where), "x1", bench.DUT_NODES).lower()]


def swings(cell, ops):
    out = {}
    for name, pos, neg in cell.facts["outputs"]:
        out[f"{name}_P"] = level(cell, ops[1], pos) - level(cell, ops[0], pos)
        out[f"{name}_N"] = level(cell, ops[0], neg) - level(cell, ops[1], neg)
    return out


def run(args):
    cell = bench.open_cell(args)
    corners = bench.figure_corners(args.corner)
    measured = {n: swings(cell, levels(cell, c, pathlib.Path(args.out) / n)) for n, c in corners.items()}
    return {"bench": "swing", "netlist": str(cell.path), "form": cell.form, "cell": cell.facts["name"],
            "load": cell.facts["load"], "swing_v": measured}, bench.EXIT_PASS


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    bench.common_args(ap, "swing")
    return bench.main_wrapper(run, ap.parse_args(argv), "swing")


if __name__ == "__main__":
    sys.exit(main())
