"""Electromigration gate (specification 5.7): every rail, route, via,
device contact and terminal metal of a cell, and the rails of its abutment
arrays, against the current limits of the kit's "SG13G2 Process
Specification" (2.15 lines, contacts and vias; 2.8 rppd heads), the currents
taken from the DC operating points, the paths from the drawn GDS.

python3 -m checks.em --gds G --cell C --schematic S --layout L
                     --footprints F --currents I --out-dir D
(S the hand schematic cells/C/C.spice, L build/C/layout.txt, F
build/C/footprints.txt, I build/C/currents.txt.) Writes D/em.json
{gate, verdict, problems, worst, items}; prints the verdict and the worst
ratio; exits 0 on pass, 1 on a fail or when it could not run (a missing or
garbled input, a line it cannot read, a crash: never a pass; the message
names the file or net).
python3 -m checks.em --array-top T --gds G --cell A[,B] --layout LA[,LB]
                     --currents IA[,IB] --out-dir D
judges the rails of the abutment array T that klayout/array.py built in G
from cells A (and B) (rule 6); D/em.json {gate "EM array", verdict,
problems, worst, rails (their straps), items}, the same exits.

Inputs
- Limits from spec.yaml "5 layout".electromigration (readers/spec.py): per
  metal narrow_w [least, upper] in m, narrow_i_max in A, j_max in A/m; Cont,
  Via1, Via2 in A per cut; rppd_head_j_max in A/m. A missing or malformed
  entry fails the gate naming it. Numbers are exact decimals (Fractions), so
  a current equal to its limit passes.
- Cut sizes from the kit's DRC deck (rule_decks/sg13g2_tech_default.json,
  the values its get_drc_values keeps): Cont a = Cnt_a, s = Cnt_b (0.16,
  0.18 um); Via1 V1_a, V1_b; Via2 Vn_a, Vn_b (0.19, 0.22 um).
- Currents: read by benches.currents.read, the one reader of the format
  (benches/currents.py; build/C/currents.txt): per state an `i` line for
  every device terminal (signed, positive into the device from its net) and
  a `port` line for every port (positive into the cell), `max`/`maxport`
  lines equal to the largest |value| over the states. Whatever that reader
  refuses (a missing or garbled line, a line twice, an unknown keyword, a
  wrong max, no `end`) fails the gate with its "file:line: ..." message.
  read_currents adapts what it returns (amps as the exact decimals written,
  states numbered from 1). The gate's own cross-checks against the
  schematic then fail naming file:line: the file's cell is C; every device
  terminal it names is one the schematic gives a shape, every port one of
  the .subckt (the line of its first value); every such terminal and port
  has values (else the `states` line).

Rules
1. Nets: checks/gdsnets.Nets (Metal1-3, Via1-2 of the GDS as written).
   Device terminals as checks/pins.py finds them (S, L, F: the centre of each
   footprint terminal shape, placed as assemble.py places the inst; each inst
   must be the GDS instance, pins.check_instance). A port's net is the one
   under its pin label (match.pin); an inner net's the one under its first
   schematic terminal. Per schematic net: its top-cell shapes on Metal1-3 and
   Via1-2, its sub-cell metal as terminals (match.terminals: merged per
   layer, joined by the sub-cell's own vias), its port.
2. Conductor graph per net, on pieces of metal: per layer (Metal1-3) the
   net's top-cell shapes merged (KLayout Region.merged) and cut by
   horizontal chords into boxes that do not overlap (decompose_trapezoids,
   TD_simple): the pieces. Boxes drawn over each other (a wire, the node
   square at a stub's node, a via pad, a stub covering a terminal bar) are
   one metal, so they give no joins of their own; a simply connected polygon
   gives a tree of pieces, a polygon with a hole a cycle.
   a. Joins: two pieces sharing an edge of positive length (a chord) are
      joined across it, a zero-length edge of the graph; pieces meeting at
      a corner only are not.
   b. Via arrays: the cuts of one layer whose gap is within the cut spacing
      s of each other are a cluster; clusters that are joined on both of
      their metals by one piece of that metal within the bounding box of the
      two (the net's metal there, device metal included, merged: the same
      pad or wire under and over both) are one array, transitively, whatever
      the arrangement of their cuts (diagonal cuts in one pad, two arrays on
      one wire). An array is one element, between a lower and an upper node
      at its bbox centre c; its cuts share its current evenly; its cut count
      is the sum of its shapes' counts, a shape of L x W nm counting
      floor((L+s)/(a+s)) x floor((W+s)/(a+s)) minimum cuts (a 1650 x 160
      Cont bar is 5 cuts, a 190 x 190 Via1 one). On each of its two metals
      the array is attached to a terminal whose metal holds c (2c), else to
      the piece holding c (c on a chord: the piece overlapping the array's
      bbox most, then the first; no piece holds c: the piece overlapping the
      bbox most). None: an error naming the array.
   c. Terminals: each terminal (match.terminals: its sub-cell metal merged
      per layer, polygons the sub-cell's vias join) is one node. Per
      terminal and layer, the pieces whose metal touches or overlaps the
      terminal's (an intersection of positive length; a corner is none),
      grouped by their joins, are joined to it once a group, at the piece of
      the largest overlap (then the longest, then the first), by a contact:
      a zero-length edge that is not judged (the terminal's metal is the
      device's, judged by rule 5's device metal and terminal metal items).
      Wire over a terminal's metal is otherwise wire, judged as such.
   d. Ports: a signal port's label point is attached like an array's side
      (its terminal, else its piece). A rail is a port whose label lies on a
      top-cell box of its layer that spans the whole cell width (layout.txt's
      cell line): GND and VEE (Metal1) and VB (Metal3, chained by abutment
      like the supply rails); its port is at either end of that box's
      centreline at x = 0 and x = W, each attached to the piece there.
   e. Inside a piece: it carries current along its axis, x if it is at least
      as wide as tall, else y; its thickness is its extent across the axis.
      Each of its ports (joins, arrays attached to it, contacts, a label or
      rail end) spans a stretch of the axis: a join its edge, an array its
      bbox within the piece, a contact its overlap with the terminal's
      metal, a label or rail end a point. Sorted by their spans, ports
      gather while the common part of their spans is at least the thickness
      long (current between them crosses the piece straight, through a
      column no narrower than the piece is thick); a gathering sits at the
      point of its common part nearest the piece's middle, on the line along
      the axis through the piece's middle. Runs along that line join the
      places one after the other. So where the direction is not evident (a
      square pad; the piece where a vertical wire crosses a horizontal one)
      current crossing straight through is judged at the joins' edges it
      crosses, not as a run, and current that must move along the axis is
      judged as a run.
   Two different edges between one pair of nodes, or edges >= nodes in a
   connected piece, is a loop: the net is not judged and the gate fails
   naming the net and the layers of the loop (a resistive solve is issue
   8's). A ring of metal, two arrays whose metal joins them only by a
   detour outside their bounding box, two separate wires between two points
   are loops; the overlapping boxes of one tree of wire, and the clusters
   of one array (2b), are not. A via array whose both sides are one
   terminal is that terminal's (inside its own stack), not an edge. A
   terminal the schematic puts on the net that is not on the net's metal,
   or not in the piece of the port (an inner net: of its first terminal),
   is an error naming it.
3. Currents per state: every terminal node injects -i (the current into
   the device leaves the net), the port +port. An edge carries the sum of the
   injections on its side away from the port (an inner net: away from its
   first terminal). KCL: the injections of a net sum to zero within max(1e-8
   A, 1e-4 x the largest |injection|) in every state, or the gate fails naming
   the net and the state. An edge's judged current is its largest |current|
   over all states.
4. A rail is fed from either end (abutted cells continue it there): the
   currents are taken once with the port at x = 0 and once at x = W, and
   each edge is judged at the larger.
5. Items (ratio = current / limit; an item passes when ratio <= 1):
   - line: a run or a join on a metal (em.json: span, its two ends in um).
     A run's width is the cross-section of the metal perpendicular to it, the
     least along it: on the run's line, the extent across the axis of the
     layer's pieces that carry current along the same axis stacked on each
     other through the line, sampled between every two piece edges the run
     crosses. So a long horizontal piece is judged by its height (with the
     pieces laid along it above and below: a wire a chord splits lengthwise
     keeps its whole height), a vertical one by its width, and a run under a
     wider pad by the narrower wire beside it; pieces across the axis (the
     other arm at an L's corner) do not widen it. A join's width is the
     length of the edge the current crosses. Limit: width <= the narrow
     range's upper end: narrow_i_max; wider: j_max x width. A width below
     the narrow range's lower end fails ("narrower than the layer's least
     width"), whatever its current.
     Conservative by construction: a piece's current all passes at its
     ports' places, a terminal's or an array's at one place; an array whose
     cuts straddle a chord is attached whole to the piece holding its
     centre, so the join on that chord carries the array's whole current
     although the cuts on the other side take part of it from there.
   - via: an array, current / (cuts x the per-cut limit).
   - device contacts: per schematic terminal, the Cont and Via1/Via2 shapes
     of its own PCell instance that touch that terminal's metal in the
     instance (the polygons holding its footprint terminal shapes, with
     what the instance's own vias join to them), counted by the cut rule of
     2b, carrying the terminal's largest |i|: kind "contact" (Cont; npn13G2
     C and B bars, ptap1) or "via" (npn13G2 E's Via1 stack). An rppd
     terminal is judged instead by the head rule of 2.8: kind "rppd head",
     limit rppd_head_j_max x w (w from its layout.txt inst line). A terminal
     with no cut in its PCell fails.
   - device metal: a terminal node met by two or more edges carries, in a
     state, (sum |edge currents| - |sum edge currents|) / 2 from edge to
     edge; judged as a line of the terminal metal's width on each layer the
     edges meet it on (the narrower side of the bbox of each terminal
     polygon met there, the smallest).
   - terminal metal: the PCell's own metal between a terminal's cuts and
     the net's top-cell metal (a route, a rail; em.json: width, share).
     Per terminal and layer (Metal1, Metal2, Metal3) its feeding cuts are
     the Cont, Via1 or Via2 of its PCell instance inside its metal on that
     layer (the metal of device contacts above), their area merged; where
     the current leaves that metal: the net's top-cell metal of the layer
     and its top-cell Via1/Via2 cuts on the layer. Each polygon of the
     terminal's metal outside those that holds some of the feeding cut
     area and meets them (an edge of positive length) carries the
     terminal's largest |i| times its share of the cut area (the cuts share
     the current evenly, as an array's do); a part that meets none of them
     gives no item (its current leaves by the PCell's own vias). It is
     judged as a line (limits as above) of width the least of: the total
     length of the edges it meets them along, and its least cross-section
     across the current between its cuts and those edges (sampled as a
     run's, on the line through the centre of its cuts, from the cuts to the
     sides of the edges towards them, where the line lies in the metal),
     the current taken across the longer of its horizontal and vertical
     meeting edges (equal: the smaller cross-section). So a resistor head
     whose Cont bar lies partly outside its rail (the tail resistor's VEE
     head, 50 of its 160 nm above the VEE rail's edge) is judged by the
     head's Metal1 across the rail's edge with the bar's share outside it,
     and a rail or route covering a whole head or bar gives no item.
   The worst item is the one of largest ratio (a failing width or a zero
   cut count first); em.json lists every item.
6. Arrays (specification 5.7: the rails of an abutment array carry the
   current of every cell between two straps). The array's top cell holds
   the instances of cells A and B as klayout/array.py places them; each is
   named r<row>c<column> (row 1 the mirrored one, columns by x). A rail of a
   cell is a port label of its top level on a top-level box of its metal
   spanning the cell's width (layout.txt 'cell' line), as in 2d; placed in
   the array, the rail boxes of one port and metal that touch or overlap
   are one array rail: GND shared by both rows, VEE and VB along each row.
   Each cell on a rail draws its largest |port| current over the states
   (maxport of its currents.txt, read by benches.currents.read), each cell
   in its own worst state. Straps by the README's row rule ("Rails and the
   current they carry"): at the rail's two ends, and at the cell edges
   along it (of either row) where the row rule puts them: walking from the
   left end, at the last edge before the segment from the previous strap
   would carry more than its limit. A segment between two straps carries
   the sum of the currents of every cell whose rail box overlaps it (even
   if one strap fed them all; a cell across a strap counts on both sides),
   judged as a line of the least cross-section of the union of the rail
   boxes along the rail's centre line over the segment (em.json: span,
   cells). A segment between two neighbouring edges that still carries
   more fails, naming the rail and the segment. A cell of the array not
   given, no rail, a currents file without a rail's port line: could not
   run.
Lengths are nm (dbu 1 nm; box centres can be half nm), reported in um.
"""
import argparse
import collections
import fractions
import json
import math
import pathlib
import sys

