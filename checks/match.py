"""Pair-match gate on the drawn GDS (specification 5.4): each differential
pair's leg lengths, taken with KLayout from the wire shapes of the GDS. The
router's own check (agil's match.txt) stays as a second witness.

python3 -m checks.match --gds G --cell C --place P --out-dir D
                        [--schematic S --layout L --footprints F]
The pairs are the placement file's `pair P N` lines. Writes D/match.json;
exits 0 on pass, 1 on fail.

Leg length of net X: the wiring of X from its pin to every device terminal,
measured along the centrelines of the drawn top-cell wire shapes.
An inner pair (both nets without a pin label, such as the flip-flop's
master-to-slave QM_P/QM_N) starts instead at the first device terminal the
hand schematic S puts on X (schematic order), found where checks/pins.py
finds it (L's inst placed as klayout/assemble.py places it, F's terminal
shape centre); every meeting point of that terminal is a start. The
router's nets are trees, and on a tree the union of the paths from any one
terminal to all the others is the same wiring, so the start changes no
length there. Without S, L and F an inner pair fails as a pair without
labels.
1. The net is the one under X's pin label or start terminal (checks/gdsnets:
   Metal1-3, Via1-2). Its wiring is the net's top-cell shapes on Metal1-3 and its via
   cuts; its device terminals are the net's shapes inside sub-cells (the
   PCells' metal: npn13G2 C/B bars, rppd pins, ...), merged per layer into
   polygons; polygons joined by a sub-cell's own via form one terminal.
2. Centreline graph: a wiring box (polygons are cut into boxes) whose sides
   differ is a segment along its long axis through its centre, over its
   full length; a square box (via pad, pin pad, node square) is one point
   at its centre. Two same-layer boxes that overlap or touch are joined
   between the closest points of their centrelines (both ends where the
   closest points form an interval); the join is wire of its L1 length
   (usually 0). A via cut joins, at its centre, the centrelines of the boxes
   on both its metals that contain its centre; the projection distance is
   wire. The label point joins the same way the boxes of its layer that
   contain it. A terminal is reached by every centreline that meets one of
   its polygons on that layer, at both ends of each interval where it
   meets it; crossing a terminal between two such points costs their L1
   distance but is device metal, not wire, so it is not counted (on the
   latch Q_P reaches Q4's collector through Q2's collector bar). A wire box
   that overlaps a terminal polygon (an area in common, not an edge only)
   while its centreline misses it (a stub drawn across a whole bar is wider
   than long) is joined from
   its centreline point nearest the polygon's centre to the nearest point
   of the polygon, a way over device metal too (cost, no wire).
3. Dijkstra from the label point, cost = path length; of two paths of one
   cost the one with less wire wins; what ties still is settled by the
   search's fixed order (nodes (layer, x, y) popped by (cost, wire, node),
   neighbours in sorted order, the first best path kept). For every
   terminal the shortest path to its nearest meeting point. Leg length =
   the wire length of the union of these paths (a stretch two paths share
   counts once); every terminal's path length (cost and wire) is reported.
   Run caps beyond an end node and dangling wire lie on no path, so they
   are not counted, as in the router's route segments.
4. Pair verdict: |len_P - len_N| <= tolerance, tolerance = min(absolute,
   relative x the shorter leg) of spec "5 layout".diff_mismatch_max, whole
   nm rounded down (as agil's writer/match.cpp). A pair net without a
   label or with two, a label on no metal or on no top-cell wire, both
   labels of a pair on one net, a net without a
   terminal, a terminal not reached, a non-Manhattan shape, an unreadable
   GDS, a missing placement or specification: the gate fails, naming it.
Lengths are nm (the GDS dbu is 1 nm); box centres can be half nm, so the
arithmetic is on floats that hold halves exactly.
"""
import argparse
import collections
import fractions
import heapq
import json
import math
import pathlib
import sys

from checks import gate
from checks.gdsnets import GdsError, Nets
from readers import spec

GATE = "match (drawn)"


class MatchError(Exception):
    pass


