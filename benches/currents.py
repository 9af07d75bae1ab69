"""DC current into every device terminal and every port of a cell, at the
DC proof points, for the router's wire widths and the electromigration gate.

python3 -m benches.currents --cell C [--netlist N] [--names M] [--out D] [--jobs J]
Runs the operating points of the DC proof (checks/dcproof.py runs the
same): every point of spec.yaml "2 corners".dc_proof_points and every logic
state of benches/dcop.py (the latch's six, the flip-flop's eight), each
reached by dcop's continuation with .options warn=1 savecurrents, one
ngspice process at a time in each run folder D/point<j>, the points in
parallel (bench.parallel, J at once, default 2). From each operating point,
the current into each terminal of the devices of the cell under test (X1):
  npn13G2 C B E   the kit's VBIC instance:  i(@q.x1.<inst>.qnpn13g2[ic]) [ib] [ie]
  rppd/rsil 1 2   the kit's OSDI r3_cmc instance NR1 (1 is the first SPICE
                  node): v(n.x1.<inst>.nr1#flow(b_re1)), ...#flow(b_re2)
  ptap1 1         the resistor R1 of the kit's ptap1 subckt: i(@r.x1.<inst>.r1[i])
The substrate terminals (sub!) are not written. A device is named as the
schematic names it: the sim form's X prefix dropped, or through the
extraction's device map (--names). A port's current is the sum over the
terminals on its net; on every inner net the terminal currents must sum to
zero, |sum| < max(1e-8 A, 1e-4 x the largest |i| on the net), which a
missing terminal breaks.

Writes D/currents.txt (under a temporary name, renamed at the end) and
D/currents.json (the run's record, as every bench); exit 0 written, 2 could
not run (a failed op, a missing vector, a KCL miss: then no currents.txt).

currents.txt: amperes, %.6e, signed, positive into the device terminal from
its net (at a port: into the cell from outside). Blank lines and lines
starting with # are comments.
    cell <cell>
    netlist <netlist path as given>
    points <point> ...                 every DC proof point of spec.yaml 2.3, in its
                                       order, e.g. hbt_typ/res_typ/cap_typ_27C_VEE-3.3V
    logic <logic> ...                  every logic state of the cell (benches/dcop.py),
                                       by dcop's run name, e.g. clk1_d1_q1
    states <N>                         N = points x logic states
    state <k> <point> <logic>          k = 1..N in order; every pair of a listed point
                                       and a listed logic state once
    i <k> <device> <terminal> <amps>   every device terminal in every state, once
    port <k> <port> <amps>             every .subckt port but sub!, every state, once
    max <device> <terminal> <amps>     the largest |i| over the N states
    maxport <port> <amps>
    end                                the last line: a truncated file has none
A file is complete when it holds every proof point times every logic state
of its cell. write() refuses rows that are not, naming the missing states;
read(path) checks everything above: the points line against spec.yaml, the
logic line against dcop's states of the file's cell (bench.FACTS), the state
lines against both lines, naming what is missing. The points and logic lines
let the router's reader (parsers/currents.cpp), which reads neither
spec.yaml nor dcop, refuse a file without every pair of them.
"""
import argparse
import pathlib
import re
import sys

from benches import bench, dcop, netlist, spice
from readers import spec

FILE = "currents.txt"
KCL_ABS, KCL_REL = 1e-8, 1e-4
MAX_REL = 1e-12
HBT_TERMS = (("C", "ic"), ("B", "ib"), ("E", "ie"))
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class CurrentsError(Exception):
    pass


def point_name(p):
    return f"{p['hbt']}/{p['res']}/{p['cap']}_{p['temp']}C_VEE{p['vee']}V"


def terminals(cell, names=None):
    """[(device, terminal, net, raw vector)] of X1's devices, the device by
    its schematic name (names: the extraction's map {netlist name: schematic name})."""
    out, seen = [], set()
    for n, line in cell.sub.body:
        pos, _ = netlist.split_params(line.split())
        inst, model = pos[0], pos[-1].lower()
        if inst[0].lower() == "c":
            continue    # a capacitor carries no DC current
        if model in netlist.HBT_MODELS and len(pos) == 6:
            terms = [(t, pos[1 + k], f"i(@q.x1.{inst}.q{model}[{v}])")
                     for k, (t, v) in enumerate(HBT_TERMS)]
        elif model in netlist.RES_MODELS and len(pos) == 5:
            terms = [(str(k), pos[k], f"v(n.x1.{inst}.nr1#flow(b_re{k}))") for k in (1, 2)]
        elif model in netlist.TAP_MODELS and len(pos) == 4:
            terms = [("1", pos[1], f"i(@r.x1.{inst}.r1[i])")]
        else:
            raise CurrentsError(f"{cell.path}: line {n}: no terminal currents known for "
                                f"{inst} ({pos[-1]})")
        # as benches/bench.py names the HBTs: the sim form writes X + the schematic name
        dev = names.get(inst) if names is not None else inst[1:] if cell.converted else inst
        if dev is None:
            raise CurrentsError(f"{cell.path}: device {inst} is not in the device map")
        if dev in seen:
            raise CurrentsError(f"{cell.path}: two devices named {dev}")
        seen.add(dev)
        out += [(dev, t, net, vec.lower()) for t, net, vec in terms]
    return out