import klayout.db as db

from benches import currents as bench_currents
from checks import gate, match, pins
from checks.gdsnets import LABEL_DT, METALS, VIAS, GdsError, Nets
from readers import kit, netlist, spec

GATE = "electromigration"
F = fractions.Fraction
LINES = ("Metal1", "Metal2", "Metal3")
CUTS = {"Cont": (6, 0), "Via1": (19, 0), "Via2": (29, 0)}
CUT_RULES = {"Cont": ("Cnt_a", "Cnt_b"), "Via1": ("V1_a", "V1_b"), "Via2": ("Vn_a", "Vn_b")}
CUT_METALS = {"Cont": ("Metal1",), "Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}
NM = 10 ** 9   # nm per m
FEED = {"Metal1": "Cont", "Metal2": "Via1", "Metal3": "Via2"}   # the cuts that bring current up into a metal


class EmError(Exception):
    pass


# ---------------------------------------------------------------- inputs

def limits(lines=LINES, cuts=tuple(CUTS), tops=()):
    """{metal: {w_min, w_max (m), i_narrow (A), j (A/m)}, a cut layer: A a cut,
    a top metal (no narrow range): {j}, 'rppd_head': A/m} from spec.yaml, as
    exact Fractions; the cell's layers unless told (the block's: checks/block.py)."""
    name = '"5 layout".electromigration'
    em = spec.section("5 layout").get("electromigration")
    if not isinstance(em, dict):
        raise EmError(f"spec {name} is missing or not a mapping: {em!r}")

    def number(v, what):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise EmError(f"spec {name}.{what} is not a positive number: {v!r}")
        return F(str(v))
    out = {}
    for m in lines:
        e = em.get(m)
        if not isinstance(e, dict) or not isinstance(e.get("narrow_w"), list) \
                or len(e["narrow_w"]) != 2 or "narrow_i_max" not in e or "j_max" not in e:
            raise EmError(f"spec {name}.{m} is not {{narrow_w: [least, upper], narrow_i_max, "
                          f"j_max}}: {e!r}")
        w0, w1 = (number(w, f"{m}.narrow_w") for w in e["narrow_w"])
        if w0 > w1:
            raise EmError(f"spec {name}.{m}.narrow_w is not [least, upper]: {e['narrow_w']!r}")
        out[m] = {"w_min": w0, "w_max": w1, "i_narrow": number(e["narrow_i_max"], f"{m}.narrow_i_max"),
                  "j": number(e["j_max"], f"{m}.j_max")}
    for c in cuts:
        out[c] = number(em.get(c), c)
    for m in tops:
        out[m] = {"j": number((em.get(m) or {}).get("j_max"), f"{m}.j_max")}
    out["rppd_head"] = number(em.get("rppd_head_j_max"), "rppd_head_j_max")
    return out


def cut_rules(path=None):
    """{cut layer: (a, s) in nm} from the kit DRC deck's rule values."""
    path = pathlib.Path(path) if path else \
        kit.klayout_tech() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise EmError(f"{path}: no readable drc_rules ({e})")
    out = {}
    for layer, keys in CUT_RULES.items():
        vals = []
        for k in keys:
            v = rules.get(k)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0 \
                    or abs(v * 1000 - round(v * 1000)) > 1e-6:
                raise EmError(f"{path}: rule {k} is not a positive length in whole nm: {v!r}")
            vals.append(round(v * 1000))
        out[layer] = tuple(vals)
    return out


def cut_count(box, rule):
    """Minimum cuts at minimum pitch that fit in a cut shape (x0, y0, x1, y1)."""
    a, s = rule
    length, width = box[2] - box[0], box[3] - box[1]
    return int((length + s) // (a + s)) * int((width + s) // (a + s))


class Currents:
    """The currents file as the gate uses it (read_currents): cell; states
    {k: (point, logic)} numbered from 1; i {(k, device, terminal): amps}; port
    {(k, port): amps}. Amps are exact Fractions of the decimals as written."""

    def __init__(self, path, data):
        self.path = path
        self.cell = data["cell"]
        self.states = {k: tuple(s) for k, s in enumerate(data["states"], 1)}
        self.i = {(k, *key): exact(a) for key, amps in data["i"].items() for k, a in enumerate(amps, 1)}
        self.port = {(k, p): exact(a) for p, amps in data["ports"].items() for k, a in enumerate(amps, 1)}
        self.terms, self.ports = list(data["i"]), list(data["ports"])


def exact(amps):
    """A float read from a %.6e decimal as that decimal, exactly."""
    return F(repr(float(amps)))


def read_currents(path):
    """The currents file through benches.currents.read, the one reader of the
    format (it refuses anything malformed, missing or inconsistent, its max
    lines included, with file:line); EmError with its message."""
    try:
        return Currents(pathlib.Path(path), bench_currents.read(path))
    except bench_currents.CurrentsError as e:
        raise EmError(str(e))


def line_of(path, test):
    """The number of the first line of a file whose words pass test (the
    file:line of a cross-check's message); the last line if none does."""
    no = 0
    for no, raw in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        w = raw.split()
        if w and not w[0].startswith("#") and test(w):
            return no
    return no


def kcl_tol(values):
    """The KCL tolerance of a set of currents: max(1e-8 A, 1e-4 x the largest)."""
    return max(F(1, 10 ** 8), F(1, 10 ** 4) * max((abs(v) for v in values), default=0))


def check_currents(cur, cell, terms, ports, schematic):
    """The gate's own cross-checks of a file the reader accepted, against the
    schematic: its cell; every terminal with a shape and every port of the
    .subckt has values (the reader: in every state), nothing else is named.
    EmError "file:line: ..." (a name missing altogether: the states line)."""
    p = cur.path
    if cur.cell != cell:
        raise EmError(f"{p}:{line_of(p, lambda w: w[0] == 'cell')}: cell {cur.cell}, not {cell}")
    keys = {(dev, term) for dev, term, *_r in terms}
    for dev, term in cur.terms:
        if (dev, term) not in keys:
            no = line_of(p, lambda w: w[0] == "i" and w[2:4] == [dev, term])
            raise EmError(f"{p}:{no}: {dev} {term} is no device terminal of {schematic}")
    for port in cur.ports:
        if port not in ports:
            no = line_of(p, lambda w: w[0] == "port" and w[2:3] == [port])
            raise EmError(f"{p}:{no}: {port} is no port of {cell} in {schematic}")
    states = line_of(p, lambda w: w[0] == "states")
    for dev, term in sorted(keys - set(cur.terms)):
        raise EmError(f"{p}:{states}: no 'i' lines for {dev} {term}, a device terminal of {schematic}")
    for port in ports:
        if port not in cur.ports:
            raise EmError(f"{p}:{states}: no 'port' lines for {port}, a port of {cell} in {schematic}")


# ---------------------------------------------------------------- geometry

def um(v):
    return round(float(v) / 1000, 4)


def inside(p, b):
    return b[0] <= p[0] <= b[2] and b[1] <= p[1] <= b[3]


def section(boxes, axis, at, pos):
    """Length along `axis` (0 x, 1 y) of the stretch through `pos` of the union
    of the boxes on the line where the other coordinate is `at`."""
    o = 1 - axis
    ivs = sorted((b[axis], b[axis + 2]) for b in boxes if b[o] <= at <= b[o + 2])
    merged = []
    for lo, hi in ivs:
        if merged and lo <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], hi)
        else:
            merged.append([lo, hi])
    for lo, hi in merged:
        if lo <= pos <= hi:
            return hi - lo
    return 0


