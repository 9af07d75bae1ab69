"""The abutment array of the latch: klayout/array.py builds it from the
cell's GDS as written (no PCell re-evaluation), and it passes the kit's DRC
and the array LVS of checks/lvs.py; the deliberate test bug
tests/faults/array_via_removed.patch (Via1s erased inside Q7's PCell cell,
the PCell context kept) makes the array fail the array LVS.

The main build (`make`) must have run: build/cml_latch/cml_latch.gds and
layout.txt are the inputs.
"""
import importlib.util
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from checks import drc, lvs
from readers import netlist
from readers.kit import klayout_env, klayout_tech
from tests.built import need, patched_copy

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = "cml_latch"
TOP = f"{CELL}_array"
BUILD = ROOT / "build" / CELL
SPICE = ROOT / "cells" / CELL / f"{CELL}.spice"
PATCH = ROOT / "tests" / "faults" / "array_via_removed.patch"
VIA1 = (19, 0)


def make_array(src, gds, layout, out, python=sys.executable, env=None):
    """Run `src`/klayout/array.py in plain Python; the finished process."""
    return subprocess.run([python, str(src / "klayout" / "array.py"), "--gds", str(gds),
                           "--layout", str(layout), "--out", str(out)],
                          capture_output=True, text=True, env=env)


def via1_per_cell(gds):
    """{cell name: (Via1 shapes, qualified name)}, the GDS read in plain Python."""
    ly = db.Layout()
    ly.read(str(gds))
    li = ly.find_layer(*VIA1)
    return {c.name: (c.shapes(li).size() if li is not None else 0, c.qname())
            for c in ly.each_cell()}