def port_currents(cur, terms, ports):
    """{port: the sum of the currents into the terminals on its net}."""
    return {p: sum(cur[(d, t)] for d, t, net, _ in terms if net.upper() == p.upper())
            for p in ports}


def kcl_misses(cur, terms, ports):
    """Inner nets (no port) whose terminal currents do not sum to zero; a
    terminal missing from cur counts as no current."""
    nets, outer = {}, {p.upper() for p in ports}
    for d, t, net, _ in terms:
        if net.upper() not in outer:
            nets.setdefault(net, []).append(cur.get((d, t), 0.0))
    out = []
    for net, amps in nets.items():
        total = sum(amps)
        if abs(total) >= max(KCL_ABS, KCL_REL * max(abs(a) for a in amps)):
            out.append(f"KCL at net {net}: the terminal currents sum to {total:.3e} A")
    return out


def point_runs(cell, terms, p, folder):
    """([(point, logic, {(device, terminal): amps}, {port: amps})], errors) at one point."""
    rows, errors = [], []
    ports = cell.facts["ports"]
    for state in dcop.states_of(cell):
        name = dcop.state_name(state)
        where = f"{point_name(p)} {name}"
        op = dcop.op_of(state)
        try:
            data, _ = op(cell, p, *state, folder, name, warn=True, currents=True)
            cur = {(d, t): spice.vector(data, v, f"{folder}/{name}.raw") for d, t, _, v in terms}
        except (spice.SimError, ValueError) as e:
            errors.append(f"{where}: {e}")
            continue
        misses = kcl_misses(cur, terms, ports)
        errors += [f"{where}: {m}" for m in misses]
        if not misses:
            rows.append((point_name(p), name, cur, port_currents(cur, terms, ports)))
    return rows, errors


def wanted(cell):
    """(points, logic) a currents file of the cell named `cell` must hold, every
    pair of the two: spec.yaml's DC proof points and dcop's logic states."""
    points = [point_name(p) for p in spec.section("2 corners")["dc_proof_points"]]
    kind = bench.facts(cell)["kind"]
    return points, [dcop.state_name(s) for s in dcop.states_of_kind(kind)]


def missing(pairs, points, logic):
    """A message naming the (point, logic) pairs of points x logic that pairs
    lacks, or None when none is missing."""
    have = set(pairs)
    lack = [f"{p} {q}" for p in points for q in logic if (p, q) not in have]
    if not lack:
        return None
    more = f" and {len(lack) - 6} more" if len(lack) > 6 else ""
    return (f"{len(lack)} of {len(points)} points x {len(logic)} logic states missing: "
            + ", ".join(lack[:6]) + more)


def biggest(values):
    # of the values as written, so that the max line equals what a reader finds
    return max(abs(float(f"{v:.6e}")) for v in values)