def least_section(boxes, axis, line, a, b):
    """Least cross-section, perpendicular to a run along `axis` (0 x, 1 y) on
    the line `line` from a to b, of the union of the boxes: sampled between
    every two box edges crossing the run (rule 5), in nm."""
    cuts = sorted({a, b} | {v for bx in boxes for v in (bx[axis], bx[axis + 2]) if a < v < b})
    return min(section(boxes, 1 - axis, (u + v) / 2, line) for u, v in zip(cuts, cuts[1:]))


def axis_of(b):
    """The axis a piece carries its current along: x if it is at least as
    wide as tall, else y."""
    return 0 if b[2] - b[0] >= b[3] - b[1] else 1


def pieces_of(region, what):
    """Rule 2's pieces: the merged region cut by horizontal chords into boxes
    (x0, y0, x1, y1) that do not overlap (KLayout's decompose_trapezoids,
    TD_simple)."""
    out = []
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids(db.Polygon.TD_simple):
            if not t.is_box():
                raise EmError(f"{what}: non-Manhattan shape {poly}")
            b = t.bbox()
            out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out, key=lambda b: (b[1], b[0], b[3], b[2]))


def bbox_of(boxes):
    """The bounding box of boxes (x0, y0, x1, y1)."""
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes),
            max(b[3] for b in boxes))


def centre(boxes):
    """The centre of the bounding box of boxes."""
    x0, y0, x1, y1 = bbox_of(boxes)
    return ((x0 + x1) / 2, (y0 + y1) / 2)


def meet(a, b):
    """The closed intersection of two boxes, or None."""
    x0, y0, x1, y1 = max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3])
    return (x0, y0, x1, y1) if x0 <= x1 and y0 <= y1 else None


def shared_edge(a, b):
    """The edge of positive length two pieces share, as a degenerate box; None
    if they only meet at a corner or not at all."""
    e = meet(a, b)
    if e is None or (e[0] == e[2]) == (e[1] == e[3]):
        if e is not None and e[0] < e[2] and e[1] < e[3]:
            raise EmError(f"pieces {a} and {b} overlap")
        return None
    return e


def places(boxes, axis, thick, mid):
    """Rule 2e's place on a piece's axis of each of its ports (boxes: the
    ports' extents): ports sorted by their span along the axis gather while
    the common part of their spans is at least `thick` long; each gathering
    sits at the point of its common part nearest the piece's middle `mid`."""
    out = [None] * len(boxes)
    order = sorted(range(len(boxes)), key=lambda k: (boxes[k][axis], boxes[k][axis + 2]))
    group, lo, hi = [], None, None
    for k in order + [None]:
        if k is not None:
            a0, a1 = boxes[k][axis], boxes[k][axis + 2]
            if group and min(hi, a1) - max(lo, a0) >= thick:
                group.append(k)
                lo, hi = max(lo, a0), min(hi, a1)
                continue
        for g in group:
            out[g] = min(max(mid, lo), hi)
        if k is not None:
            group, lo, hi = [k], a0, a1
    return out


def components(items, related):
    """items grouped by a relation, transitively: [[item]] in the items' order."""
    parent = list(range(len(items)))

    def find(i):
        while parent[i] != i:
            i = parent[i]
        return i
    for i in range(len(items)):
        for j in range(i + 1, len(items)):
            if related(items[i], items[j]):
                parent[find(j)] = find(i)
    groups = collections.defaultdict(list)
    for i, x in enumerate(items):
        groups[find(i)].append(x)
    return [groups[k] for k in sorted(groups)]


def groups(boxes, space=0):
    """Boxes grouped by a gap of at most `space` between them (0: touching or
    overlapping; a via layer's cut spacing: the cuts of one array), as
    [(bbox, sorted boxes)] in the order of their first box."""
    parent = list(range(len(boxes)))

    def find(i):
        while parent[i] != i:
            i = parent[i]
        return i
    for i, a in enumerate(boxes):
        for j in range(i + 1, len(boxes)):
            b = boxes[j]
            dx = max(0, b[0] - a[2], a[0] - b[2])
            dy = max(0, b[1] - a[3], a[1] - b[3])
            if dx * dx + dy * dy <= space * space:
                parent[find(j)] = find(i)
    out = collections.defaultdict(list)
    for i, b in enumerate(boxes):
        out[find(i)].append(b)
    return [((min(b[0] for b in bs), min(b[1] for b in bs), max(b[2] for b in bs),
              max(b[3] for b in bs)), sorted(bs)) for _k, bs in sorted(out.items())]


