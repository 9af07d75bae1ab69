"""The block of specification 6.2 (checks/block.py, blocks/): the built
block's gates, and each gate failing loudly, with cases just past its
limit on each side. The route step's failures come from
tests/cases/block/openroad_standin.py, put in openroad's place."""
import json
import pathlib
import re
import shutil

import pytest

from checks import block, cells, match
from readers import lefdef, verilog
from tests.built import FAULTS, need, patched_copy

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
BUILD = ROOT / "build" / "block"
STANDIN = CASES / "openroad_standin.py"
TOP = block.TOP


# ---------------------------------------------------------------- the built block

def test_the_built_block_passes_every_gate():
    data = json.loads(need(BUILD / "signoff.json").read_text())
    rows = {g["name"]: g for g in data["gates"]}
    assert set(block.REQUIRED) <= set(rows), sorted(rows)
    assert all(g["verdict"] == "pass" for g in data["gates"]), \
        [g for g in data["gates"] if g["verdict"] != "pass"]
    assert data["drc"]["items"] == 0
    assert data["route"]["wire_um"] > 0 and data["route"]["utilisation_pct"] > 0


def test_the_block_uses_every_built_cell():
    mod = verilog.read_structural(block.VERILOG)
    assert {m for m, *_r in mod.instances} == set(cells.CELLS)
    assert block.netlist_problems(mod) == []


def test_the_makefile_builds_the_block_after_every_cell():
    text = (ROOT / "Makefile").read_text()
    assert "$(foreach c,$(CELLS),lef/$(c).lef $(BUILD)/$(c)/signoff.ok)" in text
    for step in ("route", "merge", "signoff"):
        assert f"$(call TIMED,block,{step})" in text
    assert re.search(r"^all: setup cells .*block$", text, re.M)


# ---------------------------------------------------------------- site LEF

def test_site_lef_is_the_templates(tmp_path):
    assert block.site_gate()["verdict"] == "pass"
    tmpl = tmp_path / "slice.tmpl"
    tmpl.write_text(re.sub(r"^grid\s+500", "grid 600", block.TEMPLATE.read_text(), flags=re.M))
    r = block.site_gate(template=tmpl)
    assert r["verdict"] == "fail" and "SIZE 0.5 BY 21" in r["reason"], r


def test_site_lef_missing_fails(tmp_path):
    r = block.site_gate(site=tmp_path / "none.lef")
    assert r["verdict"] == "fail" and "missing" in r["reason"]


# ---------------------------------------------------------------- netlist

def module(tmp_path, text):
    p = tmp_path / "b.v"
    p.write_text(text)
    return verilog.read_structural(p)


def the_block():
    return block.VERILOG.read_text()


def test_netlist_without_a_built_cell_fails(tmp_path):
    text = re.sub(r"cml_latch u_lock.*?;", "", the_block(), flags=re.S)
    text = text.replace(".D_P(DIV_N)", ".D_P(S_P)").replace(".D_N(DIV_P)", ".D_N(S_N)")
    problems = block.netlist_problems(module(tmp_path, text))
    assert "built cell cml_latch is not in the block" in problems


def test_netlist_with_an_open_pin_fails(tmp_path):
    text = the_block().replace(".VB(VB), .GND(GND), .VEE(VEE));\n  cml_dff u_div",
                               ".GND(GND), .VEE(VEE));\n  cml_dff u_div")
    problems = block.netlist_problems(module(tmp_path, text))
    assert any("u_lock.VB is not connected" in p for p in problems), problems


def test_netlist_with_a_dangling_net_fails(tmp_path):
    text = the_block().replace(".Q_P(Q_P)", ".Q_P(X_P)").replace("wire S_P, S_N;", "wire S_P, S_N, X_P;")
    problems = block.netlist_problems(module(tmp_path, text))
    assert "net X_P has one connection only" in problems and "net Q_P has one connection only" in problems


def test_netlist_with_positional_connections_cannot_be_read(tmp_path):
    text = the_block().replace("cml_latch u_lock (.D_P(S_P), .D_N(S_N),", "cml_latch u_lock (S_P, S_N,")
    with pytest.raises(verilog.VerilogError, match="expected .PIN"):
        module(tmp_path, text)


