"""The drawn pair-match gate (checks/match.py, specification 5.4).

Small cases are drawn here with klayout.db into tmp_path: a leg is a Metal2
pin pad with its label, a Metal2 run, a Via1 with its pads and a Metal1 run
up to a device-like Metal1 bar in a sub-cell; the N leg is the P leg's
mirror about x = 10000. The base leg is 3000 + 3000 = 6000 nm, so the
tolerance is min(500, 1 % of 6000) = 60 nm. The placement files are in
tests/cases/match/. The real latch (build/cml_latch, made by `make`) is
checked against the router's match.txt, and the fault F5b (a detour drawn by
the GDS writer) against the gate, the kit's DRC and LVS.
"""
import json
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from checks import drc, lvs, match
from readers.kit import klayout_env
from tests.built import need, patched_copy

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "match"
PAIR, THREE = CASES / "pair.place", CASES / "three.place"
CELL = "cml_latch"
BUILD = ROOT / "build" / CELL
M1, M2, V1, M2_TEXT = (8, 0), (10, 0), (19, 0), (10, 25)
MID = 10000   # the cell's mirror axis


class Case:
    """A test cell 'mcase' and a sub-cell 'dev' holding one Metal1 bar
    (-975, 0)-(975, 240): a device terminal whose bottom edge is at the
    instance's y."""

    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("mcase")
        self.dev = self.ly.create_cell("dev")
        self.dev.shapes(self.ly.layer(*M1)).insert(db.Box(-975, 0, 975, 240))

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.ly.layer(*layer)).insert(db.Box(min(x0, x1), min(y0, y1),
                                                             max(x0, x1), max(y0, y1)))

    def label(self, name, x, y):
        self.top.shapes(self.ly.layer(*M2_TEXT)).insert(db.Text(name, db.Trans(x, y)))

    def device(self, x, y):
        self.top.insert(db.CellInstArray(self.dev.cell_index(), db.Trans(x, y)))

    def leg(self, name, xp, xd, yp, yd, label=True, device=True, run=True):
        """Pin (xp, yp) -> Metal2 run -> Via1 at (xd, yp) -> Metal1 up to the
        bar at (xd, yd): |xp - xd| + (yd - yp) nm of wire."""
        self.box(M2, xp - 145, yp - 145, xp + 145, yp + 145)
        if label:
            self.label(name, xp, yp)
        if run:
            self.box(M2, min(xp, xd) - 100, yp - 100, max(xp, xd) + 100, yp + 100)
        self.box(V1, xd - 95, yp - 95, xd + 95, yp + 95)
        self.box(M1, xd - 145, yp - 145, xd + 145, yp + 145)
        self.box(M2, xd - 145, yp - 145, xd + 145, yp + 145)
        self.box(M1, xd - 100, yp - 100, xd + 100, yd)
        if device:
            self.device(xd, yd)

    def pair(self, p, n, y=0, extra_p=0, extra_n=0, **kw):
        """Two mirrored 6000 nm legs; extra_* lifts that leg's device (and
        lengthens its Metal1 run) by that many nm."""
        self.leg(p, 8000, 5000, y + 2000, y + 5000 + extra_p, **kw)
        self.leg(n, 2 * MID - 8000, 2 * MID - 5000, y + 2000, y + 5000 + extra_n)

    def write(self, tmp_path):
        gds = tmp_path / "mcase.gds"
        self.ly.write(str(gds))
        return gds


def measure(tmp_path, case, place=PAIR, cell="mcase"):
    return match.run(case.write(tmp_path) if isinstance(case, Case) else case, cell, place,
                     tmp_path / "match")


def pair_row(r, p):
    return next(x for x in r["pairs"] if x["p"] == p)


def test_mirrored_legs_pass(tmp_path):
    c = Case()
    c.pair("A_P", "A_N")
    r = measure(tmp_path, c)
    assert r["gate"] == "match (drawn)" and r["verdict"] == "pass", r["problems"]
    row = pair_row(r, "A_P")
    assert (row["len_p"], row["len_n"], row["mismatch"], row["tol"]) == (6000, 6000, 0, 60)
    assert [t["path"] for t in row["terminals_p"]] == [6000]
    assert [t["path"] for t in row["terminals_n"]] == [6000]
    written = json.loads((tmp_path / "match" / "match.json").read_text())
    assert written["verdict"] == "pass" and written["pairs"] == r["pairs"]