def line_limit(lim, width_nm):
    """(limit in A, failure text or None) of a line of a metal (a top metal
    has no narrow range: A/m times its width)."""
    w = F(width_nm) / NM
    if "w_max" not in lim:
        return lim["j"] * w, None
    if w <= lim["w_max"]:
        limit = lim["i_narrow"]
    else:
        limit = lim["j"] * w
    if w < lim["w_min"]:
        return limit, f"narrower than the layer's least width {float(lim['w_min'] * 10**6):g} um"
    return limit, None


# ---------------------------------------------------------------- one net

class Graph:
    """A net's conductor graph: raw nodes united are one node (union-find: a
    via side or label with its place on a piece, a contact's end with its
    terminal); edges are runs, joins, contacts and via arrays between raw
    nodes (a raw node of a piece: (metal, ("p", piece), x, y))."""

    def __init__(self):
        self.parent = {}
        self.edges = {}   # (layer, kind, frozenset(raw ends)) -> edge dict

    def find(self, u):
        self.parent.setdefault(u, u)
        while self.parent[u] != u:
            self.parent[u] = self.parent[self.parent[u]]
            u = self.parent[u]
        return u

    def union(self, u, v):
        ru, rv = self.find(u), self.find(v)
        if ru != rv:
            self.parent[max(ru, rv, key=repr)] = min(ru, rv, key=repr)

    def edge(self, layer, kind, u, v, **data):
        if u == v:
            return
        key = (layer, kind, frozenset((u, v)))
        if key not in self.edges:
            self.find(u), self.find(v)
            self.edges[key] = dict(layer=layer, kind=kind, ends=(u, v), **data)


def end_layer(node):
    """The metal layer a raw node lies on."""
    if node[0] in METALS:
        return node[0]
    if node[0] in VIAS:
        return VIAS[node[0]][1 if node[1] == "lo" else 2]
    if node[0] in ("port", "rail"):
        return node[2]
    return None