def write(path, cell, netlist_path, rows):
    """rows: [(point, logic, {(device, terminal): amps}, {port: amps})], all
    with the same keys, one for every proof point and logic state of the cell
    (wanted) and nothing else: else CurrentsError naming what is missing or
    extra, and nothing written. Written to a temporary name and renamed."""
    path = pathlib.Path(path)
    points, logic = wanted(cell)
    pairs = [(p, q) for p, q, _, _ in rows]
    lack = missing(pairs, points, logic)
    if lack:
        raise CurrentsError(f"{path}: not written, {lack}")
    extra = [f"{p} {q}" for k, (p, q) in enumerate(pairs)
             if p not in points or q not in logic or (p, q) in pairs[:k]]
    if extra:
        raise CurrentsError(f"{path}: not written, states not asked for or twice: {', '.join(extra)}")
    keys, ports = list(rows[0][2]), list(rows[0][3])
    lines = [f"# AGIL DC currents of {cell}: the current into every device terminal and every",
             "# port, in amperes, signed, positive into the device terminal from its net (at a",
             "# port: into the cell). Made by python3 -m benches.currents from ngspice operating",
             "# points (.options savecurrents) at every DC proof point of spec.yaml 2.3 and every",
             "# logic state; substrate terminals not written. Format: benches/currents.py.",
             f"cell {cell}", f"netlist {netlist_path}", f"points {' '.join(points)}",
             f"logic {' '.join(logic)}", f"states {len(rows)}"]
    lines += [f"state {k} {p} {q}" for k, (p, q) in enumerate(pairs, 1)]
    for k, (_, _, cur, prt) in enumerate(rows, 1):
        lines += [f"i {k} {d} {t} {cur[(d, t)]:.6e}" for d, t in keys]
        lines += [f"port {k} {p} {prt[p]:.6e}" for p in ports]
    lines += [f"max {d} {t} {biggest(r[2][(d, t)] for r in rows):.6e}" for d, t in keys]
    lines += [f"maxport {p} {biggest(r[3][p] for r in rows):.6e}" for p in ports]
    lines.append("end")
    tmp = path.with_name(path.name + ".tmp")
    try:
        tmp.write_text("\n".join(lines) + "\n")
        tmp.replace(path)
    finally:
        tmp.unlink(missing_ok=True)
    return path