@pytest.mark.parametrize("extra_p, extra_n, verdict", [
    (60, 0, "pass"), (61, 0, "fail"),   # P longer by tol, then tol + 1 nm
    (0, 60, "pass"), (0, 61, "fail"),   # N longer
])
def test_one_leg_longer_by_tol_passes_and_by_tol_plus_1_fails(tmp_path, extra_p, extra_n, verdict):
    c = Case()
    c.pair("A_P", "A_N", extra_p=extra_p, extra_n=extra_n)
    r = measure(tmp_path, c)
    row = pair_row(r, "A_P")
    assert (row["len_p"], row["len_n"], row["tol"]) == (6000 + extra_p, 6000 + extra_n, 60)
    assert r["verdict"] == verdict, r["problems"]
    if verdict == "fail":
        d = extra_p + extra_n
        assert r["problems"] == [f"pair A_P A_N: mismatch {d} nm > tolerance 60 nm "
                                 f"(legs {6000 + extra_p} {6000 + extra_n} nm)"]


def test_one_pair_of_three_fails_the_others_pass(tmp_path):
    c = Case()
    c.pair("A_P", "A_N", y=0)
    c.pair("B_P", "B_N", y=10000, extra_n=61)
    c.pair("C_P", "C_N", y=20000)
    r = measure(tmp_path, c, THREE)
    assert r["verdict"] == "fail"
    assert len(r["problems"]) == 1 and r["problems"][0].startswith("pair B_P B_N: mismatch 61 nm"), \
        r["problems"]
    assert [(x["p"], x["mismatch"]) for x in r["pairs"]] == [("A_P", 0), ("B_P", 61), ("C_P", 0)]


def test_u_shaped_detour_is_counted(tmp_path):
    """P's Metal2 run dips 1000 nm down between x = 6000 and 7000: +2000 nm."""
    c = Case()
    c.pair("A_P", "A_N", run=False)
    for x0, y0, x1, y1 in ((5000, 2000, 6000, 2000), (6000, 2000, 6000, 1000),
                           (6000, 1000, 7000, 1000), (7000, 1000, 7000, 2000),
                           (7000, 2000, 8000, 2000)):
        c.box(M2, x0 - 100, y0 - 100, x1 + 100, y1 + 100)
    r = measure(tmp_path, c)
    row = pair_row(r, "A_P")
    assert (row["len_p"], row["len_n"], row["mismatch"]) == (8000, 6000, 2000)
    assert r["verdict"] == "fail"


def test_dangling_stub_and_run_caps_are_not_counted(tmp_path):
    c = Case()
    c.pair("A_P", "A_N")
    c.box(M2, 6400, 500, 6600, 2100)    # a stub hanging off the Metal2 run
    c.box(M2, 3900, 1900, 5100, 2100)   # the Metal2 run capped 1000 nm past the via
    c.box(M1, 4900, 900, 5100, 2100)    # the Metal1 run capped 1000 nm below the via
    r = measure(tmp_path, c)
    row = pair_row(r, "A_P")
    assert (row["len_p"], row["len_n"]) == (6000, 6000)
    assert r["verdict"] == "pass", r["problems"]


def test_device_metal_crossed_to_a_second_terminal_is_not_wire(tmp_path):
    """Both legs go on from the far end of their first bar to a second bar
    1760 nm above it: the bar crossing (800 + 240 nm) is no wire."""
    c = Case()
    c.pair("A_P", "A_N")
    for x in (5800, 2 * MID - 5800):
        c.box(M1, x - 100, 5240, x + 100, 7000)
        c.device(x, 7000)
    r = measure(tmp_path, c)
    row = pair_row(r, "A_P")
    assert (row["len_p"], row["len_n"]) == (7760, 7760), r["problems"]
    assert [(t["path"], t["wire"]) for t in row["terminals_p"]] == [(6000, 6000), (8800, 7760)]
    assert r["verdict"] == "pass"


def test_device_metal_on_two_layers_joined_by_its_own_via_is_one_terminal(tmp_path):
    """A sub-cell whose bar has Metal2 over it, joined by a Via1 inside the
    sub-cell: the wire reaches the Metal1 part only, yet the terminal is
    reached (one terminal, not an unreached Metal2 one)."""
    c = Case()
    dev2 = c.ly.create_cell("dev2")
    for layer, b in ((M1, db.Box(-975, 0, 975, 240)), (V1, db.Box(-95, 25, 95, 215)),
                     (M2, db.Box(-975, 0, 975, 240))):
        dev2.shapes(c.ly.layer(*layer)).insert(b)
    c.dev = dev2
    c.pair("A_P", "A_N")
    r = measure(tmp_path, c)
    assert r["verdict"] == "pass", r["problems"]
    row = pair_row(r, "A_P")
    assert (row["len_p"], row["len_n"]) == (6000, 6000)
    assert [t["terminal"] for t in row["terminals_p"]] == \
        ["Metal1 (4025,5000;5975,5240) + Metal2 (4025,5000;5975,5240)"]