class NetJob:
    """Build, solve and judge one schematic net."""

    def __init__(self, ctx, name, net, terms, port):
        self.ctx, self.name, self.net, self.terms = ctx, name, net, terms
        self.port = port   # None | ("label", metal, point) | ("rail", metal, box)
        self.g = Graph()
        self.feeds = []    # the port's nodes: its label, or the rail's two ends

    # ---- graph
    def build(self):
        ctx, name, net, g = self.ctx, self.name, self.net, self.g
        what = f"net {name}"
        try:
            self.pieces = {m: pieces_of(ctx.nets.shapes(net, m, False), f"{what} {m}") for m in METALS}
            self.groups = match.terminals(ctx.nets, net, what)
        except match.MatchError as e:
            raise EmError(str(e))
        self.tnodes = [("term", i) for i in range(len(self.groups))]
        ports = collections.defaultdict(list)   # (metal, piece) -> [port dict]

        def port(metal, pid, box, kind, **data):
            p = dict(box=box, kind=kind, **data)
            ports[(metal, pid)].append(p)
            return p

        def in_terms(metal, c):
            return [self.tnodes[i] for i, (_l, bym) in enumerate(self.groups)
                    if any(inside(c, b) for b in bym.get(metal, []))]

        def piece_at(metal, c, over=()):
            """The piece holding point c (on a shared edge: the one overlapping
            the boxes `over` most, then the first); else the one overlapping
            them most; None if none does."""
            def area(pb):
                return sum((e[2] - e[0]) * (e[3] - e[1]) for o in over for e in [meet(pb, o)] if e)
            ps = self.pieces[metal]
            held = [i for i, pb in enumerate(ps) if inside(c, pb)]
            if not held:
                held = [i for i, pb in enumerate(ps) if area(pb) > 0]
            return max(held, key=lambda i: (area(ps[i]), -i), default=None)

        def attach(node, metal, c, over, what_):
            """A point (via array side, label, rail end) onto its layer: a
            terminal's metal under it is that terminal; else the piece under it."""
            ts = in_terms(metal, c)
            for t in ts:
                g.union(node, t)
            if ts:
                return
            pid = piece_at(metal, c, over)
            if pid is None:
                raise EmError(f"net {name}: {what_} at ({um(c[0])}, {um(c[1])}) um is on no top-cell "
                              f"{metal} wire or device metal of the net")
            box = (c[0], c[1], c[0], c[1])
            if over:   # an array: its cuts' bounding box within the piece
                box = meet((min(o[0] for o in over), min(o[1] for o in over), max(o[2] for o in over),
                            max(o[3] for o in over)), self.pieces[metal][pid]) or box
            port(metal, pid, box, "point", ext=node)
            g.find(node)

        # joins: every edge two pieces of a layer share
        joins = []
        for m, ps in self.pieces.items():
            for i in range(len(ps)):
                for j in range(i + 1, len(ps)):
                    e = shared_edge(ps[i], ps[j])
                    if e:
                        joins.append((m, e, port(m, i, e, "join"), port(m, j, e, "join")))
        # via arrays (2b): clusters of cuts by their spacing; clusters joined
        # by one piece of metal on both sides are one array
        metal_all = {m: ctx.nets.shapes(net, m, True) for m in METALS}
        for via, (_ld, lo, hi) in VIAS.items():
            cuts = match.boxes_of(ctx.nets.shapes(net, via, False), f"{what} {via}")

            def same_metal(a, b):
                box = db.Box(*bbox_of(a + b))
                for m in (lo, hi):
                    local = (metal_all[m] & db.Region(box)).merged()
                    ra, rb = (db.Region([db.Box(*x) for x in cs]) for cs in (a, b))
                    if not any(local.interacting(ra).interacting(rb).each()):
                        return False
                return True
            clusters = [arr for _bb, arr in groups(cuts, ctx.rules[via][1])]
            for parts in components(clusters, same_metal):
                arr = sorted(b for part in parts for b in part)
                c = centre(arr)
                n = sum(cut_count(b, ctx.rules[via]) for b in arr)
                u, v = (via, "lo", *c), (via, "hi", *c)
                attach(u, lo, c, arr, f"{via} array")
                attach(v, hi, c, arr, f"{via} array")
                g.edge(via, "via", u, v, c=c, cuts=n, shapes=len(arr))
        # the port
        if self.port and self.port[0] == "label":
            _k, metal, lp = self.port
            self.port_node = ("port", name, metal, float(lp[0]), float(lp[1]))
            attach(self.port_node, metal, lp, [], "label")
            self.feeds = [self.port_node]
        elif self.port:
            _k, metal, (x0, y0, x1, y1) = self.port
            cy = (y0 + y1) / 2
            self.feeds = [("rail", name, metal, x, cy) for x in (0, ctx.width)]
            for f in self.feeds:
                attach(f, metal, f[-2:], [], "the rail's end")
        # terminal contacts (2c): per terminal and layer, the pieces touching
        # its metal, grouped by their joins; one contact a group
        for i, (_label, bym) in enumerate(self.groups):
            for metal, tboxes in sorted(bym.items()):
                ps = self.pieces.get(metal, [])
                touch = {}
                for pid, pb in enumerate(ps):
                    rs = [r for t in tboxes for r in [meet(pb, t)] if r and (r[2] > r[0] or r[3] > r[1])]
                    if rs:
                        touch[pid] = rs
                for group in components(sorted(touch), lambda a, b: shared_edge(ps[a], ps[b])):
                    def score(pid):
                        rs = touch[pid]
                        return (sum((r[2] - r[0]) * (r[3] - r[1]) for r in rs),
                                max(max(r[2] - r[0], r[3] - r[1]) for r in rs), -pid)
                    pid = max(group, key=score)
                    rs = touch[pid]
                    box = (min(r[0] for r in rs), min(r[1] for r in rs), max(r[2] for r in rs),
                           max(r[3] for r in rs))
                    port(metal, pid, box, "contact", term=i, rs=rs)
        # each piece: its ports placed on its axis, joined along it
        for (m, pid), plist in sorted(ports.items()):
            b = self.pieces[m][pid]
            axis = axis_of(b)
            thick = b[3 - axis] - b[1 - axis]
            line = (b[1 - axis] + b[3 - axis]) / 2
            at = places([p["box"] for p in plist], axis, thick, (b[axis] + b[axis + 2]) / 2)
            for p, pos in zip(plist, at):
                p["at"] = (pos, line) if axis == 0 else (line, pos)
                p["node"] = (m, ("p", pid), *p["at"])
                g.find(p["node"])
            chain = sorted(set(at))
            for u, v in zip(chain, chain[1:]):
                pu, pv = ((u, line), (v, line)) if axis == 0 else ((line, u), (line, v))
                w = least_section([pb for pb in self.pieces[m] if axis_of(pb) == axis], axis, line, u, v)
                g.edge(m, "line", (m, ("p", pid), *pu), (m, ("p", pid), *pv), p=pu, q=pv, width=w,
                       how="run")
            for p in plist:
                if p["kind"] == "point":
                    g.union(p["ext"], p["node"])
        for m, e, pa, pb in joins:
            ell = max(e[2] - e[0], e[3] - e[1])
            g.edge(m, "line", pa["node"], pb["node"], p=(e[0], e[1]), q=(e[2], e[3]), width=ell,
                   how="join")
        for (m, pid), plist in ports.items():
            for p in plist:
                if p["kind"] != "contact":
                    continue
                cx, cy = p["at"]
                r = min(p["rs"], key=lambda r: (abs(min(max(cx, r[0]), r[2]) - cx) +
                                                abs(min(max(cy, r[1]), r[3]) - cy)))
                t = (m, ("t", p["term"], pid), min(max(cx, r[0]), r[2]), min(max(cy, r[1]), r[3]))
                g.union(t, self.tnodes[p["term"]])
                g.edge(m, "line", t, p["node"], p=t[-2:], q=p["at"], width=None, how="contact")
        for t in self.tnodes:
            g.find(t)

    # ---- topology
    def topology(self):
        """Canonical adjacency; EmError on a loop."""
        g = self.g
        self.adj = collections.defaultdict(list)   # node -> [(other, edge index)]
        self.elist = []
        seen = {}
        loops = []
        for e in g.edges.values():
            a, b = (g.find(x) for x in e["ends"])
            if a == b:
                continue   # wire between two points of one terminal's metal: the terminal's
            pair = frozenset((a, b))
            if pair in seen:
                loops.append((e, self.elist[seen[pair]]))
            seen[pair] = len(self.elist)
            e["canon"] = (a, b)
            self.adj[a].append((b, len(self.elist)))
            self.adj[b].append((a, len(self.elist)))
            self.elist.append(e)
        nodes = {g.find(u) for u in g.parent}
        comp = {}
        for n in sorted(nodes, key=repr):
            if n in comp:
                continue
            comp[n] = n
            stack = [n]
            while stack:
                u = stack.pop()
                for v, _i in self.adj[u]:
                    if v not in comp:
                        comp[v] = n
                        stack.append(v)
        self.comp = comp
        count_n, count_e = collections.Counter(comp.values()), collections.Counter()
        for e in self.elist:
            count_e[comp[e["canon"][0]]] += 1
        if loops or any(count_e[c] >= count_n[c] for c in count_n):
            raise EmError(f"net {self.name}: its wiring has a loop on {', '.join(self.loop_layers())}; "
                          f"a loop needs a resistive solve (issue 8), the net is not judged")

    def loop_layers(self):
        """Layers of the edges left after peeling the leaves off: the loops."""
        deg = {u: len(v) for u, v in self.adj.items()}
        alive = set(range(len(self.elist)))
        leaves = [u for u, d in deg.items() if d == 1]
        while leaves:
            u = leaves.pop()
            for v, i in self.adj[u]:
                if i in alive:
                    alive.discard(i)
                    deg[u] -= 1
                    deg[v] -= 1
                    if deg[v] == 1:
                        leaves.append(v)
        return sorted({self.elist[i]["layer"] for i in alive})

    # ---- currents
    def solve(self):
        """Judged current of every edge, through-currents at terminals; EmError
        on a terminal not reached or a KCL miss."""
        ctx, g, name = self.ctx, self.g, self.name
        inj_terms = collections.defaultdict(list)   # canonical node -> [(dev, term)]
        for dev, term, _node, pts, _fp, _inst in self.terms:
            hit = set()
            for layer, pt in pts:
                for i, (_l, bym) in enumerate(self.groups):
                    if any(inside(pt, b) for b in bym.get(layer, [])):
                        hit.add(i)
            if not hit:
                raise EmError(f"net {name}: terminal {dev}.{term} is not on the net's metal "
                              f"(not reached)")
            inj_terms[g.find(self.tnodes[min(hit)])].append((dev, term))
        for dev, term, node, pts, _fp, _inst in ctx.terms:   # a short through device metal
            for label, bym in self.groups:
                if node != name and any(inside(pt, b) for layer, pt in pts for b in bym.get(layer, [])):
                    raise EmError(f"net {name}: its metal {label} holds terminal {dev}.{term} "
                                  f"of net {node}")
        if self.feeds:
            root = g.find(self.feeds[0])
        else:
            dev, term, *_r = self.terms[0]
            root = next(n for n, ts in inj_terms.items() if (dev, term) in ts)
        self.root = root
        main = self.comp[root]
        for n, ts in inj_terms.items():
            if self.comp[n] != main:
                start = f"the port {name}" if self.feeds else f"terminal {self.terms[0][0]}.{self.terms[0][1]}"
                raise EmError(f"net {name}: terminal(s) {', '.join(f'{d}.{t}' for d, t in ts)} not "
                              f"reached from {start} by the drawn wiring")
        if self.feeds and any(self.comp[g.find(f)] != main for f in self.feeds):
            raise EmError(f"net {name}: the rail does not join its two cell edges")
        self.inj_terms = inj_terms
        cur = ctx.cur
        self.edge_i = [(F(0), None)] * len(self.elist)   # (largest |I|, state)
        self.through = collections.defaultdict(lambda: (F(0), None))
        for k in sorted(cur.states):
            inj = collections.defaultdict(F)
            for n, ts in inj_terms.items():
                for dev, term in ts:
                    inj[n] -= cur.i[(k, dev, term)]
            values = [cur.i[(k, dev, term)] for ts in inj_terms.values() for dev, term in ts]
            if self.feeds:
                values.append(cur.port[(k, name)])
            total = sum(inj.values(), F(0)) + (cur.port[(k, name)] if self.feeds else 0)
            if abs(total) > kcl_tol(values):
                raise EmError(f"net {name}: KCL miss in state {k} ({cur.states[k][0]} {cur.states[k][1]}): "
                              f"the currents of its terminals and port sum to {float(total):.6g} A, "
                              f"not 0 ({cur.path})")
            for feed in (self.feeds or [None]):
                node = g.find(feed) if feed is not None else root
                inj2 = dict(inj)
                if feed is not None:
                    inj2[node] = inj2.get(node, F(0)) + cur.port[(k, name)]
                self.flow(node, inj2, k)

    def flow(self, root, inj, k):
        """Edge currents of the tree rooted at root: the sum of the injections
        of the subtree beyond each edge."""
        order, parent = [root], {root: (None, None)}
        for u in order:
            for v, i in self.adj[u]:
                if v not in parent:
                    parent[v] = (u, i)
                    order.append(v)
        sub = {u: inj.get(u, F(0)) for u in order}
        for u in reversed(order[1:]):
            sub[parent[u][0]] += sub[u]
        edge_cur = {}
        for u in order[1:]:
            i = parent[u][1]
            edge_cur[i] = (u, sub[u])   # flow from u's side to its parent
            if abs(sub[u]) > self.edge_i[i][0]:
                self.edge_i[i] = (abs(sub[u]), k)
        for n in self.inj_terms:
            branches = []
            for v, i in self.adj[n]:
                u, s = edge_cur[i]
                branches.append(s if u != n else -s)   # flow into n along the edge
            if len(branches) >= 2:
                t = (sum(abs(b) for b in branches) - abs(sum(branches))) / 2
                if t > self.through[n][0]:
                    self.through[n] = (t, k)

    # ---- judging
    def judge(self):
        ctx, items = self.ctx, []
        main = self.comp[self.root]
        for idx, e in enumerate(self.elist):
            if self.comp[e["canon"][0]] != main:
                continue
            current, k = self.edge_i[idx]
            if e["kind"] == "via":
                limit = ctx.lim[e["layer"]] * e["cuts"]
                c = e["c"]
                items.append(item(self.name, e["layer"], "via", c, current, limit, k,
                                  f"{e['layer']} array of {e['shapes']} shape(s), {e['cuts']} cut(s)",
                                  cuts=e["cuts"],
                                  fail=None if e["cuts"] else "no whole cut in the array"))
            else:
                m, p, q, w = e["layer"], e["p"], e["q"], e["width"]
                if w is None:
                    continue   # a contact with a terminal's metal: the device's (rule 5)
                limit, fail = line_limit(ctx.lim[m], w)
                span = f"({um(p[0])}, {um(p[1])})-({um(q[0])}, {um(q[1])}) um"
                where = ((p[0] + q[0]) / 2, (p[1] + q[1]) / 2)
                if e["how"] == "run":
                    what = f"{m} line {um(w)} um wide, {span}"
                else:
                    what = f"{m} join of two pieces, {um(w)} um across, {span}"
                items.append(item(self.name, m, "line", where, current, limit, k, what, width=um(w),
                                  span=[[um(p[0]), um(p[1])], [um(q[0]), um(q[1])]], fail=fail))
        for n, (t, k) in sorted(self.through.items(), key=lambda x: repr(x[0])):
            members = [i for i, tn in enumerate(self.tnodes) if self.g.find(tn) == n]
            names = ", ".join(f"{d}.{tt}" for d, tt in self.inj_terms.get(n, [])) or \
                "; ".join(self.groups[i][0] for i in members)
            by_layer = collections.defaultdict(list)
            for v, i in self.adj[n]:
                e = self.elist[i]
                for raw in e["ends"]:
                    if self.g.find(raw) == n:
                        by_layer[end_layer(raw)].append(raw_point(raw))
            for layer, pts_ in sorted(by_layer.items()):
                if layer not in LINES:
                    continue
                polys = [cl for i in members for cl in groups(self.groups[i][1].get(layer, []))]
                met = [bb for bb, bs in polys if any(inside(p, b) for p in pts_ for b in bs)]
                if not met:
                    continue
                w = min(min(bb[2] - bb[0], bb[3] - bb[1]) for bb in met)
                limit, fail = line_limit(ctx.lim[layer], w)
                x0, y0 = min(bb[0] for bb in met), min(bb[1] for bb in met)
                x1, y1 = max(bb[2] for bb in met), max(bb[3] for bb in met)
                items.append(item(self.name, layer, "device metal", ((x0 + x1) / 2, (y0 + y1) / 2),
                                  t, limit, k, f"{names} {layer} metal {um(w)} um wide, between "
                                  f"{len(self.adj[n])} branches", width=um(w), fail=fail))
        return items


