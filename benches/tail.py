"""Tail current figure (specification 4.2).

python3 -m benches.tail [--netlist N] [--out D] [--corner C]...
Tail current = the cell's VEE pin current, i(VIEE), positive out of the pin
(tail, substrate tie and all), at the DC operating points with the latch
transparent and D high and low; the one further from the nominal is
judged against the cell's stated nominal (1 mA) within spec.yaml's
tail_tolerance. Writes D/tail.json; exit 0 when judged (an unmet figure is
listed in 'unmet', not an exit code), 2 could not run.
"""
import argparse
import pathlib
import sys

from benches import bench, swing
from checks import figures


def run(args):
    cell = bench.Cell(args.netlist)
    corners = bench.figure_corners(args.corner)
    nominal = bench.CELL["tail_nominal"]
    measured = {}
    for n, c in corners.items():
        ops = swing.levels(cell, c, pathlib.Path(args.out) / n)
        measured[n] = {f"d{d}": ops[d]["i(viee)"] for d in ops}
    rows = figures.judge_tail({n: list(m.values()) for n, m in measured.items()},
                              nominal, list(corners))
    unmet = [f"{r['name']} ({r['corner']}): {r['value']} A, limit {r['limit']}: {r['verdict']}"
             for r in rows if r["verdict"] != "met"]
    return {"bench": "tail", "definition": bench.TAIL_DEFINITION, "nominal": nominal,
            "netlist": str(cell.path), "form": cell.form, "current_a": measured,
            "figures": rows, "unmet": unmet, "pass": True}, bench.EXIT_PASS


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    bench.common_args(ap, "tail")
    return bench.main_wrapper(run, ap.parse_args(argv), "tail")


if __name__ == "__main__":
    sys.exit(main())