def read_pairs(place):
    """The `pair P N` lines of a placement file, in file order."""
    place = pathlib.Path(place)
    if not place.is_file():
        raise MatchError(f"{place}: no placement file")
    pairs = []
    for no, line in enumerate(place.read_text().splitlines(), 1):
        w = line.split("#")[0].split()
        if w and w[0] == "pair":
            if len(w) != 3:
                raise MatchError(f"{place}:{no}: expected 'pair <P> <N>'")
            pairs.append((w[1], w[2]))
    if not pairs:
        raise MatchError(f"{place}: no 'pair' lines")
    return pairs


def limits():
    """(absolute in nm, relative) of spec "5 layout".diff_mismatch_max, as exact
    fractions (0.01 x 1700 must give 17, not 16.999...)."""
    lim = spec.section("5 layout").get("diff_mismatch_max")
    try:
        return (fractions.Fraction(str(lim["absolute"])) * 10**9,    # m -> nm
                fractions.Fraction(str(lim["relative"])))
    except (KeyError, TypeError, ValueError):
        raise MatchError(f'spec "5 layout".diff_mismatch_max is not {{absolute, relative}}: {lim!r}')


def tolerance(len_p, len_n, lim):
    """min(absolute, relative x shorter leg) in whole nm, rounded down."""
    absolute, relative = lim
    return math.floor(min(absolute, relative * fractions.Fraction(min(len_p, len_n))))


def boxes_of(region, what):
    """The region's polygons as boxes (x0, y0, x1, y1); a box stays as drawn."""
    out = []
    for poly in region.each():
        parts = [poly] if poly.is_box() else poly.decompose_trapezoids()
        for p in parts:
            if not p.is_box():
                raise MatchError(f"{what}: non-Manhattan shape {poly}")
            b = p.bbox()
            out.append((b.left, b.bottom, b.right, b.top))
    return out


def centreline(b):
    """(x-interval, y-interval) of a box's centreline: long axis through its
    centre, full length; a square gives its centre point."""
    x0, y0, x1, y1 = b
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    if x1 - x0 > y1 - y0:
        return (x0, x1), (cy, cy)
    if y1 - y0 > x1 - x0:
        return (cx, cx), (y0, y1)
    return (cx, cx), (cy, cy)


def closest(a, b):
    """Point pairs of least L1 distance between two axis-aligned centrelines.
    L1 splits into x and y; per axis the facing ends, or both ends of the
    overlap when the intervals overlap."""
    per_axis = []
    for (a0, a1), (b0, b1) in zip(a, b):
        lo, hi = max(a0, b0), min(a1, b1)
        if lo <= hi:
            per_axis.append(sorted({(lo, lo), (hi, hi)}))
        elif a1 < b0:
            per_axis.append([(a1, b0)])
        else:
            per_axis.append([(a0, b1)])
    return [((xa, ya), (xb, yb)) for xa, xb in per_axis[0] for ya, yb in per_axis[1]]


def clamp(v, lo, hi):
    return min(max(v, lo), hi)


def project(p, cl):
    """The point of a centreline nearest to p."""
    (x0, x1), (y0, y1) = cl
    return clamp(p[0], x0, x1), clamp(p[1], y0, y1)


def inside(p, b):
    return b[0] <= p[0] <= b[2] and b[1] <= p[1] <= b[3]


def l1(p, q):
    return abs(p[0] - q[0]) + abs(p[1] - q[1])


def meeting_ends(cl, boxes):
    """Both ends of every interval where a centreline meets a set of boxes
    (closed), intervals that overlap or touch merged."""
    (x0, x1), (y0, y1) = cl
    axis = 0 if x1 > x0 else 1
    spans = []
    for b in boxes:
        lo = (max(x0, b[0]), max(y0, b[1]))
        hi = (min(x1, b[2]), min(y1, b[3]))
        if lo[0] <= hi[0] and lo[1] <= hi[1]:
            spans.append((lo, hi))
    spans.sort(key=lambda s: s[0][axis])
    ends, cur = [], None
    for lo, hi in spans:
        if cur and lo[axis] <= cur[1][axis]:
            cur = (cur[0], max(cur[1], hi, key=lambda p: p[axis]))
        else:
            if cur:
                ends += list(cur)
            cur = (lo, hi)
    if cur:
        ends += list(cur)
    return sorted(set(ends))