def raw_point(raw):
    return raw[-2], raw[-1]


def item(net, layer, kind, where, current, limit, state, what, fail=None, **more):
    ratio = float(current / limit) if limit else (math.inf if current else 0.0)
    out = {"net": net, "layer": layer, "kind": kind, "where": [um(where[0]), um(where[1])],
           **more, "current": float(current), "limit": float(limit),
           "ratio": ratio if math.isfinite(ratio) else None, "state": state, "what": what}
    out["_key"] = (fail is not None or not math.isfinite(ratio), ratio if math.isfinite(ratio) else 0.0)
    out["_over"] = current > limit or fail is not None
    if fail:
        out["fail"] = fail
    return out


# ---------------------------------------------------------------- device cuts

def instance_of(nets, inst, fp):
    """The top-cell instance a layout.txt inst is (checked by pins.check_instance)."""
    _no, pcell, x, y, orient, _params = inst
    t = pins.placement(x, y, orient)
    for i in nets.top.each_inst():
        c = i.cell
        base = c.basic_name() if c.is_proxy() else c.name.split("$")[0]
        if not i.is_regular_array() and base == pcell and i.cell_inst.trans == t and c.bbox() == fp.bbox:
            return i
    return None


def device_items(ctx, dev, term, node, pts, fp, inst):
    """The judged items of one terminal inside its PCell (rule 5)."""
    ly = ctx.nets.layout
    no, pcell, x, y, orient, params = inst
    largest = max(abs(ctx.cur.i[(k, dev, term)]) for k in ctx.cur.states)
    k_at = max(sorted(ctx.cur.states), key=lambda k: abs(ctx.cur.i[(k, dev, term)]))
    where = (sum(p[0] for _l, p in pts) / len(pts), sum(p[1] for _l, p in pts) / len(pts))
    inst_ = instance_of(ctx.nets, inst, fp)
    if inst_ is None:
        raise EmError(f"{ctx.layout}:{no}: inst {dev}: no such instance in the GDS")
    t = inst_.cell_inst.trans

    def region(layer):
        li = ly.find_layer(*layer)
        r = db.Region()
        if li is not None:
            r.insert(db.Region(inst_.cell.begin_shapes_rec(li)).transformed(t))
        return r.merged()
    metal = {m: region(METALS[m]) for m in LINES}
    cutr = {c: region(CUTS[c]) for c in CUTS}
    cutr_raw = {}
    for c, layer in CUTS.items():   # cut shapes as drawn (not merged): each counted alone
        li = ly.find_layer(*layer)
        r = db.Region()
        r.merged_semantics = False
        if li is not None:
            r.insert(db.Region(inst_.cell.begin_shapes_rec(li)).transformed(t))
        cutr_raw[c] = r
    mine = {m: db.Region() for m in LINES}
    for layer, pt in pts:
        dp = db.Region(db.Box(int(math.floor(pt[0])), int(math.floor(pt[1])),
                              int(math.ceil(pt[0])) + 1, int(math.ceil(pt[1])) + 1))
        mine[layer] += metal[layer].interacting(dp)
    for _ in range(4):   # what the instance's own vias join
        for via, (_ld, lo, hi) in VIAS.items():
            touching = cutr[via].interacting(mine[lo]) + cutr[via].interacting(mine[hi])
            mine[lo] = (mine[lo] + metal[lo].interacting(touching)).merged()
            mine[hi] = (mine[hi] + metal[hi].interacting(touching)).merged()
    items = []
    if pcell == "rppd":
        try:
            w = F(str(netlist.number(params["w"])))
        except (KeyError, ValueError):
            raise EmError(f"{ctx.layout}:{no}: inst {dev} rppd has no readable w=")
        items.append(item(node, "Cont", "rppd head", where, largest, ctx.lim["rppd_head"] * w, k_at,
                          f"{dev}.{term} rppd head, w = {float(w * 10**6):g} um",
                          width=float(w * 10**6)))
    else:
        for c, ms in CUT_METALS.items():
            shapes = db.Region()
            for m in ms:
                shapes += cutr_raw[c].interacting(mine[m])
            boxes = sorted({(p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)
                            for p in shapes.each()})
            if not boxes:
                continue
            n = sum(cut_count(b, ctx.rules[c]) for b in boxes)
            kind = "contact" if c == "Cont" else "via"
            items.append(item(node, c, kind, where, largest, ctx.lim[c] * n, k_at,
                              f"{dev}.{term} {len(boxes)} {c} shape(s) in {pcell}, {n} cut(s)", cuts=n,
                              fail=None if n else "no whole cut"))
        if not items:
            raise EmError(f"net {node}: terminal {dev}.{term}: no Cont or via in its PCell {pcell} "
                          f"touches its metal")
    layer, pt = pts[0]
    net = ctx.nets.net_at(layer, match.db_point(*pt))
    if net is None:
        raise EmError(f"net {node}: terminal {dev}.{term} at ({um(pt[0])}, {um(pt[1])}) um "
                      f"{layer} is on no metal")
    for m in LINES:   # the current leaves the terminal's metal where the net's top-cell metal or cuts are
        exits = ctx.nets.shapes(net, m, False)
        for v, (_ld, lo, hi) in VIAS.items():
            if m in (lo, hi):
                exits += ctx.nets.shapes(net, v, False)
        items += bare_items(ctx, node, f"{dev}.{term} {pcell}", m, mine[m], cutr[FEED[m]],
                            exits.merged(), largest, k_at)
    return items


