"""The common-centroid gate (checks/centroid.py): letters' centroids within
the template's tolerance, exactly it and one nm past it on both sides;
the largest distance found whatever the order of the letters; the built
gain cell's cross-quad on its drawn GDS, and the same GDS with one device
of the group moved by a hand edit."""
import pathlib
import shutil

import pytest

from checks import centroid
from tests.built import need

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = "gilbert_gain"
BUILD = ROOT / "build" / CELL
PLACE = ROOT / "cells" / CELL / f"{CELL}.place"
TEMPLATE = ROOT / "template" / "slice.tmpl"


def test_the_template_states_five_nm():
    assert centroid.tolerance(TEMPLATE) == 5


@pytest.mark.parametrize("dy, ok", [(5, True), (6, False), (-5, True), (-6, False)])
def test_letters_exactly_the_tolerance_apart_pass_one_nm_more_fails(dy, ok):
    pts = {"a1": (0, 0), "a2": (100, 0), "b1": (0, dy), "b2": (100, dy)}
    passed, cen, worst, where = centroid.judge(pts, {"A": ["a1", "a2"], "B": ["b1", "b2"]}, 5)
    assert passed is ok
    assert worst == pytest.approx(abs(dy)) and where == ("A", "B")


@pytest.mark.parametrize("order", [("A", "B", "C"), ("C", "B", "A")])
def test_the_largest_distance_of_three_letters_whatever_their_order(order):
    pts = {"a": (0, 0), "b": (3, 0), "c": (0, 7)}
    letters = {L: [L.lower()] for L in order}
    passed, _cen, worst, where = centroid.judge(pts, letters, 5)
    assert not passed
    assert worst == pytest.approx((3 ** 2 + 7 ** 2) ** 0.5) and set(where) == {"B", "C"}


def test_the_built_cross_quad_shares_one_centroid(tmp_path):
    r = centroid.run(need(BUILD / f"{CELL}.gds"), CELL, PLACE, need(BUILD / "layout.txt"), TEMPLATE, tmp_path)
    assert r["verdict"] == "pass", r["problems"]
    (g,) = r["groups"]
    assert g["name"] == "quad" and g["distance_nm"] == pytest.approx(0)
    assert set(g["points_nm"]) == {"Q3", "Q4", "Q5", "Q6"}


def moved(tmp_path, dev, dx):
    """A copy of the built GDS with the instance of `dev` moved dx nm."""
    import klayout.db as db
    where = centroid.origins(need(BUILD / "layout.txt"))[dev]
    ly = db.Layout()
    ly.read(str(need(BUILD / f"{CELL}.gds")))
    top = ly.cell(CELL)
    hit = [i for i in top.each_inst()
           if (i.cell_inst.trans.disp.x, i.cell_inst.trans.disp.y) == where[1:]]
    assert len(hit) == 1
    hit[0].transform(db.Trans(dx, 0))
    out = tmp_path / f"{CELL}.gds"
    ly.write(str(out))
    return out


@pytest.mark.parametrize("dx, ok", [(10, True), (12, False), (-10, True), (-12, False)])
def test_a_device_moved_by_a_hand_edit(tmp_path, dx, ok):
    """Q5 moved dx nm: its letter's centroid moves dx/2; 5 nm passes, 6 fails."""
    gds = moved(tmp_path, "Q5", dx)
    r = centroid.run(gds, CELL, PLACE, need(BUILD / "layout.txt"), TEMPLATE, tmp_path / "out")
    assert (r["verdict"] == "pass") is ok, r["problems"]
    assert r["groups"][0]["distance_nm"] == pytest.approx(abs(dx) / 2)
    if not ok:
        assert r["problems"] == [f"group quad: centroids of A and B {abs(dx) / 2:.1f} nm apart, more than 5 nm"]


def test_cannot_run_fails(tmp_path):
    # a placement without groups, a layout without the device, no template key
    latch = ROOT / "cells" / "cml_latch" / "cml_latch.place"
    r = centroid.run(need(BUILD / f"{CELL}.gds"), CELL, latch, need(BUILD / "layout.txt"), TEMPLATE, tmp_path / "a")
    assert r["verdict"] == "fail" and "no group lines" in r["problems"][0]
    lay = tmp_path / "layout.txt"
    lay.write_text("".join(l for l in need(BUILD / "layout.txt").read_text().splitlines(True)
                           if not l.startswith("inst Q5 ")))
    r = centroid.run(need(BUILD / f"{CELL}.gds"), CELL, PLACE, lay, TEMPLATE, tmp_path / "b")
    assert r["verdict"] == "fail" and "no inst line for Q5" in r["problems"][0]
    tmpl = tmp_path / "slice.tmpl"
    tmpl.write_text("".join(l for l in TEMPLATE.read_text().splitlines(True) if not l.startswith("centroid_tol")))
    r = centroid.run(need(BUILD / f"{CELL}.gds"), CELL, PLACE, need(BUILD / "layout.txt"), tmpl, tmp_path / "c")
    assert r["verdict"] == "fail" and "no centroid_tol" in r["problems"][0]
    far = tmp_path / "far"
    far.mkdir()
    gds = moved(far, "Q5", 2000)   # more than 1 um from its origin: not found
    r = centroid.run(gds, CELL, PLACE, need(BUILD / "layout.txt"), TEMPLATE, tmp_path / "d")
    assert r["verdict"] == "fail" and "0 npn13G2 instances within 1000 nm" in r["problems"][0]