# ---------------------------------------------------------------- the OpenROAD log

def test_known_warnings_pass():
    assert block.log_problems((CASES / "known.log.txt").read_text()) == []
    assert all(why for why in block.KNOWN_WARNINGS.values())


@pytest.mark.parametrize("case,named", [
    ("unknown_warning", "[WARNING GPL-0302]"), ("error", "[ERROR GRT-0042]"),
    ("tcl_error", "Error: cml_shiftreg_div2.tcl"), ("sta_warning", "Warning: blocks/"),
    ("no_done", "did not run to its end")])
def test_a_log_line_it_does_not_know_fails_naming_it(case, named):
    problems = block.log_problems((CASES / f"{case}.log.txt").read_text())
    assert len(problems) == 1 and named in problems[0], problems


@pytest.mark.parametrize("case,count", [("known", 0), ("violations", 1)])
def test_router_violations_zero_passes_one_fails(tmp_path, case, count):
    rpt = tmp_path / "drt.rpt"
    rpt.write_text("")
    problems = block.router_problems((CASES / f"{case}.log.txt").read_text(), rpt)
    assert problems == ([] if count == 0 else ["the detailed router left 1 violation(s)"])


def test_router_drc_report_listing_or_missing_fails(tmp_path):
    text = (CASES / "known.log.txt").read_text()
    assert "missing" in block.router_problems(text, tmp_path / "none.rpt")[0]
    rpt = tmp_path / "drt.rpt"
    rpt.write_text("violation type: Short\n")
    assert "lists violations" in block.router_problems(text, rpt)[0]


# ---------------------------------------------------------------- the route step

def standin(monkeypatch, what):
    monkeypatch.setenv("AGIL_STANDIN", what)
    return str(STANDIN)


def copy_of_run(tmp_path, edit_def=None, log=None):
    """A folder holding the built run's log, DEF and router report, the DEF
    edited by edit_def(text) (None: no DEF), the log replaced by `log`."""
    src = tmp_path / "run"
    src.mkdir()
    shutil.copy(need(BUILD / "openroad.log"), src / "openroad.log")
    shutil.copy(need(BUILD / "drt.rpt"), src / "drt.rpt")
    if log:
        (src / "openroad.log").write_text(log)
    text = need(BUILD / f"{TOP}.def").read_text()
    if edit_def is not False:
        (src / f"{TOP}.def").write_text(edit_def(text) if edit_def else text)
    return src


def test_route_with_the_built_run_passes(tmp_path, monkeypatch):
    r = block.route(tmp_path / "b", openroad=standin(monkeypatch, f"copy:{copy_of_run(tmp_path)}"))
    assert r["verdict"] == "pass", r["problems"]


def test_openroad_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    r = block.route(tmp_path / "b")
    assert r["verdict"] == "fail" and r["problems"] == ["openroad: not on PATH (OpenROAD is needed for the block)"]


@pytest.mark.parametrize("what,named", [
    ("crash", "OpenROAD gave no verdict in 2 runs: run 1 crashed (exit -11); run 2 crashed (exit -11)"),
    ("hang", "OpenROAD gave no verdict in 2 runs: run 1 hung"), ("exit3", "openroad exited 3")])
def test_openroad_crash_hang_or_exit_fails(tmp_path, monkeypatch, what, named):
    # the watchdog a few seconds for the hang only: a loaded machine may take that to start python
    r = block.route(tmp_path / "b", openroad=standin(monkeypatch, what),
                    seconds=3 if what == "hang" else block.OPENROAD_S)
    assert r["verdict"] == "fail" and any(named in p for p in r["problems"]), r["problems"]


def test_no_def_fails(tmp_path, monkeypatch):
    r = block.route(tmp_path / "b", openroad=standin(monkeypatch, f"copy:{copy_of_run(tmp_path, False)}"))
    assert r["verdict"] == "fail" and any("no DEF" in p for p in r["problems"]), r["problems"]


def unroute(net):
    def edit(text):
        return re.sub(rf"(    - {net} \([^;]*?\+ USE SIGNAL)\s*\+ ROUTED[^;]*;", r"\1 ;", text, flags=re.S)
    return edit