def test_missing_label_fails(tmp_path):
    c = Case()
    c.leg("A_P", 8000, 5000, 2000, 5000)
    c.leg("A_N", 12000, 15000, 2000, 5000, label=False)
    r = measure(tmp_path, c)
    assert r["verdict"] == "fail"
    assert r["problems"] == ["pair A_P A_N: net A_N: no pin label"]


def test_label_on_no_metal_fails(tmp_path):
    c = Case()
    c.leg("A_P", 8000, 5000, 2000, 5000, label=False)
    c.leg("A_N", 12000, 15000, 2000, 5000)
    c.label("A_P", 10000, 19000)   # A_P's only label, away from any metal
    r = measure(tmp_path, c)
    assert r["verdict"] == "fail"
    assert r["problems"] == ["pair A_P A_N: net A_P: label at (10000,19000) Metal2 is on no metal"]


def test_two_labels_of_one_net_fail(tmp_path):
    c = Case()
    c.pair("A_P", "A_N")
    c.label("A_P", 5000, 2000)
    r = measure(tmp_path, c)
    assert r["verdict"] == "fail"
    assert "net A_P: 2 pin labels" in r["problems"][0]


def test_leg_without_device_terminal_fails(tmp_path):
    c = Case()
    c.pair("A_P", "A_N", device=False)
    r = measure(tmp_path, c)
    assert r["verdict"] == "fail"
    assert r["problems"] == ["pair A_P A_N: net A_P: no device terminal (no sub-cell metal on the net)"]


def test_terminal_met_by_no_centreline_is_not_reached_and_fails(tmp_path):
    """A wide Metal1 box touches P's bar with its long side only: its
    centreline (y = 4900) never meets the bar, so the terminal is not reached."""
    c = Case()
    c.leg("A_P", 8000, 5000, 2000, 4800, device=False)   # its Metal1 run stops 200 nm below the bar
    c.leg("A_N", 12000, 15000, 2000, 5000)
    c.box(M1, 4000, 4800, 6000, 5000)
    c.device(5000, 5000)
    r = measure(tmp_path, c)
    assert r["verdict"] == "fail"
    assert r["problems"] == ["pair A_P A_N: net A_P: terminal(s) not reached from the pin: "
                             "Metal1 (4025,5000;5975,5240)"]


def test_stub_over_the_bar_whose_centreline_misses_it_reaches_it(tmp_path):
    """A stub drawn across a whole bar (wider than long, as the router draws a
    sized net's stub) overlaps the bar while its centreline (y = 5295) runs
    above it: the terminal is reached from the centreline point nearest the
    bar's centre, over device metal (no wire). Both legs the same way: the
    same length."""
    c = Case()
    c.leg("A_P", 8000, 5000, 2000, 4800, device=False)   # its Metal1 run stops 200 nm below the bar
    c.leg("A_N", 12000, 15000, 2000, 4800, device=False)
    for x in (5000, 15000):
        c.box(M1, x - 1000, 4800, x + 1000, 5590)   # 2000 wide, 790 tall: over the whole bar
        c.device(x, 5000)
    r = measure(tmp_path, c)
    assert r["verdict"] == "pass", r["problems"]
    row = pair_row(r, "A_P")
    assert row["len_p"] == row["len_n"] and row["mismatch"] == 0
    assert [t["terminal"] for t in row["terminals_p"]] == ["Metal1 (4025,5000;5975,5240)"]


def test_missing_gds_cell_placement_or_spec_fails(tmp_path, monkeypatch):
    c = Case()
    c.pair("A_P", "A_N")
    gds = c.write(tmp_path)
    runs = {
        "no GDS": match.run(tmp_path / "none.gds", "mcase", PAIR, tmp_path / "a"),
        "no cell": match.run(gds, "nocell", PAIR, tmp_path / "b"),
        "unreadable GDS": match.run(PAIR, "mcase", PAIR, tmp_path / "c"),
        "no placement": match.run(gds, "mcase", tmp_path / "none.place", tmp_path / "d"),
        "no pair lines": match.run(gds, "mcase", CASES / "nopairs.place", tmp_path / "e"),
    }
    monkeypatch.setenv("AGIL_SPEC", str(tmp_path / "none.yaml"))
    runs["no spec"] = match.run(gds, "mcase", PAIR, tmp_path / "f")
    for what, r in runs.items():
        assert r["verdict"] == "fail", what
        assert len(r["problems"]) == 1 and r["problems"][0].startswith("could not run: "), (what, r)
    assert "no GDS" in runs["no GDS"]["problems"][0]
    assert "no cell nocell" in runs["no cell"]["problems"][0]
    assert "no placement file" in runs["no placement"]["problems"][0]
    assert "no 'pair' lines" in runs["no pair lines"]["problems"][0]
    assert "specification not found" in runs["no spec"]["problems"][0]
    assert json.loads((tmp_path / "a" / "match.json").read_text())["verdict"] == "fail"


