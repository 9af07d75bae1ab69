"""DC proof (specification section 3) at the six points of spec.yaml 2.3.

python3 -m checks.dcproof [--netlist N] [--out D]
For every point and every logic state (CLK high with D = Q high or low;
CLK low with D high or low and the held Q high or low: six states), one
ngspice DC operating point of the latch bench (benches/bench.py, reached
by the continuation of benches/dcop.py), with .options warn=1 savecurrents.
Every HBT of the cell under test (X1): V_CE = v(c) - v(e) at its terminals,
I_C = the kit's VBIC instance's collector current; judged by
checks/figures.judge_dc_proof against spec.yaml section 3. Second witness:
any ngspice 'has exceeded' (SOA) line fails. Writes D/dcproof.json with the
worst V_CE (max, and min over conducting devices) and where; exit 0 pass,
1 a miss or an undecided proof (missing point, failed op, missing value),
2 could not run at all.
"""
import argparse
import pathlib
import sys

from benches import bench, dcop, spice
from checks import figures
from readers import spec

EXIT_MISS = 1   # a miss or an undecided proof (0 pass, 2 could not run)
STATES = [(1, 1, 1), (1, 0, 0), (0, 1, 1), (0, 1, 0), (0, 0, 1), (0, 0, 0)]


def state_label(clk, d, q):
    hl = lambda v: "high" if v else "low"
    return f"CLK {hl(clk)}, D {hl(d)}, Q {hl(q)}"


def point_label(p):
    return f"{p['hbt']}/{p['res']}/{p['cap']} {p['temp']} C VEE {p['vee']} V"


def records_of(cell, data, point, state):
    out = []
    for h in cell.hbts:
        vc = data.get(cell.node_vector(h["c"], "x1", bench.DUT_NODES).lower())
        ve = data.get(cell.node_vector(h["e"], "x1", bench.DUT_NODES).lower())
        ic = data.get(cell.ic_vector(h).lower())
        out.append({"point": point, "state": state, "device": h["name"], "nx": h["nx"],
                    "vce": None if vc is None or ve is None else vc - ve, "ic": ic})
    return out


def prove_point(cell, p, folder):
    """(records, SOA lines, errors) at one proof point."""
    records, soa, errors = [], [], []
    label = point_label(p)
    for clk, d, q in STATES:
        st = state_label(clk, d, q)
        try:
            data, log = dcop.op_state(cell, p, clk, d, q, folder, f"clk{clk}_d{d}_q{q}",
                                      warn=True, currents=True)
        except (spice.SimError, ValueError) as e:
            errors.append(f"{label}, {st}: {e}")
            continue
        records += records_of(cell, data, label, st)
        soa += [f"{label}, {st}: {m}" for m in spice.soa_messages(log)]
    return records, soa, errors


def run(args):
    cell = bench.Cell(args.netlist)
    points = spec.section("2 corners")["dc_proof_points"]
    out = pathlib.Path(args.out)
    results = bench.parallel(lambda ip: prove_point(cell, ip[1], out / f"point{ip[0]}"),
                             list(enumerate(points)))
    records = [r for rs, _, _ in results for r in rs]
    soa = [m for _, ms, _ in results for m in ms]
    errors = [e for _, _, es in results for e in es]
    verdict = figures.judge_dc_proof(records, [point_label(p) for p in points],
                                     [state_label(*s) for s in STATES],
                                     [h["name"] for h in cell.hbts], soa)
    ok = verdict["pass"] and not errors
    reason = "; ".join(errors + verdict["misses"] + verdict["undecided"][:10])
    return {"bench": "dcproof", "pass": ok, "netlist": str(cell.path), "form": cell.form,
            "points": [point_label(p) for p in points], "states": [state_label(*s) for s in STATES],
            "devices": [h["name"] for h in cell.hbts], "errors": errors, "records": records,
            **verdict, "gates": [{"name": "DC proof", "verdict": "pass" if ok else "fail",
                                  "reason": reason}]}, \
        bench.EXIT_PASS if ok else EXIT_MISS


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    bench.common_args(ap, "dcproof", corners=False)
    return bench.main_wrapper(run, ap.parse_args(argv), "dcproof")


if __name__ == "__main__":
    sys.exit(main())
