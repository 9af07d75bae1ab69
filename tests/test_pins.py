"""checks/pins.py on the latch: build/cml_latch/cml_latch.gds passes, and
copies of it edited here with klayout.db fail, each naming the label: D_P
moved onto D_N's wire, Q_P and Q_N swapped, a second D_P label, a label in
empty space, a label removed, a label that is no port, and D_P's wire cut
between its label and Q1's base. Unreadable inputs fail with file:line.
The main build (`make`) must have run: its GDS, layout.txt and
footprints.txt are the inputs."""
import json
import pathlib
import subprocess
import sys

import klayout.db as db

from checks import pins
from tests.built import need

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = "cml_latch"
BUILD = ROOT / "build" / CELL
SPICE = ROOT / "cells" / CELL / f"{CELL}.spice"
VERILOG = ROOT / "cells" / CELL / f"{CELL}.v"
LABEL = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
DRAWN = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Via1": (19, 0)}


def check(gds, out, layout=None, footprints=None, cell=CELL, schematic=SPICE, ports=VERILOG):
    return pins.run(gds, cell, schematic, ports, layout or need(BUILD / "layout.txt"),
                    footprints or need(BUILD / "footprints.txt"), out)


def layout_shapes(net, layer):
    """The layout.txt shape boxes of one net on one layer."""
    boxes = []
    for line in need(BUILD / "layout.txt").read_text().splitlines():
        w = line.split()
        if len(w) == 7 and w[0] == "shape" and w[1] == layer and w[6] == net:
            boxes.append(db.Box(*(int(v) for v in w[2:6])))
    assert boxes, f"layout.txt has no {layer} shape of {net}"
    return boxes


def built():
    """The built GDS, read: (layout, top cell)."""
    ly = db.Layout()
    ly.read(str(need(BUILD / f"{CELL}.gds")))
    return ly, ly.cell(CELL)


def edited(tmp_path, edit):
    """A copy of the built GDS with edit(layout, top) applied."""
    ly, top = built()
    edit(ly, top)
    out = tmp_path / f"{CELL}.gds"
    ly.write(str(out))
    return out


def label(ly, top, name):
    """(shapes, shape) of the one top-level label called name."""
    found = []
    for layer, (ln, dt) in LABEL.items():
        li = ly.find_layer(ln, dt)
        if li is None:
            continue
        found += [(top.shapes(li), s) for s in top.shapes(li).each()
                  if s.is_text() and s.text.string == name]
    assert len(found) == 1, f"{name}: {len(found)} labels in the built GDS"
    return found[0]


def move(ly, top, name, point):
    shapes, s = label(ly, top, name)
    shapes.replace(s, db.Text(name, db.Trans(point)))


def add(ly, top, name, layer, point):
    top.shapes(ly.layer(*LABEL[layer])).insert(db.Text(name, db.Trans(point)))


def failing(r, *words):
    """The problems that hold every word; the result must have failed."""
    assert r["verdict"] == "fail", r
    hits = [p for p in r["problems"] if all(w in p for w in words)]
    assert hits, r["problems"]
    return hits


def test_built_latch_passes(tmp_path):
    r = check(need(BUILD / f"{CELL}.gds"), tmp_path)
    assert r["verdict"] == "pass", r["problems"]
    assert r["gate"] == "pin labels" and r["problems"] == []
    assert sorted(r["labels"]) == sorted(pins.read_ports(VERILOG))
    assert "(Q1.B)" in r["labels"]["D_P"] and "(Q2.B)" in r["labels"]["D_N"]
    assert "Q1.C" in r["labels"]["Q_N"] and "RL1.1" in r["labels"]["Q_N"]
    assert json.loads((tmp_path / "pins.json").read_text()) == r