def test_cli_exit_codes(tmp_path):
    c = Case()
    c.pair("A_P", "A_N", extra_p=61)
    gds = c.write(tmp_path)
    cmd = [sys.executable, "-m", "checks.match", "--gds", str(gds), "--cell", "mcase",
           "--place", str(PAIR), "--out-dir", str(tmp_path / "cli")]
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 1 and "match (drawn) mcase: FAIL" in p.stdout, p.stdout + p.stderr
    assert "pair A_P A_N: mismatch 61 nm > tolerance 60 nm" in p.stdout


def router_rows(path=BUILD / "match.txt"):
    rows = {}
    for line in need(path).read_text().splitlines():
        w = line.split()
        rows[w[1]] = (w[2], int(w[4]), int(w[5]), int(w[9]))
    return rows


def test_real_latch_passes_beside_the_routers_match_txt(tmp_path):
    """The KLayout lengths on the drawn latch equal agil's own, exactly, on
    the pairs routed one track wide (D 2240/2240, CLK 1740/1740 nm in the
    build this was written against). Q carries the load current on two-track
    wires, whose drawn centrelines lie off the router's grid lines and run
    past their end nodes: drawn longer than the router's (32145 against
    30810 nm a leg in that build), both legs alike."""
    place = ROOT / "cells" / CELL / f"{CELL}.place"
    cmd = [sys.executable, "-m", "checks.match", "--gds", str(need(BUILD / f"{CELL}.gds")),
           "--cell", CELL, "--place", str(place), "--out-dir", str(tmp_path)]
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    r = json.loads((tmp_path / "match.json").read_text())
    assert r["verdict"] == "pass" and not r["problems"]
    drawn = {x["p"]: (x["n"], x["len_p"], x["len_n"], x["tol"]) for x in r["pairs"]}
    router = router_rows()
    assert sorted(drawn) == sorted(router) == ["CLK_P", "D_P", "Q_P"]
    assert drawn["D_P"] == router["D_P"] and drawn["CLK_P"] == router["CLK_P"]
    n, lp, ln, _tol = drawn["Q_P"]
    assert n == "Q_N" and lp == ln > router["Q_P"][1] == router["Q_P"][2]
    q = pair_row(r, "Q_P")
    assert len(q["terminals_p"]) == 4 and len(q["terminals_n"]) == 4


def test_F5b_drawn_detour_fails_the_drawn_match_alone_drc_and_lvs_clean(tmp_path):
    """The patched GDS writer draws D_P's Metal2 run as a U 90 nm below its
    track (+180 nm): the drawn gate fails on D_P D_N alone, while the
    router's match.txt (same layout.txt) still passes, and DRC and LVS stay
    clean."""
    src = patched_copy(tmp_path, ROOT / "tests" / "faults" / "F5b_drawn_leg_past_tolerance.patch", "F5b")
    gds = tmp_path / f"{CELL}.gds"
    a = subprocess.run(["klayout", "-zz", "-r", str(src / "klayout" / "assemble.py"),
                        "-rd", f"layout={need(BUILD / 'layout.txt')}", "-rd", f"gds={gds}"],
                       env=klayout_env(), capture_output=True, text=True)
    assert a.returncode == 0 and gds.is_file(), a.stdout + a.stderr
    r = match.run(gds, CELL, ROOT / "cells" / CELL / f"{CELL}.place", tmp_path / "match")
    assert r["verdict"] == "fail"
    assert r["problems"] == ["pair D_P D_N: mismatch 180 nm > tolerance 22 nm (legs 2420 2240 nm)"]
    assert {x["p"]: x["mismatch"] for x in r["pairs"]} == {"D_P": 180, "CLK_P": 0, "Q_P": 0}
    assert router_rows()["D_P"] == ("D_N", 2240, 2240, 22)
    d = drc.run(gds, CELL, tmp_path / "drc")
    assert d["verdict"] == "pass" and d["items"] == 0, (d["problems"], d["rules"])
    v = lvs.run(gds, ROOT / "cells" / CELL / f"{CELL}.spice", CELL,
                ROOT / "cells" / CELL / f"{CELL}.v", tmp_path / "lvs")
    assert v["verdict"] == "pass", v["problems"]


