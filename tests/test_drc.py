"""checks/drc.py: the verdict reader on run dirs made up by the tests, and a few real
runs of the kit's run_drc.py on the test cell kcase."""
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from checks import drc, signoff
from readers.kit import klayout_env

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "klayout"
DONE = "... | INFO | Total DRC Run time: 10.73 seconds\n"


def fake_run(tmp_path, lyrdb, output=DONE):
    """A run dir as run_drc.py leaves it for k.gds / top kcase."""
    if lyrdb is not None:
        shutil.copy(CASES / lyrdb, tmp_path / "k_kcase_full.lyrdb")
    for deck in drc.decks(True):
        (tmp_path / f"k_kcase_{deck}.log").write_text("... KLayout DRC run completed in 3 seconds\n")
    return drc.judge(tmp_path, "k.gds", "kcase", 0, output)


def test_zero_items_pass(tmp_path):
    problems, per_file, total = fake_run(tmp_path, "clean_report.xml")
    assert problems == [] and total == 0


def test_one_item_in_one_category_fails(tmp_path):
    problems, per_file, total = fake_run(tmp_path, "one_item_report.xml")
    assert total == 1 and per_file["k_kcase_full.lyrdb"]["rules"] == {"M1.b": 1}
    assert problems


def test_truncated_lyrdb_fails(tmp_path):
    text = (CASES / "clean_report.xml").read_text()
    (tmp_path / "k_kcase_full.lyrdb").write_text(text[: len(text) // 2])
    problems, _, _ = fake_run(tmp_path, None)
    assert any("not a readable report database" in p for p in problems)


def test_garbled_lyrdb_fails(tmp_path):
    (tmp_path / "k_kcase_full.lyrdb").write_text("<report-database><items/></report-database>")
    problems, _, _ = fake_run(tmp_path, None)
    assert any("no <categories>" in p for p in problems)


def test_missing_lyrdb_fails(tmp_path):
    problems, _, _ = fake_run(tmp_path, None)
    assert any("expected report database missing" in p for p in problems)


def test_unfinished_run_fails(tmp_path):
    problems, _, _ = fake_run(tmp_path, "clean_report.xml", output="Traceback (most recent call last):\n")
    assert any("did not finish" in p for p in problems)


def test_missing_deck_log_fails(tmp_path):
    shutil.copy(CASES / "clean_report.xml", tmp_path / "k_kcase_full.lyrdb")
    (tmp_path / "k_kcase_main.log").write_text("completed in 3 seconds\n")
    problems, _, _ = drc.judge(tmp_path, "k.gds", "kcase", 0, DONE)
    assert any("sg13g2_maximal" in p for p in problems)


def test_missing_gds_fails(tmp_path):
    r = drc.run(tmp_path / "none.gds", "kcase", tmp_path / "run")
    assert r["verdict"] == "fail" and "no GDS" in r["problems"][0]


def test_no_kit_fails(tmp_path, monkeypatch):
    gds = tmp_path / "k.gds"
    gds.write_bytes(b"")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    r = drc.run(gds, "kcase", tmp_path / "run")
    assert r["verdict"] == "fail" and "not installed" in r["problems"][0]


# ---- real runs of the kit's deck
def test_kit_drc_kcase_passes(kcase_gds, tmp_path):
    r = drc.run(kcase_gds, "kcase", tmp_path)
    assert r["verdict"] == "pass", r["problems"]
    assert r["reports"]["kcase_kcase_full.lyrdb"]["categories"] > 100   # main + maximal decks


def test_kit_drc_array_passes(kcase_gds, tmp_path):
    out = tmp_path / "karr.gds"
    subprocess.run([sys.executable, str(ROOT / "klayout" / "array.py"), "--gds", str(kcase_gds),
                    "--layout", str(CASES / "kcase.layout.txt"), "--out", str(out)], check=True)
    r = drc.run(out, "kcase_array", tmp_path / "run")
    assert r["verdict"] == "pass", r["problems"]


def test_kit_drc_spacing_cut_fails(kcase_gds, tmp_path):
    # F6-like: two Metal1 boxes 100 nm apart (M1.b is 180 nm)
    ly = db.Layout()
    ly.read(str(kcase_gds))
    m1 = ly.layer(8, 0)
    ly.cell("kcase").shapes(m1).insert(db.Box(5000, 9000, 5300, 10000))
    ly.cell("kcase").shapes(m1).insert(db.Box(5400, 9000, 5700, 10000))
    bad = tmp_path / "kbad.gds"
    ly.write(str(bad))
    r = drc.run(bad, "kcase", tmp_path / "run")
    assert r["verdict"] == "fail" and r["rules"] == {"M1.b": 1}
    # the sign-off row names the rule that fired and its count
    row = signoff.verdicts("DRC cell", r, 1)[0]
    assert row["verdict"] == "fail" and "rules fired: M1.b 1" in row["reason"], row