def bare_items(ctx, node, who, m, term_metal, cuts, top, largest, k_at):
    """Rule 5's terminal metal: each part of a terminal's metal on layer m
    outside `top` (where the current leaves it: the net's top-cell metal and
    cuts) that holds some of the cuts feeding the layer, with their share of
    the terminal's current, judged as a line of its least width between
    those cuts and `top`; none where it does not meet `top`."""
    feed = (cuts & term_metal).merged()
    total = feed.area()
    if not total:
        return []
    out = []
    for poly in (term_metal - top).merged().each():
        bare = db.Region(poly)
        share = (feed & bare).area()
        if not share:
            continue
        boxes = pieces_of(bare, f"net {node} {who} {m}")
        f = (feed & bare).bbox()
        f = (f.left, f.bottom, f.right, f.top)
        meets = []   # per axis of the current: (length of the edges it crosses, least section)
        for axis, grown in ((1, bare.sized(0, 1, 2)), (0, bare.sized(1, 0, 2))):
            edge = (grown & top).merged()   # 1 nm slivers along where it meets `top`
            if edge.is_empty():
                continue
            e = edge.bbox()   # from the cuts to the slivers' sides towards them
            e = (e.left, e.bottom, e.right, e.top)
            meets.append((edge.area(), across(boxes, axis, (f[1 - axis] + f[3 - axis]) / 2,
                                              min(f[axis], e[axis + 2]), max(f[axis + 2], e[axis]))))
        if not meets:
            continue   # its current leaves by the PCell's own vias, not on this layer
        crossing = sum(length for length, _w in meets)
        # the current crosses the longer edges (equal: the smaller section)
        _length, least = max(meets, key=lambda x: (x[0], -(x[1] or crossing)))
        w = min(crossing, least or crossing)
        limit, fail = line_limit(ctx.lim[m], w)
        b = bare.bbox()
        out.append(item(node, m, "terminal metal", (b.center().x, b.center().y),
                        largest * F(share, total), limit, k_at,
                        f"{who} {m} {um(w)} um across, between its {FEED[m]} and the net's "
                        f"top-cell {m} or cuts, {float(F(share, total)):.4f} of its {FEED[m]} area",
                        width=um(w), share=float(F(share, total)), fail=fail))
    return out


def across(boxes, axis, line, a, b):
    """Least cross-section of the boxes across a current along `axis` on the
    line `line` from a to b (least_section), taken only where the line lies
    in them; None if it lies in them nowhere."""
    cuts = sorted({a, b} | {v for bx in boxes for v in (bx[axis], bx[axis + 2]) if a < v < b})
    found = [section(boxes, 1 - axis, (u + v) / 2, line) for u, v in zip(cuts, cuts[1:])]
    return min((w for w in found if w), default=None)


# ---------------------------------------------------------------- the gate

class Context:
    pass


def worst(items):
    """The item of largest ratio (a failing width or cut count first)."""
    return max(items, key=lambda x: x["_key"], default=None)


def check(gds, cell, schematic, layout, footprints, currents):
    """(problems, items); EmError and the readers' errors on what cannot be read."""
    ctx = Context()
    ctx.lim, ctx.rules = limits(), cut_rules()
    ctx.layout = layout
    sub = netlist.one(schematic, cell)
    insts = pins.read_insts(layout, cell)
    (_n, ctx.width, _h), *_rest = pins.ASM.parse(str(layout))
    fps = pins.read_footprints(footprints)
    ctx.cur = read_currents(currents)
    problems = []
    terms = pins.terminals(sub, insts, fps, schematic, layout, problems)
    if problems:
        raise EmError("; ".join(problems))
    check_currents(ctx.cur, cell, terms, sub.ports, schematic)
    ctx.nets = Nets(gds, cell)
    seen = set()
    for dev, _t, _n, _p, fp, inst in terms:
        if dev not in seen:
            seen.add(dev)
            problems += pins.check_instance(ctx.nets, gds, layout, dev, inst, fp)
    if problems:
        raise EmError("; ".join(problems))
    by_net = collections.OrderedDict()
    for t in terms:
        by_net.setdefault(t[2], []).append(t)
    ctx.terms = terms
    items, jobs = [], []
    for name, nterms in by_net.items():
        try:
            port = None
            if name in sub.ports:
                metal, lp, net = match.pin(ctx.nets, name)
                lpt = (lp.x, lp.y)
                rail = [b for b in match.boxes_of(ctx.nets.shapes(net, metal, False), f"net {name}")
                        if inside(lpt, b) and b[0] <= 0 and b[2] >= ctx.width]
                if rail:
                    if rail[0][2] - rail[0][0] <= rail[0][3] - rail[0][1]:
                        raise EmError(f"net {name}: its rail box {rail[0]} is not horizontal")
                    port = ("rail", metal, rail[0])
                else:
                    port = ("label", metal, lpt)
            else:
                layer, pt = nterms[0][3][0]
                net = ctx.nets.net_at(layer, match.db_point(*pt))
                if net is None:
                    raise EmError(f"net {name}: terminal {nterms[0][0]}.{nterms[0][1]} at "
                                  f"({um(pt[0])}, {um(pt[1])}) um {layer} is on no metal")
            job = NetJob(ctx, name, net, nterms, port)
            job.build()
            jobs.append(job)
        except (EmError, match.MatchError) as e:
            problems.append(str(e))
    clusters_seen = {}
    for job in jobs:
        cid = job.net.cluster_id
        if cid in clusters_seen:
            problems.append(f"nets {clusters_seen[cid]} and {job.name} are one drawn net (a short)")
        clusters_seen[cid] = job.name
    for job in jobs:
        try:
            job.topology()
            job.solve()
            items += job.judge()
        except EmError as e:
            problems.append(str(e))
    for dev, term, node, pts, fp, inst in terms:
        try:
            items += device_items(ctx, dev, term, node, pts, fp, inst)
        except EmError as e:
            problems.append(str(e))
    for x in items:
        if x["_over"]:
            problems.append(f"net {x['net']} {x['layer']} {x['kind']} at ({x['where'][0]}, "
                            f"{x['where'][1]}) um: {x['current'] * 1e3:.6g} mA, limit "
                            f"{x['limit'] * 1e3:.6g} mA" + (f", {x['fail']}" if x.get("fail") else
                                                             f", ratio {x['ratio']:.4f}")
                            + f" ({x['what']})")
    return problems, items


# ---------------------------------------------------------------- arrays (rule 6)

def cell_rails(cell, width, what):
    """{(port, metal): box} of a cell: each port label on a top-level box of
    its metal spanning the cell's width (rule 2d's rail)."""
    ly = cell.layout()
    out = {}
    for metal, (ln, dt) in METALS.items():
        li, lt = ly.find_layer(ln, dt), ly.find_layer(ln, LABEL_DT)
        if li is None or lt is None:
            continue
        drawn = db.Region(cell.shapes(li))
        drawn.merged_semantics = False   # the boxes as drawn, not merged with what touches them
        boxes = [(b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in drawn.each() if p.is_box())]
        for t in cell.shapes(lt).each():
            if not t.is_text():
                continue
            pt = (t.text.x, t.text.y)
            for b in boxes:
                if inside(pt, b) and b[0] <= 0 and b[2] >= width:
                    if b[2] - b[0] <= b[3] - b[1]:
                        raise EmError(f"{what}: rail {t.text.string} box {b} is not horizontal")
                    out[(t.text.string, metal)] = b
    return out


def array_rails(gds, top, widths):
    """The array's rails: [(port, metal, [(tag, cell, box)])], a rail the
    touching or overlapping rail boxes of one port and metal of its
    instances (tag r<row>c<column>: row 1 the mirrored one, columns by x)."""
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise EmError(f"{gds}: cannot read ({e})")
    t = ly.cell(top)
    if t is None:
        raise EmError(f"{gds}: no top cell {top}")
    insts = sorted(t.each_inst(), key=lambda i: (i.cell_inst.trans.is_mirror(), i.cell_inst.trans.disp.x))
    if not insts:
        raise EmError(f"{gds}: {top} has no instances")
    placed = collections.defaultdict(list)   # (port, metal) -> [(tag, cell, box)]
    cols = collections.Counter()
    for i in insts:
        name = i.cell.name
        if name not in widths:
            raise EmError(f"{gds}: {top} holds cell {name}, not one of {', '.join(widths)}")
        row = int(i.cell_inst.trans.is_mirror())
        tag = f"r{row}c{cols[row]}"
        cols[row] += 1
        rails = cell_rails(i.cell, widths[name], f"{gds}: cell {name}")
        if not rails:
            raise EmError(f"{gds}: cell {name} has no rail (a port label on a box across its width)")
        for key, b in rails.items():
            bb = db.Box(*b).transformed(i.cell_inst.trans)
            placed[key].append((tag, name, (bb.left, bb.bottom, bb.right, bb.top)))
    out = []
    for (port, metal), members in sorted(placed.items()):
        for _bb, boxes in groups([m[2] for m in members]):
            out.append((port, metal, [m for m in members if m[2] in boxes]))
    return out