# ---- an inner pair (no pins): the flip-flop's master-to-slave QM_P/QM_N
DFF = "cml_dff"
DFF_BUILD = ROOT / "build" / DFF


def dff_inner():
    return (ROOT / "cells" / DFF / f"{DFF}.spice", need(DFF_BUILD / "layout.txt"),
            need(DFF_BUILD / "footprints.txt"))


def dff_with_qm_p_dip(tmp_path, depth):
    """The built flip-flop GDS with QM_P's longest Metal2 run (from layout.txt)
    redrawn as a U `depth` nm below its track: +2 x depth of QM_P leg, the
    connectivity unchanged. An edit made here, in the test, on a copy."""
    runs = [tuple(map(int, w[2:6])) for w in (l.split() for l in dff_inner()[1].read_text().splitlines())
            if len(w) == 7 and w[0] == "shape" and w[1] == "Metal2" and w[6] == "QM_P"]
    x0, y0, x1, y1 = max(runs, key=lambda b: b[2] - b[0])
    ly = db.Layout()
    ly.read(str(need(DFF_BUILD / f"{DFF}.gds")))
    top = ly.cell(DFF)
    shapes = top.shapes(ly.layer(*M2))
    hit = [s for s in shapes.each() if s.is_box() and s.box == db.Box(x0, y0, x1, y1)]
    assert len(hit) == 1, hit
    shapes.erase(hit[0])
    y = y0 - depth
    for b in (db.Box(x0, y, x0 + 200, y1), db.Box(x0, y, x1, y + 200), db.Box(x1 - 200, y, x1, y1)):
        shapes.insert(b)
    out = tmp_path / f"{DFF}_dip{depth}.gds"
    ly.write(str(out))
    return out


def test_inner_pair_measured_from_its_first_schematic_terminal(tmp_path):
    r = match.run(need(DFF_BUILD / f"{DFF}.gds"), DFF, ROOT / "cells" / DFF / f"{DFF}.place",
                  tmp_path, dff_inner())
    assert r["verdict"] == "pass", r["problems"]
    qm = next(p for p in r["pairs"] if p["p"] == "QM_P")
    assert (qm["start_p"], qm["start_n"]) == ("RL2M.1", "RL1M.1")
    # two-track wires: drawn longer than the router's grid lengths (68125
    # against 66790 nm a leg in the build this was written against), both legs alike
    router = router_rows(DFF_BUILD / "match.txt")["QM_P"]
    assert router[0] == "QM_N" and router[1] == router[2] and router[3] == 500
    assert qm["len_p"] == qm["len_n"] > router[1] and qm["tol"] == 500


def test_inner_pair_without_its_schematic_fails_as_unlabelled(tmp_path):
    r = match.run(need(DFF_BUILD / f"{DFF}.gds"), DFF, ROOT / "cells" / DFF / f"{DFF}.place", tmp_path)
    assert r["verdict"] == "fail"
    assert r["problems"] == ["pair QM_P QM_N: net QM_P: no pin label"]


@pytest.mark.parametrize("depth, verdict", [(250, "pass"), (251, "fail")])
def test_inner_pair_at_and_just_past_its_tolerance(tmp_path, depth, verdict):
    """QM_P 500 nm longer is the tolerance itself (met); 502 nm longer fails,
    on the pair QM_P QM_N alone."""
    gds = dff_with_qm_p_dip(tmp_path, depth)
    r = match.run(gds, DFF, ROOT / "cells" / DFF / f"{DFF}.place", tmp_path / "m", dff_inner())
    assert r["verdict"] == verdict, r["problems"]
    assert {x["p"]: x["mismatch"] for x in r["pairs"]} == {"D_P": 0, "CLK_P": 0, "QM_P": 2 * depth, "Q_P": 0}
    if verdict == "fail":
        qm = next(x for x in r["pairs"] if x["p"] == "QM_P")
        assert qm["len_p"] == qm["len_n"] + 502
        assert r["problems"] == [f"pair QM_P QM_N: mismatch 502 nm > tolerance 500 nm "
                                 f"(legs {qm['len_p']} {qm['len_n']} nm)"]