def test_an_unrouted_net_fails_naming_it(tmp_path, monkeypatch):
    src = copy_of_run(tmp_path, unroute("IN_N"))
    r = block.route(tmp_path / "b", openroad=standin(monkeypatch, f"copy:{src}"))
    assert r["problems"] == ["net IN_N is unrouted (no wiring in the DEF)"]


@pytest.mark.parametrize("edit,named", [
    (lambda t: t[:t.index("END NETS")], "has no END"),
    (lambda t: t.replace("NETS 15 ;", "NETS 16 ;"), "announces 16 items, holds 15"),
    (lambda t: t.replace("+ USE SIGNAL", "+ USE SIGNAL + FROB 1", 1), "unknown '+ FROB'"),
    (lambda t: t.replace("( PIN IN_P ) ( u_gain IN_P )", "( PIN IN_P )"), "net IN_P connects")])
def test_a_garbled_or_different_def_fails_naming_it(tmp_path, monkeypatch, edit, named):
    src = copy_of_run(tmp_path, edit)
    r = block.route(tmp_path / "b", openroad=standin(monkeypatch, f"copy:{src}"))
    assert r["verdict"] == "fail" and any(named in p for p in r["problems"]), r["problems"]


# ---------------------------------------------------------------- the merge step

def test_merge_without_a_def_or_a_cell_gds_fails(tmp_path):
    ok, msg = block.merge(tmp_path)
    assert not ok and "cml_shiftreg_div2.def: no such file" in msg
    shutil.copy(need(BUILD / f"{TOP}.def"), tmp_path)
    gdss = [ROOT / "build" / c / f"{c}.gds" for c in cells.CELLS][:-1] + [tmp_path / "none.gds"]
    ok, msg = block.merge(tmp_path, gdss=gdss)
    assert not ok and "none.gds: no such file" in msg and not (tmp_path / f"{TOP}.gds").exists()


def test_merge_with_a_cell_missing_fails_its_self_check(tmp_path):
    """The DEF's cml_latch component with only the flip-flop's GDS given."""
    shutil.copy(need(BUILD / f"{TOP}.def"), tmp_path)
    ok, msg = block.merge(tmp_path, gdss=[need(ROOT / "build" / "cml_dff" / "cml_dff.gds")])
    assert not ok and "self-check failed" in msg and "cml_latch" in msg, msg


# ---------------------------------------------------------------- electromigration of the rails

class FakeTaps:
    """A 40 um cell with its rails where the row cells have theirs; taps
    {net: [(device, terminal, x0, x1, [amps a state])]}."""
    def __init__(self, gnd=(), vee=()):
        self.width, self.height = 40000, 21000
        self.rail_y = {"GND": 21000, "VEE": 0}
        self.height_of = {"GND": 2500, "VEE": 2500}
        self.taps = {"GND": list(gnd), "VEE": list(vee) or [("RE", "1", 3000, 4000, [1e-6, 1e-6])]}
        self.port_max = {}


def rail_items(taps, mutate=None):
    d = lefdef.read_def(CASES / "rails.def.txt")
    if mutate:
        mutate(d)
    items, problems = block.rails(d, taps, block.em_limits())
    return d, items, problems


def rails_case(a_gnd, b_gnd):
    """Cells a (row 0) and b (row 1, flipped) share the GND rail at y = 42
    um; c takes nothing from it. Each cell one class: FakeTaps per master,
    so the case gives a and b different masters."""
    return {"ta": FakeTaps(gnd=a_gnd), "tb": FakeTaps(gnd=b_gnd), "tcell": FakeTaps()}


def set_masters(d):
    d.components["a"].master, d.components["b"].master = "ta", "tb"


def first_stretch(items):
    return next(i for i in items if i["kind"] == "rail" and i["where"] == "GND rail y=42 x=0..20")


