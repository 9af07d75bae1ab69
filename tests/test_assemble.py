"""klayout/assemble.py and klayout/array.py on the test cell kcase tests/cases/klayout."""
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from readers.kit import klayout_env

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "klayout"


def klayout(script, **rd):
    cmd = ["klayout", "-zz", "-r", str(ROOT / "klayout" / script)]
    for k, v in rd.items():
        cmd += ["-rd", f"{k}={v}"]
    return subprocess.run(cmd, env=klayout_env(), capture_output=True, text=True)


def test_kcase_assembles(tmp_path):
    gds = tmp_path / "kcase.gds"
    p = klayout("assemble.py", layout=CASES / "kcase.layout.txt", gds=gds)
    assert p.returncode == 0, p.stderr
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("kcase")
    assert sorted(ly.cell(i.cell_index).name for i in top.each_inst()) == ["npn13G2", "ptap1", "rppd"]
    r1 = [i for i in top.each_inst() if ly.cell(i.cell_index).name == "rppd"][0]
    assert r1.trans == db.Trans(db.Trans.M90, 4250, 11000)   # MY, origin at (4250, 11000)
    # MY: the rppd pins (x 20..980 at R0) land at x 3270..4230
    m1 = db.Region(top.begin_shapes_rec(ly.find_layer(8, 0)))
    assert m1.interacting(db.Region(db.Box(3270, 10570, 4230, 10870))).count() > 0
    labels = {s.text.string: (l, s.text.trans.disp.x, s.text.trans.disp.y)
              for l in (8, 10) for s in top.shapes(ly.find_layer(l, 25)).each()}
    assert labels["D"] == (10, 6500, 3145)     # pin centre on Metal2 10/25
    assert labels["VEE"] == (8, 3750, 0)
    pins2 = db.Region(top.shapes(ly.find_layer(10, 2)))
    assert pins2.count() == 2


@pytest.mark.parametrize("name,line", [("bad_keyword", 3), ("bad_box", 2), ("bad_param", 2),
                                       ("bad_order", 1), ("bad_value", 2)])
def test_malformed_line_stops_without_gds(tmp_path, name, line):
    gds = tmp_path / "bad.gds"
    gds.write_text("stale")   # a GDS from an earlier run must not survive
    src = CASES / f"{name}.layout.txt"
    p = klayout("assemble.py", layout=src, gds=gds)
    assert p.returncode != 0
    assert f"{src}:{line}:" in p.stderr
    assert not gds.exists() and not pathlib.Path(str(gds) + ".tmp").exists()


def test_missing_layout_leaves_no_gds(tmp_path):
    gds = tmp_path / "x.gds"
    p = klayout("assemble.py", layout=tmp_path / "none.txt", gds=gds)
    assert p.returncode != 0 and not gds.exists()


def test_pair_array_abuts_like_to_like(tmp_path):
    gds_a = tmp_path / "kcase.gds"
    assert klayout("assemble.py", layout=CASES / "kcase.layout.txt", gds=gds_a).returncode == 0
    lay_b = tmp_path / "kcaseb.layout.txt"
    lay_b.write_text((CASES / "kcase.layout.txt").read_text().replace("cell kcase ", "cell kcaseb "))
    gds_b = tmp_path / "kcaseb.gds"
    assert klayout("assemble.py", layout=lay_b, gds=gds_b).returncode == 0
    out = tmp_path / "pair.gds"
    p = subprocess.run([sys.executable, str(ROOT / "klayout" / "array.py"), "--gds", f"{gds_a},{gds_b}",
                        "--layout", f"{CASES / 'kcase.layout.txt'},{lay_b}", "--out", str(out)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    ly = db.Layout()
    ly.read(str(out))
    top = ly.cell("kcase_kcaseb_pair")
    placed = sorted((ly.cell(i.cell_index).name, str(i.trans)) for i in top.each_inst())
    # row 0: A B; row 1 mirrored about X at 2 * height: B A
    assert placed == [("kcase", "m0 7500,28000"), ("kcase", "r0 0,0"),
                      ("kcaseb", "m0 0,28000"), ("kcaseb", "r0 7500,0")]
    # GND rails (y 13250..14750) of both rows coincide
    gnd = db.Region(top.begin_shapes_rec(ly.find_layer(8, 2))) & db.Region(db.Box(0, 13000, 15000, 15000))
    assert gnd.merged().bbox() == db.Box(0, 13250, 15000, 14750)