def sub_cell_region(nets, net, layer):
    """The net's shapes inside sub-cells: recursive minus top-level, taken
    shape by shape (an area difference would cut a bar a wire overlaps)."""
    top = collections.Counter(str(p) for p in nets.shapes(net, layer, False).each())
    out = []
    for p in nets.shapes(net, layer, True).each():
        if top[str(p)]:
            top[str(p)] -= 1
        else:
            out.append(p)
    return out


def terminals(nets, net, what):
    """[(label, {metal: [boxes]})]: the net's sub-cell metal merged per layer;
    polygons a sub-cell via joins are one terminal."""
    import klayout.db as db
    polys = []   # (metal, polygon)
    for metal in nets.metals:
        region = db.Region()
        for p in sub_cell_region(nets, net, metal):
            region.insert(p)
        polys += [(metal, p) for p in region.merged().each()]
    parent = list(range(len(polys)))

    def find(i):
        while parent[i] != i:
            i = parent[i]
        return i
    for via, (_ld, lo, hi) in nets.vias.items():
        for cut in sub_cell_region(nets, net, via):
            hit = [i for i, (m, p) in enumerate(polys)
                   if m in (lo, hi) and db.Region(p).interacting(db.Region(cut)).count()]
            for i in hit[1:]:
                parent[find(i)] = find(hit[0])
    groups = collections.defaultdict(list)
    for i, (metal, p) in enumerate(polys):
        groups[find(i)].append((metal, p))
    out = []
    for members in groups.values():
        by_metal = collections.defaultdict(list)
        for metal, p in members:
            by_metal[metal] += boxes_of(db.Region(p), what)
        label = " + ".join(f"{m} {p.bbox()}" for m, p in members)
        out.append((label, dict(by_metal)))
    return sorted(out, key=lambda t: t[0])


class Graph:
    """Undirected graph on (layer, x, y) nodes; an edge carries (cost, wire)."""

    def __init__(self):
        self.adj = collections.defaultdict(dict)

    def edge(self, u, v, cost, wire):
        if u != v and (cost, wire) < self.adj[u].get(v, (math.inf, math.inf)):
            self.adj[u][v] = self.adj[v][u] = (cost, wire)

    def dijkstra(self, src):
        """dist[node] = (cost, wire), pred[node]. (cost, wire) compare as a
        pair, so of equal costs less wire wins; the heap pops by (cost, wire,
        node) and the first best path to a node is kept."""
        dist, pred, done = {src: (0, 0)}, {}, set()
        heap = [(0, 0, src)]
        while heap:
            c, w, u = heapq.heappop(heap)
            if u in done:
                continue
            done.add(u)
            for v in sorted(self.adj[u]):
                ec, ew = self.adj[u][v]
                d = (c + ec, w + ew)
                if v not in done and d < dist.get(v, (math.inf, math.inf)):
                    dist[v], pred[v] = d, u
                    heapq.heappush(heap, (*d, v))
        return dist, pred


def pin(nets, name):
    """(label metal, label point, net) of a pin label; MatchError without one."""
    found = [(m, p) for t, m, p in nets.labels if t == name]
    if not found:
        raise MatchError(f"net {name}: no pin label")
    if len(found) > 1:
        raise MatchError(f"net {name}: {len(found)} pin labels, the leg's start is ambiguous")
    metal, lp = found[0]
    net = nets.net_at(metal, lp)
    if net is None:
        raise MatchError(f"net {name}: label at ({lp.x},{lp.y}) {metal} is on no metal")
    return metal, lp, net


def inner_start(nets, name, inner):
    """(metal, point, net) of the first schematic terminal on inner net
    `name`; inner = (schematic, layout, footprints) paths."""
    from checks import pins
    from readers import netlist
    schematic, layout, footprints = inner
    try:
        sub = netlist.one(schematic, nets.top.name)
        insts = pins.read_insts(layout, nets.top.name)
        fps = pins.read_footprints(footprints)
    except (netlist.NetlistError, pins.PinsError, OSError) as e:
        raise MatchError(f"net {name}: inner pair, its start terminal cannot be read: {e}")
    problems = []
    terms = [t for t in pins.terminals(sub, insts, fps, schematic, layout, problems) if t[2] == name]
    if not terms or not terms[0][3]:
        raise MatchError(f"net {name}: no pin label and no schematic terminal on it "
                         f"{'; '.join(problems[:3])}")
    dev, term, _node, pts, _fp, _inst = terms[0]
    metal, (x, y) = pts[0]
    net = nets.net_at(metal, db_point(x, y))
    if net is None:
        raise MatchError(f"net {name}: start terminal {dev}.{term} at ({x},{y}) {metal} is on no metal")
    return metal, (x, y), net, f"{dev}.{term}"