def straps(edges, load):
    """The row rule: straps at the first and last edge and, walking from the
    first, at the last edge before the segment from the previous strap would
    carry more than its limit (load(a, b) -> (current, limit))."""
    out, prev = [edges[0]], edges[0]
    for e in edges[1:]:
        current, limit = load(out[-1], e)
        if current > limit and prev != out[-1]:
            out.append(prev)
        prev = e
    if out[-1] != edges[-1]:
        out.append(edges[-1])
    return out


def check_array(gds, top, cells, layouts, currents):
    """(problems, items, rails) of an abutment array (rule 6)."""
    lim = limits()
    if not (len(cells) == len(layouts) == len(currents)) or not 1 <= len(cells) <= 2:
        raise EmError("give one or two cells, each with its layout.txt and currents.txt")
    widths, worst_i = {}, {}
    for cell, layout, cur in zip(cells, layouts, currents):
        (name, w, _h), *_rest = pins.ASM.parse(str(layout))
        if name != cell:
            raise EmError(f"{layout}: cell {name}, not {cell}")
        widths[cell] = w
        try:
            data = bench_currents.read(cur)
        except bench_currents.CurrentsError as e:
            raise EmError(str(e))
        if data["cell"] != cell:
            raise EmError(f"{cur}:{line_of(cur, lambda w: w[0] == 'cell')}: cell {data['cell']}, not {cell}")
        worst_i[cell] = (cur, {p: exact(a) for p, a in data["maxport"].items()})
    problems, items, rails = [], [], []
    for port, metal, members in array_rails(gds, top, widths):
        for _tag, cell, _b in members:
            if port not in worst_i[cell][1]:
                raise EmError(f"{worst_i[cell][0]}: no 'port' lines for {port}, a rail of {cell}")
        boxes = [m[2] for m in members]
        y = (min(b[1] for b in boxes) + max(b[3] for b in boxes)) / 2
        edges = sorted({x for b in boxes for x in (b[0], b[2])})

        def load(a, b):
            on = [m for m in members if m[2][0] < b and m[2][2] > a]
            width = least_section(boxes, 0, y, a, b)
            limit, _fail = line_limit(lim[metal], width)
            return sum((worst_i[c][1][port] for _t, c, _b in on), F(0)), limit, width, on
        cuts = straps(edges, lambda a, b: load(a, b)[:2])
        name = f"{port} ({', '.join(sorted({m[0][:2] for m in members}))})"
        rails.append({"rail": name, "layer": metal, "straps": [um(x) for x in cuts]})
        for a, b in zip(cuts, cuts[1:]):
            current, limit, width, on = load(a, b)
            _l, fail = line_limit(lim[metal], width)
            cells_on = ", ".join(f"{t} {c}" for t, c, _b in on)
            items.append(item(name, metal, "rail segment", ((a + b) / 2, y), current, limit, None,
                              f"{metal} rail {um(width)} um wide between straps at {um(a)} and "
                              f"{um(b)} um, cells {cells_on}", width=um(width),
                              span=[um(a), um(b)], cells=[f"{t} {c}" for t, c, _b in on], fail=fail))
    if not items:
        raise EmError(f"{gds}: no rail judged")
    for x in items:
        if x["_over"]:
            problems.append(f"rail {x['net']} segment {x['span'][0]}-{x['span'][1]} um: "
                            f"{x['current'] * 1e3:.6g} mA, limit {x['limit'] * 1e3:.6g} mA"
                            + (f", {x['fail']}" if x.get("fail") else f", ratio {x['ratio']:.4f}")
                            + f" ({x['what']})")
    return problems, items, rails


def summarise(result, items, keys):
    """The worst item's `keys` (and its failure, if any) and every item, into result."""
    w = worst(items)
    if w is not None:
        result["worst"] = {k: w[k] for k in keys}
        if w.get("fail"):
            result["worst"]["fail"] = w["fail"]
    result["items"] = [{k: v for k, v in x.items() if not k.startswith("_")} for x in items]


def finish(result, out_dir):
    """The verdict from the problems; em.json written whatever happened."""
    if not result["problems"]:
        result["verdict"] = "pass"
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "em.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def run_array(gds, top, cells, layouts, currents, out_dir):
    out_dir = pathlib.Path(out_dir)
    result = {"gate": "EM array", "cell": top, "cells": list(cells), "gds": str(gds),
              "currents": [str(c) for c in currents], "verdict": "fail", "problems": [],
              "worst": None, "rails": [], "items": []}
    try:
        problems, items, rails = check_array(gds, top, cells, layouts, currents)
        result["problems"], result["rails"] = problems, rails
        summarise(result, items, ("ratio", "net", "layer", "kind", "what", "where", "current", "limit"))
    except (EmError, pins.PinsError, spec.SpecError, OSError, RuntimeError) as e:
        result["problems"].append(f"could not run: {e}")
    except Exception as e:   # a crash is a failing gate with its message, never a pass
        result["problems"].append(f"could not run: {type(e).__name__}: {e}")
    return finish(result, out_dir)


def run(gds, cell, schematic, layout, footprints, currents, out_dir):
    out_dir = pathlib.Path(out_dir)
    result = {"gate": GATE, "cell": cell, "gds": str(gds), "currents": str(currents),
              "verdict": "fail", "problems": [], "worst": None, "items": []}
    try:
        for p, what in ((schematic, "schematic"),):
            if not pathlib.Path(p).is_file():
                raise EmError(f"{p}: no {what}")
        problems, items = check(gds, cell, schematic, layout, footprints, currents)
        result["problems"] = problems
        summarise(result, items, ("ratio", "net", "layer", "kind", "what", "where", "current",
                                  "limit", "state"))
        if not items:
            result["problems"].append("no item judged")
    except (EmError, pins.PinsError, GdsError, netlist.NetlistError, spec.SpecError, kit.KitError,
            match.MatchError, OSError, RuntimeError) as e:
        result["problems"].append(f"could not run: {e}")
    except Exception as e:   # a crash is a failing gate with its message, never a pass
        result["problems"].append(f"could not run: {type(e).__name__}: {e}")
    return finish(result, out_dir)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True, help="the cell; with --array-top: A[,B]")
    ap.add_argument("--array-top", help="judge the rails of this abutment array (rule 6)")
    ap.add_argument("--schematic", help="the hand schematic cells/C/C.spice")
    ap.add_argument("--layout", required=True, help="layout.txt written by agil (A.txt[,B.txt])")
    ap.add_argument("--footprints", help="footprints.txt of the PCell variants")
    ap.add_argument("--currents", required=True, help="currents.txt of the DC operating points "
                    "(A.txt[,B.txt])")
    ap.add_argument("--out-dir", required=True)
    a = ap.parse_args(argv)
    if a.array_top:
        r = run_array(a.gds, a.array_top, a.cell.split(","), a.layout.split(","),
                      a.currents.split(","), a.out_dir)
        title = f"{GATE} array {a.array_top}"
    else:
        if not a.schematic or not a.footprints:
            ap.error("--schematic and --footprints are required without --array-top")
        r = run(a.gds, a.cell, a.schematic, a.layout, a.footprints, a.currents, a.out_dir)
        title = f"{GATE} {a.cell}"
    details = []
    w = r["worst"]
    if w:
        ratio = "inf" if w["ratio"] is None else f"{w['ratio']:.4f}"
        details.append(f"worst ratio {ratio}: net {w['net']} {w['layer']} {w['kind']} at "
                       f"({w['where'][0]}, {w['where'][1]}) um, {w['current'] * 1e3:.6g} mA vs "
                       f"{w['limit'] * 1e3:.6g} mA ({w['what']})")
        over = sum(1 for x in r["items"] if x.get("fail") or (x["ratio"] or 0) > 1 or x["ratio"] is None)
        details.append(f"{len(r['items'])} items judged, {over} over their limit")
    return gate.report(title, r, details)


if __name__ == "__main__":
    sys.exit(main())
