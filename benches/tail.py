"""Tail current bench (specification 4.2).

python3 -m benches.tail [--cell C] [--netlist N] [--names M] [--out D] [--corner C]...
At the swing bench's DC operating points (benches/swing.py: both output
states), against the cell's stated nominal (1 mA a tail):
  the latch: its one tail current = the cell's VEE pin current, i(VIEE),
  positive out of the pin (tail, substrate tie and all);
  the flip-flop: each latch's tail current = the collector current of its
  tail HBT (Q7M, Q7S, found through the device map), and the VEE pin
  current beside them (for the power figure);
  the gain cell: I_B and I_E, the collector currents of its tail HBTs (Q7,
  Q8; 0.5 mA each), with IN high and low, and the VEE pin current.
Writes D/tail.json (the figure is checks/figures.judge_tail); exit 0
measured, 2 could not run.
"""
import argparse
import pathlib
import sys

from benches import bench, swing


def run(args):
    cell = bench.open_cell(args)
    corners = bench.figure_corners(args.corner)
    nominal = cell.facts["tail_nominal"]
    tails = cell.facts["tails"]
    pin, per_tail = {}, {}
    key = "in" if cell.facts["kind"] == "gain" else "d"   # the state: IN or D high (1) / low (0)
    for n, c in corners.items():
        ops = swing.levels(cell, c, pathlib.Path(args.out) / n)
        pin[n] = {f"{key}{d}": ops[d]["i(viee)"] for d in ops}
        if tails:
            per_tail[n] = {t: {f"{key}{d}": ops[d][cell.ic_vector(cell.hbt(t)).lower()] for d in ops}
                           for t in tails}
    out = {"bench": "tail", "nominal": nominal, "cell": cell.facts["name"],
           "netlist": str(cell.path), "form": cell.form, "vee_pin_a": pin}
    if tails:
        out.update(definition=bench.TAIL_DEFINITION_HBT, tails_a=per_tail)
    else:
        out.update(definition=bench.TAIL_DEFINITION, current_a=pin)
    return out, bench.EXIT_PASS


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    bench.common_args(ap, "tail")
    return bench.main_wrapper(run, ap.parse_args(argv), "tail")


if __name__ == "__main__":
    sys.exit(main())