def test_cli_passes_and_fails(tmp_path):
    base = [sys.executable, "-m", "checks.pins", "--cell", CELL, "--schematic", str(SPICE),
            "--ports", str(VERILOG), "--layout", str(need(BUILD / "layout.txt")),
            "--footprints", str(need(BUILD / "footprints.txt"))]
    p = subprocess.run(base + ["--gds", str(need(BUILD / f"{CELL}.gds")), "--out-dir",
                               str(tmp_path / "ok")], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0 and p.stdout.startswith(f"pins {CELL}: PASS"), p.stdout + p.stderr
    assert (tmp_path / "ok" / "pins.json").is_file()
    p = subprocess.run(base + ["--gds", str(tmp_path / "none.gds"), "--out-dir",
                               str(tmp_path / "bad")], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 1 and f"pins {CELL}: FAIL" in p.stdout and "no GDS" in p.stdout
    assert json.loads((tmp_path / "bad" / "pins.json").read_text())["verdict"] == "fail"


def test_label_moved_onto_other_nets_wire_fails(tmp_path):
    # D_P's label onto a D_N Metal2 wire away from D_N's own label
    wire = layout_shapes("D_N", "Metal2")[0]
    point = wire.center()
    gds = edited(tmp_path, lambda ly, top: move(ly, top, "D_P", point))
    r = check(gds, tmp_path / "out")
    failing(r, "carries labels D_N and D_P")
    failing(r, "label D_P", "terminal Q1.B of net D_P")
    failing(r, "label D_P", "also holds terminal Q2.B of net D_N")


def test_q_labels_swapped_fails(tmp_path):
    def swap(ly, top):
        (sp, p), (sn, n) = label(ly, top, "Q_P"), label(ly, top, "Q_N")
        tp, tn = p.text.trans, n.text.trans
        sp.replace(p, db.Text("Q_P", tn))
        sn.replace(n, db.Text("Q_N", tp))
    r = check(edited(tmp_path, swap), tmp_path / "out")
    failing(r, "label Q_P", "terminal Q2.C of net Q_P")
    failing(r, "label Q_N", "terminal Q1.C of net Q_N")
    failing(r, "label Q_P", "also holds terminal RL1.1 of net Q_N")


def test_second_label_on_own_net_fails_as_duplicated(tmp_path):
    # a D_P Metal2 shape that does not hold the label already
    ly, top = built()   # kept alive while its shapes are read
    _s, lab = label(ly, top, "D_P")
    spot = next(b.center() for b in layout_shapes("D_P", "Metal2")
                if not b.contains(lab.text.trans.disp))
    r = check(edited(tmp_path, lambda ly, top: add(ly, top, "D_P", "Metal2", spot)),
              tmp_path / "out")
    hits = failing(r, "label D_P: duplicated, 2 labels")
    assert len(hits) == 1
    # both labels are on D_P's own net: rules 1, 3 and 4 have nothing to say
    assert r["problems"] == hits, r["problems"]


def test_label_in_empty_space_fails(tmp_path):
    ly, top = built()
    metal2 = db.Region(top.begin_shapes_rec(ly.find_layer(*DRAWN["Metal2"])))
    # the first spot of a 500 nm grid, row by row from the bottom, with no
    # Metal2 within 1 um: empty space in the built GDS
    box = top.bbox()
    point = next(db.Point(x, y) for y in range(box.bottom + 1000, box.top, 500)
                 for x in range(box.left + 1000, box.right, 500)
                 if not metal2.interacting(db.Region(db.Box(x, y, x, y).enlarged(1000, 1000))))
    r = check(edited(tmp_path, lambda ly, top: move(ly, top, "D_P", point)), tmp_path / "out")
    failing(r, f"label D_P (Metal2 at {point.x / 1000:g} {point.y / 1000:g} um): on no Metal2 shape")
    assert "no net" in r["labels"]["D_P"]


def test_label_removed_fails(tmp_path):
    def remove(ly, top):
        shapes, s = label(ly, top, "CLK_N")
        shapes.erase(s)
    r = check(edited(tmp_path, remove), tmp_path / "out")
    assert failing(r, "port CLK_N: no label") == r["problems"]


def test_label_not_in_interface_fails(tmp_path):
    # an extra label on the internal net ED
    spot = layout_shapes("ED", "Metal2")[0].center()
    r = check(edited(tmp_path, lambda ly, top: add(ly, top, "SCAN", "Metal2", spot)),
              tmp_path / "out")
    failing(r, "label SCAN", "not a port of the interface")


def test_wire_cut_between_label_and_terminal_fails(tmp_path):
    # a 200 nm gap across D_P's vertical Metal1 run, between its Via1 (label
    # side) and Q1's base bar
    run = db.Box(11900, 9900, 12100, 11600)
    assert run in layout_shapes("D_P", "Metal1")
    gap = db.Box(11800, 10400, 12200, 10600)
    for net in ("D_N", "ED", "Q_N", "Q_P", "CLK_P", "EH", "ET"):
        try:
            others = layout_shapes(net, "Metal1")
        except AssertionError:
            continue
        assert not any(b.overlaps(gap) for b in others), f"the gap would cut {net} too"

    def cut(ly, top):
        li = ly.find_layer(*DRAWN["Metal1"])
        metal1 = db.Region(top.shapes(li))
        top.shapes(li).clear()
        top.shapes(li).insert(metal1 - db.Region(gap))
    r = check(edited(tmp_path, cut), tmp_path / "out")
    failing(r, "label D_P", "terminal Q1.B of net D_P", "is on cml_latch net")
    assert "no device terminal" in r["labels"]["D_P"]


def test_inst_not_in_gds_fails(tmp_path):
    text = need(BUILD / "layout.txt").read_text()
    assert "inst Q1 npn13G2 11250 13000 R0 " in text
    moved = tmp_path / "layout.txt"
    moved.write_text(text.replace("inst Q1 npn13G2 11250 13000 R0 ", "inst Q1 npn13G2 11250 13000 MY "))
    r = check(need(BUILD / f"{CELL}.gds"), tmp_path / "out", layout=moved)
    failing(r, f"{moved}:", "inst Q1 npn13G2 at 11250 13000 MY", "no such instance")


def test_missing_inputs_fail(tmp_path):
    gds = need(BUILD / f"{CELL}.gds")
    r = check(tmp_path / "none.gds", tmp_path / "a")
    assert r["verdict"] == "fail" and r["problems"] == [f"{tmp_path / 'none.gds'}: no GDS"]
    r = check(gds, tmp_path / "b", cell="nocell")
    assert r["verdict"] == "fail" and "no .subckt nocell" in r["problems"][0]
    r = check(gds, tmp_path / "c", layout=tmp_path / "none.txt")
    assert r["verdict"] == "fail" and "no layout.txt" in r["problems"][0]
    r = check(gds, tmp_path / "d", footprints=tmp_path / "none.txt")
    assert r["verdict"] == "fail" and "no footprints.txt" in r["problems"][0]
    r = check(gds, tmp_path / "e", ports=tmp_path / "none.v")
    assert r["verdict"] == "fail" and "no interface" in r["problems"][0]
    for d in "abcde":
        assert json.loads((tmp_path / d / "pins.json").read_text())["verdict"] == "fail"


def test_garbled_lines_fail_with_file_and_line(tmp_path):
    gds = need(BUILD / f"{CELL}.gds")
    lines = need(BUILD / "footprints.txt").read_text().splitlines()
    no = next(i for i, l in enumerate(lines, 1) if l.startswith("term B "))
    lines[no - 1] = lines[no - 1].replace("-975", "-97x5", 1)
    fp = tmp_path / "footprints.txt"
    fp.write_text("\n".join(lines) + "\n")
    r = check(gds, tmp_path / "a", footprints=fp)
    assert r["verdict"] == "fail" and r["problems"][0].startswith(f"{fp}:{no}: "), r["problems"]

    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:no - 2]) + "\n")   # no 'end': truncated
    r = check(gds, tmp_path / "b", footprints=cut)
    assert r["verdict"] == "fail" and "has no 'end'" in r["problems"][0]

    lay = need(BUILD / "layout.txt").read_text().splitlines()
    no = next(i for i, l in enumerate(lay, 1) if l.startswith("inst Q2 "))
    lay[no - 1] = lay[no - 1].replace(" MY ", " R90 ")
    bad = tmp_path / "layout.txt"
    bad.write_text("\n".join(lay) + "\n")
    r = check(gds, tmp_path / "c", layout=bad)
    assert r["verdict"] == "fail" and r["problems"][0].startswith(f"{bad}:{no}: "), r["problems"]

    sch = tmp_path / "s.spice"
    sch.write_text(SPICE.read_text().replace("Q5 ED CLK_P ET sub! npn13G2", "Q5 ED CLK_P ET sub! npn99"))
    r = check(gds, tmp_path / "d", schematic=sch)
    assert r["verdict"] == "fail" and r["problems"][0].startswith(f"{sch}:"), r["problems"]


def test_schematic_device_without_inst_fails(tmp_path):
    lay = [l for l in need(BUILD / "layout.txt").read_text().splitlines()
           if not l.startswith("inst RT ")]
    bad = tmp_path / "layout.txt"
    bad.write_text("\n".join(lay) + "\n")
    r = check(need(BUILD / f"{CELL}.gds"), tmp_path / "out", layout=bad)
    failing(r, "RT: no inst line in")


def test_top_cell_emptied_fails(tmp_path):
    # every top-level shape and label removed: the device metal is left alone
    def empty(ly, top):
        for li in ly.layer_indexes():
            top.shapes(li).clear()
    r = check(edited(tmp_path, empty), tmp_path / "out")
    for port in pins.read_ports(VERILOG):
        failing(r, f"port {port}: no label")