def via1_with_kit_library(gds, tmp_path):
    """{cell name: Via1 shapes} of the GDS read by `klayout -zz` with the kit's
    PCell library loaded (KLayout evaluates the PCells of the file again)."""
    probe = tmp_path / "probe.py"
    probe.write_text("import pya\nly = pya.Layout()\nly.read(gds)\nli = ly.find_layer(19, 0)\n"
                     "for c in ly.each_cell():\n"
                     "    print('via1', c.name, c.shapes(li).size() if li is not None else 0)\n")
    p = subprocess.run(["klayout", "-zz", "-r", str(probe), "-rd", f"gds={gds}"],
                       env=klayout_env(), capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    return {w[1]: int(w[2]) for w in (l.split() for l in p.stdout.splitlines())
            if len(w) == 3 and w[0] == "via1"}


# ---- how the array is built

def test_array_holds_the_cell_gds_as_written(tmp_path):
    gds = need(BUILD / f"{CELL}.gds")
    out = tmp_path / f"{TOP}.gds"
    p = make_array(ROOT, gds, need(BUILD / "layout.txt"), out)
    assert p.returncode == 0, p.stderr
    assert f"array top cell: {TOP}" in p.stdout
    ly = db.Layout()
    ly.read(str(out))
    assert [c.name for c in ly.each_cell() if c.is_proxy()] == []   # no context to re-evaluate
    top = ly.cell(TOP)
    w, h = 30000, 21000
    assert sorted(str(i.trans) for i in top.each_inst()) == \
        sorted(["r0 0,0", f"r0 {w},0", f"m0 0,{2 * h}", f"m0 {w},{2 * h}"])
    # the kit library loaded makes no difference to the array: nothing in it is a PCell
    cell_v1 = {n: v for n, (v, _) in via1_per_cell(gds).items()}
    array_v1 = via1_with_kit_library(out, tmp_path)
    assert {n: array_v1[n] for n in cell_v1} == cell_v1


def test_array_refuses_a_read_that_re_evaluates(tmp_path):
    """With the kit's PCell library registered in the process, reading the
    cell GDS evaluates its PCells again: array.py stops, writes nothing."""
    kit = klayout_tech() / "python"
    out = tmp_path / "x.gds"
    code = ("import runpy, sys\n"
            f"sys.path += [{str(kit)!r}, {str(kit / 'pycell4klayout-api' / 'source' / 'python')!r}]\n"
            "import sg13g2_pycell_lib\n"
            f"sys.argv = ['array.py', '--gds', {str(need(BUILD / f'{CELL}.gds'))!r}, '--layout', "
            f"{str(BUILD / 'layout.txt')!r}, '--out', {str(out)!r}]\n"
            f"runpy.run_path({str(ROOT / 'klayout' / 'array.py')!r}, run_name='__main__')\n")
    p = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
    assert p.returncode == 1, p.stdout + p.stderr
    assert "was re-evaluated from a registered library" in p.stderr
    assert not out.exists()


def test_self_check_catches_a_shape_that_differs(tmp_path, monkeypatch):
    """The array's cells must XOR to nothing against the cell GDS: a copy that
    loses one Via1 fails the self-check and leaves no array behind."""
    monkeypatch.setattr(sys, "path", list(sys.path))   # array.py puts klayout/ first; undone after
    spec = importlib.util.spec_from_file_location("agil_array", ROOT / "klayout" / "array.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    real = mod.copy_static

    def lossy(target, src, cell, done=None, top_name=None):
        new = real(target, src, cell, done, top_name)
        if new.name.startswith("npn13G2"):
            shapes = new.shapes(target.layer(*VIA1))
            if not shapes.is_empty():
                shapes.erase(next(iter(shapes.each())))
        return new
    monkeypatch.setattr(mod, "copy_static", lossy)
    out = tmp_path / "x.gds"
    with pytest.raises(mod.ArrayError, match="self-check failed: .*layer 19/0 differs"):
        mod.main(["--gds", str(need(BUILD / f"{CELL}.gds")), "--layout", str(BUILD / "layout.txt"),
                  "--out", str(out)])
    assert not out.exists()


def test_array_errors_exit_1_without_output(tmp_path):
    out = tmp_path / "x.gds"
    out.write_text("stale")
    p = make_array(ROOT, tmp_path / "none.gds", need(BUILD / "layout.txt"), out)
    assert p.returncode == 1 and "none.gds: no such file" in p.stderr and not out.exists()
    p = subprocess.run([sys.executable, str(ROOT / "klayout" / "array.py"), "--gds", "x.gds"],
                       capture_output=True, text=True)
    assert p.returncode == 1 and "--layout" in p.stderr


# ---- the array schematic

def test_array_schematic_joins_the_rails_and_one_substrate(tmp_path):
    sch = tmp_path / f"{TOP}.spice"
    lvs.write_array_schematic(SPICE, CELL, TOP, lvs.TEMPLATE, sch)
    top = netlist.one(sch, TOP)
    cell = netlist.one(SPICE, CELL)
    assert top.ports == []                       # the array has no top-level labels
    assert len(top.devices) == 4 * len(cell.devices)
    by_net = {}
    for d in top.devices:
        for n in d.nodes:
            by_net.setdefault(n, set()).add(d.name.rsplit("_", 1)[1])
    # GND: the top-edge rails of both rows coincide; VEE and VB: one net a row
    assert by_net["GND"] == {"r0c0", "r0c1", "r1c0", "r1c1"}
    for r in (0, 1):
        assert by_net[f"VEE_row{r}"] == by_net[f"VB_row{r}"] == {f"r{r}c0", f"r{r}c1"}
    assert "VEE" not in by_net and "VB" not in by_net
    # the substrate: one net, every device's substrate terminal
    assert by_net["sub!"] == {"r0c0", "r0c1", "r1c0", "r1c1"}
    assert all(d.nodes[-1] == "sub!" for d in top.devices)
    # signal and inner nets stay inside their instance
    assert by_net["r1c0_Q_P"] == {"r1c0"} and by_net["r0c1_ES"] == {"r0c1"}


# ---- the real array: kit DRC and the array LVS

def test_real_latch_array_passes_drc_and_lvs(tmp_path, monkeypatch):
    out = tmp_path / f"{TOP}.gds"
    p = make_array(ROOT, need(BUILD / f"{CELL}.gds"), need(BUILD / "layout.txt"), out)
    assert p.returncode == 0, p.stderr
    d = drc.run(out, TOP, tmp_path / "drc", threads=1)
    assert d["verdict"] == "pass" and d["items"] == 0, d["problems"]
    r = lvs.run_array(out, TOP, SPICE, CELL, tmp_path / "lvs")
    assert r["gate"] == "LVS array" and r["verdict"] == "pass", r["problems"]
    assert (tmp_path / "lvs" / "lvs.json").is_file()
    # the control: a schematic with the VEE rails of both rows joined (as if the
    # bottom edge were where the rows meet) must not match this array
    monkeypatch.setattr(lvs, "ARRAY_RAILS", (("GND", "slice_height"), ("VEE", "slice_height"),
                                             ("VB", "vb_y")))
    bad = lvs.run_array(out, TOP, SPICE, CELL, tmp_path / "lvs_vee_joined")
    assert bad["verdict"] == "fail"
    assert any("netlists don't match" in p for p in bad["problems"]), bad["problems"]


def test_array_lvs_that_cannot_run_fails(tmp_path):
    r = lvs.run_array(tmp_path / "none.gds", TOP, SPICE, CELL, tmp_path / "lvs")
    assert r["verdict"] == "fail" and "no array GDS" in r["problems"][0]
    r = lvs.run_array(need(BUILD / f"{CELL}.gds"), TOP, SPICE, CELL, tmp_path / "lvs2",
                      template=tmp_path / "none.tmpl")
    assert r["verdict"] == "fail" and "no template" in r["problems"][0]


# ---- the deliberate test bug: Via1s erased inside Q7's PCell cell

def test_via_fault_inside_a_pcell_fails_the_array_lvs(tmp_path):
    src = patched_copy(tmp_path, PATCH, "array")
    gds = tmp_path / f"{CELL}.gds"
    a = subprocess.run(["klayout", "-zz", "-r", str(src / "klayout" / "assemble.py"),
                        "-rd", f"layout={need(BUILD / 'layout.txt')}", "-rd", f"gds={gds}"],
                       env=klayout_env(), capture_output=True, text=True)
    assert a.returncode == 0 and gds.is_file(), a.stdout + a.stderr

    # the fault as written: Q7's Nx=2 variant holds 8 of its 16 Via1s and keeps
    # its PCell context; read with the kit library, the PCell brings all 16 back
    written = via1_per_cell(gds)
    evaluated = via1_with_kit_library(gds, tmp_path)
    nx2 = [n for n in written if n.startswith("npn13G2") and evaluated[n] == 16]
    assert len(nx2) == 1, (written, evaluated)
    assert written[nx2[0]][0] == 8 and "SG13_dev.npn13G2" in written[nx2[0]][1], written
    assert {n: v for n, (v, _) in written.items() if n not in nx2} == \
        {n: v for n, v in evaluated.items() if n not in nx2}   # nothing else differs

    # the array of the copy's own array.py holds the GDS as written
    out = tmp_path / "array" / f"{TOP}.gds"
    out.parent.mkdir()
    p = make_array(src, gds, BUILD / "layout.txt", out)
    assert p.returncode == 0, p.stderr
    assert via1_per_cell(out)[nx2[0]][0] == 8

    # DRC sees nothing wrong: a via left out breaks no rule
    d = drc.run(out, TOP, tmp_path / "drc", threads=1)
    assert d["verdict"] == "pass" and d["items"] == 0, d["problems"]

    # LVS fails: each Q7's emitter is on a net of its own, cut off from ES
    r = lvs.run_array(out, TOP, SPICE, CELL, tmp_path / "lvs")
    assert r["verdict"] == "fail"
    assert any("netlists don't match" in p for p in r["problems"]), r["problems"]
    said = r.get("mismatches", [])
    assert {f"device NPN13G2 Q7_r{i}c{j} (schematic): mismatch" for i in (0, 1) for j in (0, 1)} \
        <= set(said), said
    data = db.LayoutVsSchematic()
    data.read(str(tmp_path / "lvs" / f"{TOP}.lvsdb"))
    emitters = []
    for c in data.netlist().each_circuit():
        for dev in c.each_device():
            if dev.device_class().name.upper() == "NPN13G2" and round(dev.parameter("Nx")) == 2:
                e = dev.net_for_terminal("E")
                emitters.append(sum(1 for _ in e.each_terminal()) if e else 0)
    assert emitters == [1, 1, 1, 1], emitters   # nothing but the emitter itself on its net


def test_one_via1_erased_inside_a_pcell_stays_erased_in_the_array(tmp_path):
    """The hole itself, with one Via1: erased from Q7's PCell cell of the
    cell GDS (its context kept, written by klayout -zz with the kit library),
    it comes back when the kit library reads the file, and stays erased in
    the array. One Via1 of a finger of eight changes no connectivity and
    breaks no rule, so no DRC or LVS can see it; the array must still hold
    the GDS as written."""
    gds = tmp_path / f"{CELL}.gds"
    edit = tmp_path / "edit.py"
    edit.write_text("import pya\nly = pya.Layout()\nly.read(src)\nli = ly.find_layer(19, 0)\n"
                    "c = [c for c in ly.each_cell() if c.name.startswith('npn13G2') and "
                    "c.shapes(li).size() == 16][0]\n"
                    "c.shapes(li).erase(next(iter(c.shapes(li).each())))\n"
                    "assert c.is_pcell_variant()\nprint('edited', c.name)\nly.write(out)\n")
    p = subprocess.run(["klayout", "-zz", "-r", str(edit), "-rd", f"src={need(BUILD / f'{CELL}.gds')}",
                        "-rd", f"out={gds}"], env=klayout_env(), capture_output=True, text=True)
    assert p.returncode == 0 and "edited" in p.stdout, p.stdout + p.stderr
    name = p.stdout.split("edited")[1].split()[0]
    assert via1_per_cell(gds)[name][0] == 15 and via1_with_kit_library(gds, tmp_path)[name] == 16
    out = tmp_path / f"{TOP}.gds"
    a = make_array(ROOT, gds, need(BUILD / "layout.txt"), out)
    assert a.returncode == 0, a.stderr
    assert via1_per_cell(out)[name][0] == 15 and via1_with_kit_library(out, tmp_path)[name] == 15
