"""Common-centroid gate: each group of the placement file shares one
centroid on the drawn GDS.

python3 -m checks.centroid --gds G --cell C --place P --layout L --template T --out-dir D
The groups are the placement's `group` lines (parsers/place.cpp expands
them; docs/flow.md): a pattern of letters, each letter's devices. On the
drawn GDS, each device of a group is the top-cell instance of its PCell
(npn13G2, the only kind a group holds) nearest to the origin layout.txt
gives it, at most 1 um away (a device moved by a hand edit is still
found; none or two there fail); its point is the centre of its emitter
windows (EmWind 33/0, all of its emitters). A letter's centroid is the
mean of its devices' points. The group passes when every two letters'
centroids lie at most the template's centroid_tol apart (Euclidean,
inclusive; exactly the tolerance passes). A placement without groups, a
device without its instance, a missing template key or an unreadable
file: the gate fails, naming it. Writes D/centroid.json; exits 0 on pass,
1 on fail.
"""
import argparse
import itertools
import json
import math
import pathlib
import sys

from checks import gate

GATE = "common centroid"
EMWIND = (33, 0)
SEARCH_NM = 1000


class CentroidError(Exception):
    pass


def read_groups(place):
    """[(name, pattern, {letter: [devices]}, line)] of the placement's group lines."""
    place = pathlib.Path(place)
    if not place.is_file():
        raise CentroidError(f"{place}: no placement file")
    out = []
    for no, line in enumerate(place.read_text().splitlines(), 1):
        w = line.split("#")[0].split()
        if not w or w[0] != "group":
            continue
        if len(w) < 8 or w[3] != "rows" or w[5] != "cols":
            raise CentroidError(f"{place}:{no}: expected 'group <name> <pattern> rows .. cols .. <L>=<dev>,..'")
        letters = {}
        for spec in w[7:]:
            if len(spec) < 3 or spec[1] != "=":
                raise CentroidError(f"{place}:{no}: '{spec}' is not <letter>=<device>,..")
            letters[spec[0]] = spec[2:].split(",")
        out.append((w[1], w[2], letters, no))
    return out


def tolerance(template):
    """centroid_tol (nm) of the slice template."""
    template = pathlib.Path(template)
    try:
        for no, line in enumerate(template.read_text().splitlines(), 1):
            w = line.split("#")[0].split()
            if w and w[0] == "centroid_tol":
                if len(w) != 2 or not w[1].isdigit():
                    raise CentroidError(f"{template}:{no}: centroid_tol is not a whole number of nm")
                return int(w[1])
    except OSError as e:
        raise CentroidError(f"{template}: cannot read ({e})")
    raise CentroidError(f"{template}: no centroid_tol")


def origins(layout):
    """{device: (pcell, x, y)} from layout.txt's inst lines."""
    out = {}
    try:
        lines = pathlib.Path(layout).read_text().splitlines()
    except OSError as e:
        raise CentroidError(f"{layout}: cannot read ({e})")
    for no, line in enumerate(lines, 1):
        w = line.split()
        if w and w[0] == "inst":
            if len(w) < 6:
                raise CentroidError(f"{layout}:{no}: unreadable inst line")
            try:
                out[w[1]] = (w[2], int(w[3]), int(w[4]))
            except ValueError:
                raise CentroidError(f"{layout}:{no}: unreadable inst line")
    return out


def emitter_points(gds, cell, wanted):
    """{device: (x, y)}: the centre of the emitter windows of the instance
    nearest each wanted device's origin (wanted: {device: (pcell, x, y)})."""
    import klayout.db as db
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise CentroidError(f"{gds}: unreadable GDS ({e})")
    top = ly.cell(cell)
    if top is None:
        raise CentroidError(f"{gds}: no top cell {cell}")
    li = ly.find_layer(*EMWIND)
    insts = []
    for i in top.each_inst():
        c = i.cell
        base = c.basic_name() if c.is_proxy() else c.name.split("$")[0]
        insts.append((base, i))
    out = {}
    for dev, (pcell, x, y) in wanted.items():
        near = [i for base, i in insts if base == pcell and
                math.hypot(i.cell_inst.trans.disp.x - x, i.cell_inst.trans.disp.y - y) <= SEARCH_NM]
        if len(near) != 1:
            raise CentroidError(f"device {dev}: {len(near)} {pcell} instances within {SEARCH_NM} nm of "
                                f"its origin ({x}, {y})")
        if li is None:
            raise CentroidError(f"device {dev}: no emitter window layer {EMWIND} in {gds}")
        r = db.Region(near[0].cell.begin_shapes_rec(li)).transformed(near[0].cell_inst.trans)
        if r.is_empty():
            raise CentroidError(f"device {dev}: no emitter window in its instance")
        b = r.bbox()
        out[dev] = ((b.left + b.right) / 2, (b.bottom + b.top) / 2)
    return out


def judge(points, letters, tol):
    """(pass, {letter: centroid}, largest distance, (letter, letter) of it):
    every two letters' centroids at most tol apart (inclusive)."""
    cen = {}
    for L, devs in letters.items():
        pts = [points[d] for d in devs]
        cen[L] = (sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts))
    worst, where = 0.0, None
    for a, b in itertools.combinations(sorted(cen), 2):
        d = math.hypot(cen[a][0] - cen[b][0], cen[a][1] - cen[b][1])
        if where is None or d > worst:
            worst, where = d, (a, b)
    return round(worst, 9) <= tol, cen, worst, where


def run(gds, cell, place, layout, template, out_dir):
    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    result = {"gate": GATE, "cell": cell, "verdict": "fail", "problems": [], "groups": []}
    try:
        groups = read_groups(place)
        if not groups:
            raise CentroidError(f"{place}: no group lines: nothing to check")
        tol = tolerance(template)
        where = origins(layout)
        devs = [d for _n, _p, letters, _l in groups for ds in letters.values() for d in ds]
        lack = [d for d in devs if d not in where]
        if lack:
            raise CentroidError(f"{layout}: no inst line for {', '.join(lack)}")
        points = emitter_points(gds, cell, {d: where[d] for d in devs})
        for name, pattern, letters, no in groups:
            ok, cen, worst, pair = judge(points, letters, tol)
            result["groups"].append({"name": name, "pattern": pattern, "line": no, "tol_nm": tol,
                                     "centroids_nm": {L: list(c) for L, c in cen.items()},
                                     "distance_nm": worst, "letters": list(pair or ()),
                                     "points_nm": {d: list(points[d]) for ds in letters.values() for d in ds}})
            if not ok:
                result["problems"].append(f"group {name}: centroids of {pair[0]} and {pair[1]} "
                                          f"{worst:.1f} nm apart, more than {tol} nm")
    except (CentroidError, OSError) as e:
        result["problems"].append(f"could not run: {e}")
    if not result["problems"] and result["groups"]:
        result["verdict"] = "pass"
    (out_dir / "centroid.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    for k in ("gds", "cell", "place", "layout", "template", "out-dir"):
        ap.add_argument(f"--{k}", required=True)
    a = ap.parse_args(argv)
    r = run(a.gds, a.cell, a.place, a.layout, a.template, a.out_dir)
    return gate.report(f"{GATE} {a.cell}", r, [f"{g['name']} {g['pattern']}: {g['distance_nm']:.1f} nm, "
                                               f"tol {g['tol_nm']} nm" for g in r["groups"]])


if __name__ == "__main__":
    sys.exit(main())