@pytest.mark.parametrize("extra,ok", [(0.0, True), (1e-9, False)])
def test_rail_at_its_limit_passes_past_it_fails(extra, ok):
    """Two cells of the two rows tap the shared rail between x = 0 and the
    first strap: 1.25 mA each is the 2.5 mA a 2.5 um Metal1 rail carries."""
    taps = rails_case([("RL1", "2", 5000, 6000, [1.25e-3])], [("RL1", "2", 10000, 11000, [1.25e-3 + extra])])
    _d, items, problems = rail_items(taps, set_masters)
    it = first_stretch(items)
    assert it["cells"] == ["a", "b"] and it["pass"] is ok and problems == []
    assert it["limit_A"] == pytest.approx(2.5e-3)


def test_a_tap_under_a_strap_counts_on_both_sides():
    taps = rails_case([("RL1", "2", 19500, 20500, [1e-3])], [("RL1", "2", 70000, 71000, [0.0])])
    _d, items, _p = rail_items(taps, set_masters)
    got = {i["where"]: i["current_A"] for i in items if i["kind"] == "rail" and "GND" in i["where"]}
    assert got["GND rail y=42 x=0..20"] == got["GND rail y=42 x=20..60"] == pytest.approx(1e-3)
    assert got["GND rail y=42 x=60..100"] == 0


def test_a_cell_in_one_state_at_a_time():
    """Two taps of one cell that carry 1 mA in different states: 1 mA, not 2."""
    taps = rails_case([("RL1", "2", 5000, 6000, [1e-3, 0.0]), ("RL2", "2", 8000, 9000, [0.0, 1e-3])],
                      [("RL1", "2", 70000, 71000, [0.0, 0.0])])
    _d, items, _p = rail_items(taps, set_masters)
    assert first_stretch(items)["current_A"] == pytest.approx(1e-3)


@pytest.mark.parametrize("extra,ok", [(0.0, True), (1e-9, False)])
def test_strap_via_at_its_limit_passes_past_it_fails(extra, ok):
    """The TopVia1 array made one cut (1.4 mA): the taps beside the feed at 20 um."""
    def one_cut(d):
        set_masters(d)
        d.vias["via5_6_2200_2500_2_2_840_840"]["rowcol"] = (1, 1)
    taps = rails_case([("RL1", "2", 25000, 26000, [0.7e-3])], [("RL1", "2", 30000, 31000, [0.7e-3 + extra])])
    _d, items, _p = rail_items(taps, one_cut)
    via = next(i for i in items if i["kind"] == "strap via" and i["where"] == "GND rail y=42 x=20")
    assert via["layer"] == "TopVia1" and via["limit_A"] == pytest.approx(1.4e-3) and via["pass"] is ok


def test_a_feed_without_topvia1_or_a_rail_without_feed_fails():
    def no_top(d):
        set_masters(d)
        for p in d.specialnets["VEE"].paths:
            p.vias = [v for v in p.vias if not (v[:2] == (30000, 21000) and v[2].startswith("via5_6"))]
    taps = rails_case([("RL1", "2", 5000, 6000, [1e-4])], [("RL1", "2", 5000, 6000, [1e-4])])
    _d, _i, problems = rail_items(taps, no_top)
    assert problems == ["VEE rail y=21: the feed at x=30 has no TopVia1"]

    def no_strap(d):
        set_masters(d)
        d.specialnets["VEE"].paths = [p for p in d.specialnets["VEE"].paths if p.layer != "TopMetal1"]
    _d, _i, problems = rail_items(taps, no_strap)
    assert problems == ["VEE rail y=21: no strap feeds it", "VEE rail y=63: no strap feeds it"]


def test_the_built_blocks_rails():
    """The built block: the worst stretch and how many cells share it, from
    the straps the script places, against the 2.5 mA of README's rule."""
    em = block.em_gate(need(BUILD / f"{TOP}.def"))
    assert em["verdict"] == "pass", em["problems"]
    w = em["rail_worst"]
    assert w["limit_A"] == pytest.approx(2.5e-3) and w["current_A"] <= 2.5e-3
    assert 1 <= em["rail_cells_max"] <= len(lefdef.read_def(BUILD / f"{TOP}.def").components)
    assert {i["kind"] for i in em["items"]} == {"rail", "strap via", "strap", "route"}


# ---------------------------------------------------------------- pairs

