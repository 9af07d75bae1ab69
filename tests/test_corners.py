"""checks/corners.py: a bench deck and ngspice's own log must both show the
corner of specification 2.2 / 2.3 the deck was written for."""
import json
import pathlib
import shutil

import pytest

from benches import bench, spice
from checks import corners
from readers import spec

ROOT = pathlib.Path(__file__).resolve().parent.parent
C = spec.section("2 corners")
SLOW, TYP = C["figure_corners"]["slow"], C["figure_corners"]["typical"]


def test_the_corners_are_the_specifications():
    """Written out here from specification 2.2 and 2.3, not read from code."""
    assert SLOW == {"hbt": "hbt_wcs", "res": "res_wcs", "cap": "cap_wcs", "temp": 125, "vee": -2.5}
    assert TYP == {"hbt": "hbt_typ", "res": "res_typ", "cap": "cap_typ", "temp": 27, "vee": -3.3}
    pts = {(p["hbt"], p["res"], p["cap"], p["temp"], p["vee"]) for p in C["dc_proof_points"]}
    assert pts == {(h, r, c, t, v) for (h, r, c, t) in [("hbt_typ", "res_typ", "cap_typ", 27),
                                                        ("hbt_wcs", "res_wcs", "cap_wcs", 125),
                                                        ("hbt_bcs", "res_bcs", "cap_bcs", -40)]
                   for v in (-2.5, -3.3)}


def deck(corner):
    cell = bench.Cell(bench.DEFAULT_NETLIST)
    return bench.deck(cell, corner, bench.dc_sources(1, 1), "op")


def log(temp, vee):
    return (f"Doing analysis at TEMP = {float(temp):f} and TNOM = 27.000000\n"
            f"mean(v(vee)) = {vee:.5e}\n")


def test_a_slow_deck_and_log_pass():
    assert corners.check_deck(deck(SLOW), log(125, -2.5), SLOW) == []


@pytest.mark.parametrize("edit, word", [
    ((".temp 125", ".temp 27"), ".temp"),
    ("cornerHBT.lib hbt_wcs", "hbt library"),
    ("cornerRES.lib res_wcs", "res library"),
    ("cornerCAP.lib cap_wcs", "cap library"),
    (("VEE vee 0 -2.5", "VEE vee 0 -3.3"), "VEE source"),
])
def test_one_wrong_item_in_the_deck_fails_naming_it(edit, word):
    text = deck(SLOW)
    old, new = edit if isinstance(edit, tuple) else (edit, edit.replace("wcs", "typ"))
    assert old in text
    problems = corners.check_deck(text.replace(old, new), log(125, -2.5), SLOW)
    assert len(problems) == 1 and word in problems[0], problems


@pytest.mark.parametrize("text, word", [
    (log(27, -2.5), "TEMP"), (log(125, -3.3), "v(vee)"),
    (log(125, -2.5) + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", "TEMP"),
    ("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n", "v(vee)")])
def test_a_log_that_shows_another_corner_or_nothing_fails(text, word):
    problems = corners.check_deck(deck(SLOW), text, SLOW)
    assert len(problems) == 1 and word in problems[0], problems


def test_an_empty_log_fails_on_both():
    assert len(corners.check_deck(deck(SLOW), "", SLOW)) == 2


def test_a_slow_deck_run_at_27_c_fails_on_deck_and_log(tmp_path):
    """A real ngspice run of a slow deck with its .temp changed to 27."""
    text = deck(SLOW).replace(".temp 125", ".temp 27")
    cell = bench.Cell(bench.DEFAULT_NETLIST)
    out = bench.run_deck(cell, text, tmp_path, "op27")
    problems = corners.check_deck(text, out, SLOW)
    assert any(".temp" in p for p in problems) and any("TEMP" in p for p in problems), problems
    good = bench.run_deck(cell, deck(SLOW), tmp_path / "ok", "op125")
    assert corners.check_deck(deck(SLOW), good, SLOW) == []


def fake_benches(root, skip=None):
    """A bench tree with one deck and log a folder, each at its corner."""
    pts = C["dc_proof_points"]
    for b in corners.BENCHES:
        for n, c in C["figure_corners"].items():
            if (b, n) != skip:
                (root / b / n).mkdir(parents=True)
                (root / b / n / "x.sp").write_text(deck(c))
                (root / b / n / "x.log").write_text(log(c["temp"], c["vee"]))
    for i, c in enumerate(pts):
        if ("dcproof", f"point{i}") != skip:
            (root / "dcproof" / f"point{i}").mkdir(parents=True)
            (root / "dcproof" / f"point{i}" / "x.sp").write_text(deck(c))
            (root / "dcproof" / f"point{i}" / "x.log").write_text(log(c["temp"], c["vee"]))


def test_a_full_tree_passes_and_a_missing_corner_fails(tmp_path):
    fake_benches(tmp_path / "a")
    r = corners.run(tmp_path / "a", tmp_path / "outa")
    assert r["verdict"] == "pass" and r["decks"] == 5 * 2 + 6, r["problems"]
    fake_benches(tmp_path / "b", skip=("delay", "slow"))
    r = corners.run(tmp_path / "b", tmp_path / "outb")
    assert r["verdict"] == "fail" and r["problems"] == ["delay/slow: no deck"]
    fake_benches(tmp_path / "c", skip=("dcproof", "point4"))
    assert corners.run(tmp_path / "c", tmp_path / "outc")["problems"] == ["dcproof/point4: no deck"]


def test_one_point_with_the_wrong_corner_fails_while_the_rest_pass(tmp_path):
    fake_benches(tmp_path)
    d = tmp_path / "dcproof" / "point2" / "x.sp"
    d.write_text(d.read_text().replace(".temp 125", ".temp 27"))
    r = corners.run(tmp_path, tmp_path / "out")
    assert len(r["problems"]) == 1 and r["problems"][0].startswith("dcproof/point2/x.sp: .temp")


def test_a_deck_without_its_log_and_a_missing_tree_fail(tmp_path):
    fake_benches(tmp_path / "a")
    (tmp_path / "a" / "swing" / "typical" / "x.log").unlink()
    assert corners.run(tmp_path / "a", tmp_path / "o")["problems"] == \
        ["swing/typical/x.sp: no ngspice log beside it"]
    assert corners.run(tmp_path / "none", tmp_path / "o2")["verdict"] == "fail"


@pytest.mark.parametrize("cell, states", [("cml_latch", 6), ("cml_dff", 8)])
def test_the_built_cells_decks_applied_their_corners(tmp_path, cell, states):
    """Every deck the main build's sign-off ran (build/<cell>/benches)."""
    benches = ROOT / "build" / cell / "benches"
    if not benches.is_dir():
        pytest.fail(f"{benches} is missing: the main build (`make`) must run before the tests")
    r = corners.run(benches, tmp_path)
    assert r["verdict"] == "pass", r["problems"][:5]
    assert r["decks"] >= 5 * 2 + 6 * states


def test_a_missing_specification_fails_with_its_message(tmp_path, monkeypatch):
    """No specification: a failing verdict that says it could not run, never
    a traceback or a pass."""
    fake_benches(tmp_path / "a")
    monkeypatch.setenv("AGIL_SPEC", str(tmp_path / "none.yaml"))
    r = corners.run(tmp_path / "a", tmp_path / "o")
    assert r["verdict"] == "fail" and len(r["problems"]) == 1
    assert r["problems"][0].startswith("could not run: SpecError") and "none.yaml" in r["problems"][0]
    assert json.loads((tmp_path / "o" / "corners.json").read_text())["verdict"] == "fail"
