"""checks/xor.py (spec 5.6): a cell equal to a kit cell on Activ, GatPoly and
Metal1 fails; missing or empty inputs fail."""
import pathlib

import klayout.db as db
import pytest

from checks import xor

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "klayout"


def test_kcase_differs_from_every_kit_cell(kcase_gds, tmp_path):
    r = xor.run(kcase_gds, "kcase", tmp_path)
    assert r["verdict"] == "pass", r["problems"]
    assert r["kit_cells"] > 50 and r["closest"]["cell"].startswith("sg13g2_")


def kit_copy(tmp_path, change=None):
    """The three layers of sg13g2_inv_1, moved away from the origin; change:
    (layer, dt) whose largest shape gets a 20 nm notch at its centre (inside,
    so that the joint bounding box, the comparison's origin, stays)."""
    kit = db.Layout()
    kit.read(str(xor.kit_gds()))
    src = kit.cell("sg13g2_inv_1")
    ly = db.Layout()
    ly.dbu = kit.dbu
    top = ly.create_cell("kcopy")
    for layer, dt in ((1, 0), (5, 0), (8, 0)):
        reg = db.Region(src.begin_shapes_rec(kit.layer(layer, dt))).merged().moved(5000, 7000)
        if (layer, dt) == change:
            pieces = reg.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
            big = max(pieces.each(), key=lambda q: (q.area(), q.bbox().left, q.bbox().bottom))
            c = big.bbox().center()
            reg = reg - db.Region(db.Box(c.x - 10, c.y - 10, c.x + 10, c.y + 10))
        top.shapes(ly.layer(layer, dt)).insert(reg)
    top.shapes(ly.layer(10, 0)).insert(db.Box(0, 0, 1000, 1000))   # other layers do not count
    gds = tmp_path / "kcopy.gds"
    ly.write(str(gds))
    return gds


def test_copy_of_a_kit_cell_fails(tmp_path):
    r = xor.run(kit_copy(tmp_path), "kcopy", tmp_path)
    assert r["verdict"] == "fail"
    assert r["closest"]["cell"] == "sg13g2_inv_1"
    assert "sg13g2_inv_1" in r["problems"][0]


@pytest.mark.parametrize("layer", [(1, 0), (5, 0), (8, 0)])
def test_copy_with_one_shape_changed_differs(tmp_path, layer):
    """One shape of one compared layer changed: no longer equal; the
    closest kit cell is still the inverter, with area on that layer alone."""
    r = xor.run(kit_copy(tmp_path, change=layer), "kcopy", tmp_path)
    assert r["verdict"] == "pass", r["problems"]
    assert r["closest"]["cell"] == "sg13g2_inv_1"
    areas = r["closest"]["xor_um2"]
    name = {(1, 0): "Activ", (5, 0): "GatPoly", (8, 0): "Metal1"}[layer]
    assert areas[name] > 0 and all(v == 0 for k, v in areas.items() if k != name), areas


def test_empty_kit_library_fails(kcase_gds, tmp_path):
    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    r = xor.run(kcase_gds, "kcase", tmp_path, kit=empty)
    assert r["verdict"] == "fail" and "no cells" in r["problems"][0]


def test_missing_inputs_fail(kcase_gds, tmp_path, monkeypatch):
    assert xor.run(tmp_path / "none.gds", "kcase", tmp_path)["verdict"] == "fail"
    assert xor.run(kcase_gds, "kcase", tmp_path, kit=tmp_path / "none.gds")["verdict"] == "fail"
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    r = xor.run(kcase_gds, "kcase", tmp_path)
    assert r["verdict"] == "fail" and "not installed" in r["problems"][0]


def test_a_missing_specification_fails_with_its_message(tmp_path, monkeypatch):
    """No specification (the layer list lives there): a failing verdict
    naming it, never a traceback or a pass."""
    from tests.built import need
    gds = need(ROOT / "build" / "cml_latch" / "cml_latch.gds")
    monkeypatch.setenv("AGIL_SPEC", str(tmp_path / "none.yaml"))
    r = xor.run(gds, "cml_latch", tmp_path / "o")
    assert r["verdict"] == "fail" and any("none.yaml" in p for p in r["problems"]), r["problems"]
