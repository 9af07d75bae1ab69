"""klayout/lef.py and checks/lef.py on the test cell kcase: the committed LEF
(tests/cases/klayout/kcase.lef) equals the regenerated one, and a LEF pin
moved off its shape fails, naming the pin (F9)."""
import pathlib
import subprocess

import pytest

from checks import lef

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "klayout"


def check(gds, committed, out):
    return lef.run("kcase", gds, CASES / "kcase.layout.txt", CASES / "kcase.tmpl", committed, out)


def test_committed_lef_matches(kcase_gds, tmp_path):
    r = check(kcase_gds, CASES / "kcase.lef", tmp_path)
    assert r["verdict"] == "pass", r["problems"]


def test_crlf_only_difference_passes(kcase_gds, tmp_path):
    crlf = tmp_path / "crlf.lef"
    crlf.write_bytes((CASES / "kcase.lef").read_bytes().replace(b"\n", b"\r\n"))
    assert check(kcase_gds, crlf, tmp_path / "out")["verdict"] == "pass"


def test_pin_moved_off_shape_fails(kcase_gds, tmp_path):
    # F9: pin D's rectangle moved 1 um left, off its Metal2 pin shape
    text = (CASES / "kcase.lef").read_text()
    assert "RECT 6.25 3 6.75 3.29 ;" in text
    moved = tmp_path / "moved.lef"
    moved.write_text(text.replace("RECT 6.25 3 6.75 3.29 ;", "RECT 5.25 3 5.75 3.29 ;"))
    problems = lef.pins_on_shapes(moved, kcase_gds, "kcase")
    assert len(problems) == 1 and problems[0].startswith("pin D:")
    assert check(kcase_gds, moved, tmp_path / "out")["verdict"] == "fail"


def test_pin_on_other_nets_shape_fails(kcase_gds, tmp_path):
    text = (CASES / "kcase.lef").read_text()
    moved = tmp_path / "moved.lef"
    moved.write_text(text.replace("RECT 6.25 3 6.75 3.29 ;", "RECT 6.25 5.3 6.75 5.7 ;"))
    problems = lef.pins_on_shapes(moved, kcase_gds, "kcase")
    assert len(problems) == 1 and problems[0].startswith("pin D:")


def test_truncated_lef_fails(kcase_gds, tmp_path):
    text = (CASES / "kcase.lef").read_text()
    cut = tmp_path / "cut.lef"
    cut.write_text(text[: text.index("END D")])
    r = check(kcase_gds, cut, tmp_path / "out")
    assert r["verdict"] == "fail" and any("no END" in p for p in r["problems"])


def test_missing_gds_fails(tmp_path):
    r = check(tmp_path / "none.gds", CASES / "kcase.lef", tmp_path)
    assert r["verdict"] == "fail" and "no GDS" in r["problems"][0]


def test_writer_refuses_unknown_pin(kcase_gds, tmp_path):
    lay = tmp_path / "k.layout.txt"
    lay.write_text((CASES / "kcase.layout.txt").read_text().replace(" D\n", " XIN\n"))
    out = tmp_path / "k.lef"
    p = subprocess.run(["python3", str(ROOT / "klayout" / "lef.py"), "--gds", str(kcase_gds),
                        "--layout", str(lay), "--template", str(CASES / "kcase.tmpl"),
                        "--out", str(out)], capture_output=True, text=True)
    assert p.returncode == 1 and "pin XIN" in p.stderr and not out.exists()


def test_changed_size_line_fails(kcase_gds, tmp_path):
    text = (CASES / "kcase.lef").read_text()
    assert "  SIZE 7.5 BY 14 ;" in text
    for size in ("7.5 BY 14.5", "8 BY 14"):
        bad = tmp_path / f"size{size[0]}.lef"
        bad.write_text(text.replace("  SIZE 7.5 BY 14 ;", f"  SIZE {size} ;"))
        r = check(kcase_gds, bad, tmp_path / f"out{size[0]}")
        assert r["verdict"] == "fail"
        assert any("differs from the regenerated LEF, line 9" in p and "SIZE" in p
                   for p in r["problems"]), r["problems"]


def test_pin_moved_one_grid_step_in_the_regenerated_lef_fails(kcase_gds, tmp_path):
    """The layout's pin D moved one 500 nm grid step down: the committed LEF
    no longer equals the one regenerated from it."""
    lay = tmp_path / "k.layout.txt"
    text = (CASES / "kcase.layout.txt").read_text()
    assert "pin Metal2 6250 3000 6750 3290 D" in text
    lay.write_text(text.replace("pin Metal2 6250 3000 6750 3290 D", "pin Metal2 6250 2500 6750 2790 D"))
    r = lef.run("kcase", kcase_gds, lay, CASES / "kcase.tmpl", CASES / "kcase.lef", tmp_path / "out")
    assert r["verdict"] == "fail"
    assert any("RECT 6.25 3 6.75 3.29" in p and "RECT 6.25 2.5 6.75 2.79" in p for p in r["problems"]), \
        r["problems"]


def test_pin_rect_that_only_overlaps_its_shape_fails(kcase_gds, tmp_path):
    """Pin D's rectangle half on its Metal2 pin shape, half beside it."""
    text = (CASES / "kcase.lef").read_text()
    moved = tmp_path / "half.lef"
    moved.write_text(text.replace("RECT 6.25 3 6.75 3.29 ;", "RECT 6.25 3.1 6.75 3.39 ;"))
    problems = lef.pins_on_shapes(moved, kcase_gds, "kcase")
    assert len(problems) == 1 and problems[0].startswith("pin D:"), problems
    inside = tmp_path / "inside.lef"   # the control: a smaller rectangle wholly on it passes
    inside.write_text(text.replace("RECT 6.25 3 6.75 3.29 ;", "RECT 6.3 3.05 6.7 3.25 ;"))
    assert lef.pins_on_shapes(inside, kcase_gds, "kcase") == []