@pytest.mark.parametrize("len_n,met", [(50500, True), (50501, False)])
def test_pair_at_its_tolerance_is_met_past_it_unmet(len_n, met):
    r = block.pair_row("A_P", "A_N", 50000, len_n, match.limits())
    assert r["tol"] == 500 and r["met"] is met
    f = block.pair_figures({"pairs": [r]}, "run")[0]
    assert f["verdict"] == ("met" if met else "unmet")


def test_the_built_blocks_pairs_are_measured_and_judged():
    data = json.loads(need(BUILD / "signoff.json").read_text())
    pairs = {(p["p"], p["n"]): p for p in data["pairs"]["pairs"]}
    assert set(pairs) == {("CLK_P", "CLK_N"), ("DIV_P", "DIV_N"), ("IN_P", "IN_N"), ("G_P", "G_N"),
                          ("Q_P", "Q_N"), ("S_P", "S_N")}
    for p in pairs.values():
        assert p["met"] == (p["mismatch"] <= p["tol"]) and p["len_p"] > 0 and p["len_n"] > 0
    unmet = {f["name"] for f in data["figures"] if f["verdict"] == "unmet"}
    assert unmet == {f"pair {p} {n} mismatch (5.4, routed by OpenROAD)" for (p, n), r in pairs.items()
                     if not r["met"]}


def test_pairs_that_cannot_be_measured_fail(tmp_path):
    r = block.pairs_gate(tmp_path / "none.gds", need(BUILD / f"{TOP}.def"))
    assert r["verdict"] == "fail" and "could not run" in r["problems"][0]


# ---------------------------------------------------------------- LVS and F9

def test_the_schematic_has_every_cell_with_its_substrate_port(tmp_path):
    out = tmp_path / "b.spice"
    block.write_schematic(verilog.read_structural(block.VERILOG), out)
    text = out.read_text()
    for c in cells.CELLS:
        assert re.search(rf"^\.subckt {c} .* VEE sub!$", text, re.M)
    assert "Xu_lock S_P S_N CLK_N CLK_P Q_P Q_N VB GND VEE sub! cml_latch" in text


def test_lvs_fails_on_a_schematic_with_two_nets_swapped(tmp_path, monkeypatch):
    """The control: u_lock's data inputs swapped in the block's schematic."""
    real = block.write_schematic

    def swapped(mod, out, built=None):
        real(mod, out, built)
        text = pathlib.Path(out).read_text().replace("Xu_lock S_P S_N", "Xu_lock S_N S_P")
        pathlib.Path(out).write_text(text)
    monkeypatch.setattr(block, "write_schematic", swapped)
    r = block.lvs_block(need(BUILD / f"{TOP}.gds"), tmp_path / "lvs")
    assert r["verdict"] == "fail" and any("don't match" in p for p in r["problems"]), r


def test_F9_lef_pin_off_its_shape_breaks_the_block(tmp_path):
    """F9 on the latch's LEF: the router lands D_P where the cell has no
    metal, so the block's LVS fails (u_lock's D_P is not reached)."""
    src = patched_copy(tmp_path, FAULTS / "F9_lef_pin_off_shape.patch", "F9")
    lefs = block.block_lefs(cell_lef_files=[src / "lef" / f"{c}.lef" for c in cells.CELLS])
    b = tmp_path / "block"
    r = block.route(b, lefs=lefs)
    assert r["verdict"] == "pass", r["problems"]
    ok, msg = block.merge(b, lefs=lefs)
    assert ok, msg
    lv = block.lvs_block(b / f"{TOP}.gds", b / "lvs")
    assert lv["verdict"] == "fail"
    assert any("D_P" in m for m in lv.get("mismatches", [])), lv


# ---------------------------------------------------------------- timing hook, unmet list

def test_timing_is_a_hook_and_stays_on_the_unmet_list(tmp_path):
    from checks import unmet
    assert block.timing()["run"] is False
    rows = unmet.rows(tmp_path)
    assert any(w.startswith("block timing (6.3)") for _k, w, _y in rows)
    assert any(w == "block sign-off (6.2)" for _k, w, _y in rows)   # no build/block/signoff.json here