def db_point(x, y):
    import klayout.db as db
    return db.Point(int(round(x)), int(round(y)))


def leg(nets, name, label_metal, lp, net, start=None):
    """Measure one leg: (length, [terminal dicts]); MatchError on a leg
    that cannot be measured. start: the start terminal's point of an inner
    pair (lp is then that point, not a label)."""
    g = Graph()
    wires = {m: boxes_of(nets.shapes(net, m, False), f"net {name} {m}") for m in nets.metals}
    lines = {m: [centreline(b) for b in bs] for m, bs in wires.items()}
    points = {m: set() for m in nets.metals}   # every node on a layer's centrelines
    for m in nets.metals:
        for (x0, x1), (y0, y1) in lines[m]:
            points[m] |= {(x0, y0), (x1, y1)}
        bs = wires[m]
        for i in range(len(bs)):
            for j in range(i + 1, len(bs)):
                a, b = bs[i], bs[j]
                if a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]:
                    for p, q in closest(lines[m][i], lines[m][j]):
                        points[m] |= {p, q}
                        g.edge((m, *p), (m, *q), l1(p, q), l1(p, q))

    def attach(node, metal, c):
        """Join a point (via centre, label) to the centrelines of the boxes containing it."""
        n = 0
        for b, cl in zip(wires[metal], lines[metal]):
            if inside(c, b):
                q = project(c, cl)
                points[metal].add(q)
                g.edge(node, (metal, *q), l1(c, q), l1(c, q))
                n += 1
        return n
    for via, (_ld, lo, hi) in nets.vias.items():
        for x0, y0, x1, y1 in boxes_of(nets.shapes(net, via, False), f"net {name} {via}"):
            c = ((x0 + x1) / 2, (y0 + y1) / 2)
            attach((via, *c), lo, c)
            attach((via, *c), hi, c)
    src = ("label", float(lp.x), float(lp.y)) if start is None else ("start", *map(float, start))
    if start is None and not attach(src, label_metal, (lp.x, lp.y)):
        raise MatchError(f"net {name}: label at ({lp.x},{lp.y}) {label_metal} is on no top-cell wire")
    terms = terminals(nets, net, f"net {name}")
    if not terms:
        raise MatchError(f"net {name}: no device terminal (no sub-cell metal on the net)")
    entries = []
    for label, by_metal in terms:
        ends = []
        for metal, tboxes in by_metal.items():
            for b, cl in zip(wires[metal], lines[metal]):
                met = meeting_ends(cl, tboxes)
                for p in met:
                    points[metal].add(p)
                    ends.append((metal, *p))
                if met:
                    continue
                # a wire box over the terminal whose centreline misses it (a stub
                # drawn across a bar): joined from its centreline point nearest
                # the metal, the way over device metal
                for t in tboxes:
                    if b[0] < t[2] and t[0] < b[2] and b[1] < t[3] and t[1] < b[3]:
                        c = ((t[0] + t[2]) / 2, (t[1] + t[3]) / 2)
                        p = project(c, cl)
                        q = (clamp(p[0], t[0], t[2]), clamp(p[1], t[1], t[3]))
                        points[metal].add(p)
                        g.edge((metal, *p), (metal, *q), l1(p, q), 0)
                        ends.append((metal, *q))
        ends = sorted(set(ends))
        for i, u in enumerate(ends):   # crossing the terminal: device metal, no wire
            for v in ends[i + 1:]:
                g.edge(u, v, l1(u[1:], v[1:]), 0)
        if start is not None and any(inside(start, b) for b in by_metal.get(label_metal, [])):
            for e in ends:                      # the start terminal: each of its meeting points
                g.edge(src, e, 0, 0)
        entries.append((label, ends))
    if start is not None and not g.adj[src]:
        raise MatchError(f"net {name}: the start terminal at {start} meets no top-cell wire")
    for m in nets.metals:   # cut every segment at the nodes on it
        for (x0, x1), (y0, y1) in lines[m]:
            on = sorted(p for p in points[m] if x0 <= p[0] <= x1 and y0 <= p[1] <= y1)
            for p, q in zip(on, on[1:]):
                g.edge((m, *p), (m, *q), l1(p, q), l1(p, q))
    dist, pred = g.dijkstra(src)
    used, out, unreached = set(), [], []
    for label, ends in entries:
        reached = sorted((dist[e], e) for e in ends if e in dist)
        if not reached:
            unreached.append(label)
            continue
        (cost, wire), v = reached[0]
        out.append({"terminal": label, "path": num(cost), "wire": num(wire)})
        while v != src:
            used.add(tuple(sorted((v, pred[v]))))
            v = pred[v]
    if unreached:
        raise MatchError(f"net {name}: terminal(s) not reached from the pin: {'; '.join(unreached)}")
    return sum(g.adj[u][v][1] for u, v in used), out


