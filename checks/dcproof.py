"""DC proof (specification section 3) at the six points of spec.yaml 2.3.

python3 -m checks.dcproof [--cell C] [--netlist N] [--names M] [--out D]
For every point and every logic state, one ngspice DC operating point of
the cell bench (benches/bench.py, reached by the continuation of
benches/dcop.py), with .options warn=1 savecurrents. Only resolved states
are judged: an operating point that does not hold its wanted state (dcop's
"Held": each output pair at least the least swing of 4.1 apart the wanted
way; metastable or the wrong way) is an error naming its point and state. The latch's states:
CLK high with D = Q high or low; CLK low with D high or low and the held Q
high or low: six. The flip-flop's: CLK high (slave transparent, Q = QM)
with D high or low and the held QM high or low; CLK low (master
transparent, QM = D) with D high or low and the held Q high or low: eight.
The gain cell's: IN high and IN low (the stage switched fully; OUT, a
buffer on the sign, at least the least swing apart the input's way): two.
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
# the states live in benches/dcop.py: benches/currents.py runs the same ones
from benches.dcop import DFF_STATES, STATES, state_label, state_name, states_of  # noqa: F401
from checks import figures
from readers import spec

EXIT_MISS = 1   # a miss or an undecided proof (0 pass, 2 could not run)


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
    for state in states_of(cell):
        st = state_label(*state)
        name = state_name(state)
        try:
            data, log = dcop.op_of(state)(cell, p, *state, folder, name, warn=True, currents=True)
        except (spice.SimError, ValueError) as e:
            errors.append(f"{label}, {st}: {e}")
            continue
        records += records_of(cell, data, label, st)
        soa += [f"{label}, {st}: {m}" for m in spice.soa_messages(log)]
    return records, soa, errors


def run(args):
    cell = bench.open_cell(args)
    points = spec.section("2 corners")["dc_proof_points"]
    out = pathlib.Path(args.out)
    results = bench.parallel(lambda ip: prove_point(cell, ip[1], out / f"point{ip[0]}"),
                             list(enumerate(points)))
    records = [r for rs, _, _ in results for r in rs]
    soa = [m for _, ms, _ in results for m in ms]
    errors = [e for _, _, es in results for e in es]
    verdict = figures.judge_dc_proof(records, [point_label(p) for p in points],
                                     [state_label(*s) for s in states_of(cell)],
                                     [h["name"] for h in cell.hbts], soa)
    ok = verdict["pass"] and not errors
    reason = "; ".join(errors + verdict["misses"] + verdict["undecided"][:10])
    return {"bench": "dcproof", "pass": ok, "netlist": str(cell.path), "form": cell.form,
            "points": [point_label(p) for p in points], "cell": cell.facts["name"],
            "states": [state_label(*s) for s in states_of(cell)],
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
