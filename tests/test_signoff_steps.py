"""Every step of checks/signoff.Signoff run as the product calls it: its
own arguments, the real gate CLIs, kit runs and benches (no stub), on a
copy of the main build's cml_latch folder. Each step must return exactly
the rows it owns, passing; together they are every row required("cml_latch")
names. And the main build's signoff.json must hold every required row."""
import json
import shutil

import pytest

from checks import signoff
from tests.built import ROOT, need

CELL = "cml_latch"
INPUTS = [f"{CELL}.gds", "layout.txt", "footprints.txt", "match.txt", "currents/currents.txt"]
# step method -> the rows it owns, in order
LAYOUT_STEPS = [
    ("drc_cell", ["DRC cell"]),
    ("array", signoff.array_gates(CELL, CELL)),
    ("lvs", ["LVS"]),
    ("pins", ["pin labels"]),
    ("lef", ["LEF"]),
    ("xor", ["kit XOR"]),
    ("match_drawn", ["match (drawn)"]),
    ("match_router", ["match (router)"]),
    ("em", ["electromigration"]),
]
LATER_STEPS = [
    ("extraction", ["extraction"]),
    ("run_benches", ["DC proof", "function (typical)", "function (slow)", "swing"]),
    ("corners", ["corners applied"]),
]


def copy_cell(tmp_path):
    build = tmp_path / "build" / CELL
    for f in INPUTS:
        (build / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(need(ROOT / "build" / CELL / f), build / f)
    return build


def test_the_steps_here_own_every_required_row():
    owned = [n for _, names in LAYOUT_STEPS + LATER_STEPS for n in names]
    assert sorted(owned) == sorted(signoff.required(CELL))


@pytest.mark.parametrize("method, names", LAYOUT_STEPS, ids=[m for m, _ in LAYOUT_STEPS])
def test_each_layout_step_as_the_product_calls_it(tmp_path, method, names):
    s = signoff.Signoff(CELL, copy_cell(tmp_path), 2)
    rows = getattr(s, method)()
    assert [r["name"] for r in rows] == names
    assert all(r["verdict"] == "pass" for r in rows), rows


def test_extraction_benches_and_corners_as_the_product_calls_them(tmp_path):
    """In the product's order: the benches read the extraction's netlist,
    the corners step the benches' decks."""
    s = signoff.Signoff(CELL, copy_cell(tmp_path), 2)
    s.figures, s.judged = [], {}
    for method, names in LATER_STEPS:
        rows = getattr(s, method)()
        assert sorted(r["name"] for r in rows) == sorted(names), method
        assert all(r["verdict"] == "pass" for r in rows), (method, rows)
    assert s.figures and all(f["verdict"] in ("met", "unmet") for f in s.figures)


@pytest.mark.parametrize("cell", ["cml_latch", "cml_dff"])
def test_the_built_signoff_holds_every_required_row_passing(cell):
    data = json.loads(need(ROOT / "build" / cell / "signoff.json").read_text())
    rows = {g["name"]: g["verdict"] for g in data["gates"]}
    missing = [n for n in signoff.required(cell) if n not in rows]
    assert not missing, f"signoff.json of {cell} lacks the required rows {missing}"
    assert data["verdict"] == "pass" and all(v == "pass" for v in rows.values()), rows
