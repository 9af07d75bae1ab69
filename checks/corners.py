"""Corners gate (specification 2.2, 2.3): every bench deck of a sign-off
run applied the corner it was written for.

python3 -m checks.corners --benches build/C/benches --out D [--cell C]
A bench writes one folder a corner under its own folder: <bench>/<corner>/
(the figure benches of the cell's kind, benches/bench.figure_benches:
function, swing, tail, delay, toggle, or a gain cell's function, swing,
tail, gain; typical and slow, the figure corners of 2.2) or
dcproof/point<i>/ (the i-th DC proof point of 2.3).
In every deck (*.sp) of such a folder: the three .lib lines (cornerHBT,
cornerRES, cornerCAP) name the corner's sections, .temp is its
temperature and the VEE source its supply; in ngspice's own log beside
it every "Doing analysis at TEMP = " line is that temperature and the
rail printed by the deck ("mean(v(vee)) = ") is that supply. Every corner
and point must have at least one deck in every bench folder. Writes
D/corners.json; exit 0 pass, 1 fail (a deck without its log, an
unreadable line or a missing corner fails).
"""
import argparse
import json
import pathlib
import re
import sys

from checks import gate
from readers import spec

BENCHES = ("function", "swing", "tail", "delay", "toggle")   # without --cell
LIBS = {"cornerHBT.lib": "hbt", "cornerRES.lib": "res", "cornerCAP.lib": "cap"}
TEMP_LOG = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")
VEE_LOG = re.compile(r"^mean\(v\(vee\)\) = ([-+0-9.eE]+)", re.M)


def check_deck(deck, log, corner):
    """Problems of one deck text and its ngspice log against a corner dict
    (hbt, res, cap, temp, vee)."""
    problems = []
    libs = {}
    for line in deck.splitlines():
        w = line.split()
        if w and w[0].lower() == ".lib":
            if len(w) != 3:
                problems.append(f"unreadable .lib line '{line}'")
                continue
            key = LIBS.get(pathlib.PurePath(w[1]).name)
            if key is None:
                problems.append(f".lib of an unknown library '{line}'")
            else:
                libs.setdefault(key, []).append(w[2])
    for key in ("hbt", "res", "cap"):
        got = libs.get(key, [])
        if got != [corner[key]]:
            problems.append(f"{key} library section {got or 'missing'}, the corner's is {corner[key]}")
    temps = re.findall(r"^\.temp\s+(\S+)\s*$", deck, re.M | re.I)
    if len(temps) != 1 or not same(temps[0], corner["temp"]):
        problems.append(f".temp {temps or 'missing'}, the corner's is {corner['temp']}")
    vees = re.findall(r"^VEE\s+vee\s+0\s+(\S+)\s*$", deck, re.M)
    if len(vees) != 1 or not same(vees[0], corner["vee"]):
        problems.append(f"VEE source {vees or 'missing'}, the corner's is {corner['vee']} V")
    logged = TEMP_LOG.findall(log)
    if not logged or any(not same(t, corner["temp"]) for t in logged):
        problems.append(f"ngspice analysed at TEMP {sorted(set(logged)) or 'never'}, "
                        f"the corner's is {corner['temp']}")
    rail = VEE_LOG.findall(log)
    if not rail or any(not same(v, corner["vee"]) for v in rail):
        problems.append(f"ngspice printed v(vee) {rail or 'never'}, the corner's is {corner['vee']} V")
    return problems


def same(text, value):
    try:
        return abs(float(text) - float(value)) <= 1e-9
    except ValueError:
        return False


def expected(folder_name, corners, points):
    """The corner a run folder was written for, or None."""
    if folder_name in corners:
        return corners[folder_name]
    m = re.fullmatch(r"point(\d+)", folder_name)
    if m and int(m.group(1)) < len(points):
        return points[int(m.group(1))]
    return None


def run(benches, out, names=BENCHES):
    """names: the figure benches whose folders must be there."""
    result = {"gate": "corners applied", "verdict": "fail", "problems": [], "decks": 0}
    try:
        c = spec.section("2 corners")
        corners, points = c["figure_corners"], c["dc_proof_points"]
        benches = pathlib.Path(benches)
        want = {b: set(corners) for b in names}
        want["dcproof"] = {f"point{i}" for i in range(len(points))}
        for bench, folders in want.items():
            for folder in sorted(folders):
                decks = sorted((benches / bench / folder).rglob("*.sp"))
                if not decks:
                    result["problems"].append(f"{bench}/{folder}: no deck")
                corner = expected(folder, corners, points)
                for d in decks:
                    log = d.with_suffix(".log")
                    where = d.relative_to(benches)
                    if not log.is_file():
                        result["problems"].append(f"{where}: no ngspice log beside it")
                        continue
                    result["decks"] += 1
                    result["problems"] += [f"{where}: {p}" for p in
                                           check_deck(d.read_text(), log.read_text(errors="replace"), corner)]
    except (spec.SpecError, OSError, KeyError, TypeError) as e:
        result["problems"].append(f"could not run: {type(e).__name__}: {e}")
    if not result["problems"]:
        result["verdict"] = "pass"
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "corners.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--benches", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--cell", help="the cell whose kind's figure benches must be there (default: a latch's)")
    a = ap.parse_args(argv)
    names = BENCHES
    if a.cell:
        from benches import bench
        names = bench.figure_benches(bench.facts(a.cell)["kind"])
    r = run(a.benches, a.out, names)
    return gate.report(f"corners ({r['decks']} decks)", r)


if __name__ == "__main__":
    sys.exit(main())