def num(x):
    """A length for the report: an int when whole (halves stay as floats)."""
    return int(x) if float(x).is_integer() else x


def run(gds, cell, place, out_dir, inner=None):
    """inner: (schematic, layout.txt, footprints.txt) for pairs without pins."""
    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    result = {"gate": GATE, "cell": cell, "gds": str(gds), "verdict": "fail",
              "problems": [], "pairs": []}
    try:
        pairs = read_pairs(place)
        lim = limits()
        nets = Nets(gds, cell)
        for p, n in pairs:
            row = {"p": p, "n": n, "len_p": None, "len_n": None, "mismatch": None, "tol": None,
                   "terminals_p": [], "terminals_n": []}
            result["pairs"].append(row)
            try:
                labelled = [t for t, _m, _p in nets.labels]
                if inner and p not in labelled and n not in labelled:
                    (mp, sp, np_, row["start_p"]), (mn, sn, nn, row["start_n"]) = \
                        inner_start(nets, p, inner), inner_start(nets, n, inner)
                    if np_.cluster_id == nn.cluster_id:
                        raise MatchError("both start terminals are on one net")
                    len_p, row["terminals_p"] = leg(nets, p, mp, db_point(*sp), np_, sp)
                    len_n, row["terminals_n"] = leg(nets, n, mn, db_point(*sn), nn, sn)
                else:
                    pin_p, pin_n = pin(nets, p), pin(nets, n)
                    if pin_p[2].cluster_id == pin_n[2].cluster_id:
                        raise MatchError("both labels are on one net")
                    len_p, row["terminals_p"] = leg(nets, p, *pin_p)
                    len_n, row["terminals_n"] = leg(nets, n, *pin_n)
            except MatchError as e:
                result["problems"].append(f"pair {p} {n}: {e}")
                continue
            d, t = abs(len_p - len_n), tolerance(len_p, len_n, lim)
            row.update(len_p=num(len_p), len_n=num(len_n), mismatch=num(d), tol=t)
            if d > t:
                result["problems"].append(f"pair {p} {n}: mismatch {num(d)} nm > tolerance {t} nm "
                                          f"(legs {num(len_p)} {num(len_n)} nm)")
    except (MatchError, GdsError, spec.SpecError, OSError, RuntimeError) as e:
        result["problems"].append(f"could not run: {e}")
    if not result["problems"] and result["pairs"]:
        result["verdict"] = "pass"
    (out_dir / "match.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--place", required=True)
    ap.add_argument("--out-dir", required=True)
    ap.add_argument("--schematic", help="inner pairs: the hand schematic")
    ap.add_argument("--layout", help="inner pairs: agil's layout.txt")
    ap.add_argument("--footprints", help="inner pairs: footprints.txt")
    a = ap.parse_args(argv)
    given = [a.schematic, a.layout, a.footprints]
    if any(given) and not all(given):
        ap.error("--schematic, --layout and --footprints go together")
    r = run(a.gds, a.cell, a.place, a.out_dir, given if all(given) else None)
    return gate.report(f"{GATE} {a.cell}", r,
                       [f"{x['p']} {x['n']}: {x['len_p']} {x['len_n']} nm, mismatch {x['mismatch']}, "
                        f"tol {x['tol']}" for x in r["pairs"] if x["len_p"] is not None])


if __name__ == "__main__":
    sys.exit(main())