def read(path):
    """currents.txt as {"cell", "netlist", "points", "logic", "states": [(point, logic)],
    "i": {(device, terminal): [amps per state]}, "ports": {port: [amps]},
    "max": {(device, terminal): amps}, "maxport": {port: amps}}.
    Anything malformed, missing or inconsistent raises CurrentsError "file:line: message";
    so does a file without every proof point x every logic state of its cell."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise CurrentsError(f"{path}:0: cannot read ({e})")
    head, head_line, states, state_line = {}, {}, [], {}
    lists = {}                              # points|logic: (names, line)
    vals = {"i": {}, "port": {}}            # kind: {key: {k: amps}}
    maxes = {"max": {}, "maxport": {}}      # kind: {key: (amps, line)}
    nstates = end = None
    last = 0

    def fail(ln, msg):
        raise CurrentsError(f"{path}:{ln}: {msg}")

    def amps(ln, s):
        if not NUMBER.match(s):
            fail(ln, f"'{s}' is not a number")
        return float(s)

    def index(ln, s):
        if nstates is None:
            fail(ln, "a state index before the states line")
        if not s.isdigit() or not 1 <= int(s) <= nstates:
            fail(ln, f"state index {s} out of range 1..{nstates}")
        return int(s)

    for ln, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        last = ln
        if end is not None:
            fail(ln, "text after end")
        w = line.split()
        key, arity = w[0], {"cell": 2, "netlist": 2, "points": 2, "logic": 2, "states": 2,
                            "state": 4, "i": 5, "port": 4, "max": 4, "maxport": 3,
                            "end": 1}.get(w[0])
        if key in ("netlist", "points", "logic") and len(w) > 1:
            arity = len(w)                   # a path as given, spaces and all; a list of names
        if arity is None:
            fail(ln, f"unknown keyword '{key}'")
        if len(w) != arity:
            fail(ln, f"'{key}' takes {arity - 1} fields, has {len(w) - 1}")
        if key in ("cell", "netlist", "states"):
            if key in head:
                fail(ln, f"a second {key} line")
            head[key] = line[len(key):].strip()
            head_line[key] = ln
            if key == "states":
                if not w[1].isdigit() or int(w[1]) < 1:
                    fail(ln, f"states {w[1]}: not a positive whole number")
                nstates = int(w[1])
        elif key in ("points", "logic"):
            if key in lists:
                fail(ln, f"a second {key} line")
            twice = sorted({n for n in w[1:] if w[1:].count(n) > 1})
            if twice:
                fail(ln, f"{key}: {', '.join(twice)} listed twice")
            lists[key] = (w[1:], ln)
        elif key == "state":
            if len(lists) < 2:
                fail(ln, "a state line before the points and logic lines")
            for n, key2 in ((w[2], "points"), (w[3], "logic")):
                if n not in lists[key2][0]:
                    fail(ln, f"state {w[1]}: {n} is not on the {key2} line")
            if (w[2], w[3]) in states:
                fail(ln, f"state {w[1]}: {w[2]} {w[3]} is state {states.index((w[2], w[3])) + 1} already")
            k = index(ln, w[1])
            if k != len(states) + 1:
                fail(ln, f"state {k} out of order (expected {len(states) + 1})")
            states.append((w[2], w[3]))
            state_line[k] = ln
        elif key in ("i", "port"):
            k, name = index(ln, w[1]), tuple(w[2:-1]) if key == "i" else w[2]
            got = vals[key].setdefault(name, {})
            if k in got:
                fail(ln, f"a second {key} line for {' '.join(w[2:-1])} in state {k}")
            got[k] = amps(ln, w[-1])
        elif key in ("max", "maxport"):
            name = tuple(w[1:3]) if key == "max" else w[1]
            if name in maxes[key]:
                fail(ln, f"a second {key} line for {' '.join(w[1:-1])}")
            maxes[key][name] = (amps(ln, w[-1]), ln)
        else:
            end = ln
    if end is None:
        fail(last, "no end line (truncated?)")
    for key in ("cell", "netlist", "points", "logic", "states"):
        if key not in head and key not in lists:
            fail(end, f"no {key} line")
    try:
        need = dict(zip(("points", "logic"), wanted(head["cell"])))
    except (spec.SpecError, netlist.NetlistError, ValueError) as e:
        fail(end, f"cannot tell which states cell {head['cell']} needs: {e}")
    for key, whose in (("points", "spec.yaml's DC proof points"),
                       ("logic", f"the logic states of {head['cell']} (benches/dcop.py)")):
        got, ln = lists[key]
        if got != need[key]:
            lack = [n for n in need[key] if n not in got]
            extra = [n for n in got if n not in need[key]]
            why = "; ".join(([f"missing {', '.join(lack)}"] if lack else []) +
                            ([f"not one of them: {', '.join(extra)}"] if extra else []))
            fail(ln, f"the {key} line differs from {whose}: {why or 'another order'}")
    lack = missing(states, need["points"], need["logic"])
    if lack:
        fail(head_line["states"], lack)
    if len(states) != nstates:
        fail(end, f"states {nstates} but {len(states)} state lines")
    out = {"cell": head["cell"], "netlist": head["netlist"], "points": need["points"],
           "logic": need["logic"], "states": states}
    for key, mkey, outkey in (("i", "max", "i"), ("port", "maxport", "ports")):
        out[outkey], out[mkey] = {}, {}
        for name, got in vals[key].items():
            label = " ".join(name) if key == "i" else name
            for k in range(1, nstates + 1):
                if k not in got:
                    fail(state_line[k], f"state {k} has no {key} line for {label}")
            out[outkey][name] = [got[k] for k in range(1, nstates + 1)]
            if name not in maxes[mkey]:
                fail(end, f"no {mkey} line for {label}")
            m, ln = maxes[mkey][name]
            want = max(abs(a) for a in out[outkey][name])
            if abs(m - want) > MAX_REL * want:
                fail(ln, f"{mkey} {label} is {m:.6e}, the largest |{key}| is {want:.6e}")
            out[mkey][name] = m
        for name, (_, ln) in maxes[mkey].items():
            if name not in vals[key]:
                fail(ln, f"{mkey} line for {name}, which has no {key} lines")
    return out


def run(args):
    out = pathlib.Path(args.out)
    target = out / FILE
    target.unlink(missing_ok=True)   # a failed run must not leave an older file behind
    cell = bench.open_cell(args)
    terms = terminals(cell, bench.read_names(args.names))
    points = spec.section("2 corners")["dc_proof_points"]
    results = bench.parallel(lambda jp: point_runs(cell, terms, jp[1], out / f"point{jp[0]}"),
                             list(enumerate(points)), workers=args.jobs)
    errors = [e for _, es in results for e in es]
    if errors:
        raise CurrentsError(f"{len(errors)} failed: " + "; ".join(errors[:6]))
    rows = [r for rs, _ in results for r in rs]
    if not rows:
        raise CurrentsError("no DC proof points in spec.yaml")
    write(target, cell.facts["name"], args.netlist, rows)
    return {"bench": "currents", "pass": True, "cell": cell.facts["name"],
            "netlist": str(cell.path), "form": cell.form, "file": str(target),
            "points": [point_name(p) for p in points], "states": len(rows),
            "terminals": len(terms)}, bench.EXIT_PASS


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    bench.common_args(ap, "currents", corners=False)
    ap.add_argument("--jobs", type=int, default=2, help="points run at once (default %(default)s)")
    return bench.main_wrapper(run, ap.parse_args(argv), "currents")


if __name__ == "__main__":
    sys.exit(main())
