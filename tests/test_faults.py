"""The fixed fault list of specification 7, every run: on the latch, and
F1 and F8 on the flip-flop cml_dff.

Each fault is a patch in tests/faults/ (its first lines say it is a
deliberate test bug). A test copies the repository's tracked files, applies
the patch to the copy, rebuilds from the copy what the patch touches, and
asserts that the named gate fails for the named reason. The main build
(`make`) must have run: its layout, GDS and LEF are the unpatched inputs.
F10 (a Liberty delay halved) is in tests/test_liberty.py.
"""
import os
import pathlib
import subprocess

import pytest

from checks import drc, lef, lvs, pex
from tests import built
from tests.built import need

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = "cml_latch"
BUILD = ROOT / "build" / CELL
FAULTS = ROOT / "tests" / "faults"
SPICE = pathlib.Path("cells") / CELL / f"{CELL}.spice"
VERILOG = pathlib.Path("cells") / CELL / f"{CELL}.v"


def fault_copy(tmp_path, fault):
    return built.patched_copy(tmp_path, FAULTS / f"{fault}.patch", fault.split("_")[0])


def env():
    e = dict(os.environ)
    e["KLAYOUT_PATH"] = str(pathlib.Path(e.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout")
    return e


def assemble(src, layout, gds):
    p = subprocess.run(["klayout", "-zz", "-r", str(src / "klayout" / "assemble.py"),
                        "-rd", f"layout={layout}", "-rd", f"gds={gds}"],
                       env=env(), capture_output=True, text=True)
    assert p.returncode == 0 and gds.is_file(), p.stdout + p.stderr
    return gds


def lvs_of(tmp_path, gds, schematic):
    return lvs.run(gds, schematic, CELL, ROOT / VERILOG, tmp_path / "lvs")


def test_unpatched_copy_passes_lvs(tmp_path):
    """The control: the same steps without a patch pass, so a failure below is the fault's."""
    gds = assemble(ROOT, need(BUILD / "layout.txt"), tmp_path / f"{CELL}.gds")
    r = lvs_of(tmp_path, gds, ROOT / SPICE)
    assert r["verdict"] == "pass", r["problems"]


@pytest.mark.parametrize("fault, names", [
    ("F2_cut_cross_coupled_collector", ["net Q_N"]),
    ("F3_remove_tail_contact", ["net ES"]),
    ("F4_nx_minus_one", ["Q7"]),
    ("F7_only_contact_removed", ["pin VB"]),
])
def test_layout_fault_fails_lvs_naming_it(tmp_path, fault, names):
    src = fault_copy(tmp_path, fault)
    gds = assemble(src, need(BUILD / "layout.txt"), tmp_path / f"{CELL}.gds")
    r = lvs_of(tmp_path, gds, ROOT / SPICE)
    assert r["verdict"] == "fail"
    said = " | ".join(r.get("mismatches", []))
    assert all(n in said for n in names), said


def test_F11_wl_just_past_tolerance_fails_lvs_alone(tmp_path):
    src = fault_copy(tmp_path, "F11_wl_past_lvs_tolerance")
    r = lvs_of(tmp_path, need(BUILD / f"{CELL}.gds"), src / SPICE)
    assert r["verdict"] == "fail"
    assert any("RPPD" in m and "RL1" in m and "parameters differ" in m
               for m in r.get("mismatches", [])), r.get("mismatches")


def test_F11_passing_side_a_change_within_the_setups_rounding_matches(tmp_path):
    """Beside F11 (RL1 1e-5 longer fails): RL1 1e-6 longer still matches."""
    sch = tmp_path / f"{CELL}.spice"
    text = (ROOT / SPICE).read_text()
    line = next(l for l in text.splitlines() if l.startswith("RL1 "))
    assert " l=0.9u " in line
    sch.write_text(text.replace(line, line.replace(" l=0.9u ", " l=0.9000009u ")))
    r = lvs_of(tmp_path, need(BUILD / f"{CELL}.gds"), sch)
    assert r["verdict"] == "pass", r["problems"]


def test_F12_ports_swapped_fails_lvs_alone(tmp_path):
    src = fault_copy(tmp_path, "F12_ports_swapped_subckt")
    r = lvs_of(tmp_path, need(BUILD / f"{CELL}.gds"), src / SPICE)
    assert r["verdict"] == "fail"
    assert any("differ from the interface" in p and "D_N D_P" in p for p in r["problems"]), r["problems"]


def test_F9_lef_pin_off_its_shape_fails_the_lef_check(tmp_path):
    src = fault_copy(tmp_path, "F9_lef_pin_off_shape")
    r = lef.run(CELL, need(BUILD / f"{CELL}.gds"), need(BUILD / "layout.txt"),
                ROOT / "template" / "slice.tmpl", src / "lef" / f"{CELL}.lef", tmp_path / "lef")
    assert r["verdict"] == "fail"
    assert any(p.startswith("pin D_P: LEF Metal2 rect") and "not on a D_P pin shape" in p
               for p in r["problems"]), r["problems"]


def agil_layout(src, tmp_path, cell=CELL):
    """The copy's inputs through the project's (unpatched) agil build."""
    out = tmp_path / "layout.txt"
    p = subprocess.run([str(need(ROOT / "build" / "bin" / "agil")), "layout",
                        "--netlist", str(src / "cells" / cell / f"{cell}.spice"),
                        "--place", str(src / "cells" / cell / f"{cell}.place"),
                        "--template", str(src / "template" / "slice.tmpl"),
                        "--footprints", str(need(ROOT / "build" / cell / "footprints.txt")),
                        "--currents", str(need(ROOT / "build" / cell / "currents" / "currents.txt")),
                        "--out", str(out), "--match", str(tmp_path / "match.txt")],
                       capture_output=True, text=True)
    return p, out


def test_F6_spacing_cut_below_its_rule_fails_drc(tmp_path):
    src = fault_copy(tmp_path, "F6_spacing_below_rule")
    p, layout = agil_layout(src, tmp_path)
    assert p.returncode == 0, p.stderr
    gds = assemble(src, layout, tmp_path / f"{CELL}.gds")
    r = drc.run(gds, CELL, tmp_path / "drc")
    assert r["verdict"] == "fail"
    assert set(r["rules"]) == {"pSD.b"}, r["rules"]


def test_F1_layout_with_d_and_clk_swapped_fails_lvs(tmp_path):
    """The copy's layout is generated from the patched schematic, so its
    wiring swaps D with CLK; LVS against the cell's own schematic must fail
    on those nets."""
    src = fault_copy(tmp_path, "F1_swap_d_clk")
    p, layout = agil_layout(src, tmp_path)
    assert p.returncode == 0, p.stderr
    gds = assemble(src, layout, tmp_path / f"{CELL}.gds")
    r = lvs_of(tmp_path, gds, ROOT / SPICE)
    assert r["verdict"] == "fail"
    said = " | ".join(r.get("mismatches", []))
    assert all(f"net {n} " in said for n in ("D_P", "D_N", "CLK_P", "CLK_N")), said


def test_F5_leg_just_past_tolerance_fails_the_match_check(tmp_path):
    """The copy's agil is built from the patched writer; its own match check
    must fail on Q_P/Q_N by exactly 1 nm, while the other pairs pass."""
    src = fault_copy(tmp_path, "F5_leg_past_tolerance")
    jobs = os.environ.get("JOBS", "2")
    for cmd in (["cmake", "-S", str(src), "-B", str(tmp_path / "cmake"), "-DCMAKE_BUILD_TYPE=Release"],
                ["cmake", "--build", str(tmp_path / "cmake"), "-j", jobs, "--target", "agil"]):
        b = subprocess.run(cmd, capture_output=True, text=True)
        assert b.returncode == 0, b.stdout + b.stderr
    out = tmp_path / "layout.txt"
    p = subprocess.run([str(src / "build" / "bin" / "agil"), "layout", "--netlist", str(src / SPICE),
                        "--place", str(src / "cells" / CELL / f"{CELL}.place"),
                        "--template", str(src / "template" / "slice.tmpl"),
                        "--footprints", str(need(BUILD / "footprints.txt")),
                        "--currents", str(need(BUILD / "currents" / "currents.txt")),
                        "--out", str(out), "--match", str(tmp_path / "match.txt")],
                       capture_output=True, text=True)
    assert p.returncode == 1 and not out.exists(), p.stderr
    rows = {w[1]: w for w in (l.split() for l in (tmp_path / "match.txt").read_text().splitlines())}
    assert rows["Q_P"][-1] == "FAIL" and int(rows["Q_P"][7]) == int(rows["Q_P"][9]) + 1, rows
    assert rows["D_P"][-1] == "PASS" and rows["CLK_P"][-1] == "PASS", rows
    assert "pair Q_P Q_N mismatch" in p.stderr


# ---- the flip-flop cml_dff: F8 (its inner node cut) and F1 (D and CLK swapped)
DFF = "cml_dff"
DFF_BUILD = ROOT / "build" / DFF
DFF_SPICE = pathlib.Path("cells") / DFF / f"{DFF}.spice"


def dff_lvs(tmp_path, gds):
    return lvs.run(gds, ROOT / DFF_SPICE, DFF, ROOT / "cells" / DFF / f"{DFF}.v", tmp_path / "lvs")


def test_dff_unpatched_copy_passes_lvs(tmp_path):
    """The control for the flip-flop's faults."""
    gds = assemble(ROOT, need(DFF_BUILD / "layout.txt"), tmp_path / f"{DFF}.gds")
    r = dff_lvs(tmp_path, gds)
    assert r["verdict"] == "pass", r["problems"]


def test_F8_dff_inner_node_cut_fails_lvs_naming_it(tmp_path):
    """F8 on C3: the master-to-slave node QM_P cut in the drawn GDS."""
    src = fault_copy(tmp_path, "F8_inner_node_cut_dff")
    gds = assemble(src, need(DFF_BUILD / "layout.txt"), tmp_path / f"{DFF}.gds")
    r = dff_lvs(tmp_path, gds)
    assert r["verdict"] == "fail"
    said = " | ".join(r.get("mismatches", []))
    assert "net QM_P" in said, said


def test_F1_dff_layout_with_d_and_clk_swapped_fails_lvs(tmp_path):
    """F1 on C3: the layout generated from a schematic with D and CLK swapped."""
    src = fault_copy(tmp_path, "F1_swap_d_clk_dff")
    p, out = agil_layout(src, tmp_path, DFF)
    assert p.returncode == 0, p.stderr
    gds = assemble(src, out, tmp_path / f"{DFF}.gds")
    r = dff_lvs(tmp_path, gds)
    assert r["verdict"] == "fail"
    said = " | ".join(r.get("mismatches", []))
    assert all(f"net {n} " in said for n in ("D_P", "D_N", "CLK_P", "CLK_N")), said


def test_F1_dff_built_layout_against_the_swapped_schematic_fails_lvs(tmp_path):
    """F1 on C3 the other way round: the built flip-flop (wired as its own
    schematic) against the schematic with D and CLK swapped; LVS must name
    the D and CLK nets."""
    src = fault_copy(tmp_path, "F1_swap_d_clk_dff")
    r = lvs.run(need(DFF_BUILD / f"{DFF}.gds"), src / DFF_SPICE, DFF, ROOT / "cells" / DFF / f"{DFF}.v",
                tmp_path / "lvs")
    assert r["verdict"] == "fail"
    said = " | ".join(r.get("mismatches", []))
    assert all(f"net {n} " in said for n in ("D_P", "D_N", "CLK_P", "CLK_N")), said


# ---- electromigration (specification 5.7): one route drawn back to a single track
@pytest.mark.parametrize("cell", [CELL, "cml_dff"])
def test_em_route_narrowed_fails_only_the_electromigration_gate(tmp_path, cell):
    """tests/faults/em_route_narrowed.patch draws the longest two-track
    Metal2 wire of an emitter net 200 nm wide, on every built cell: DRC and
    LVS still pass, the electromigration gate fails naming that net and
    Metal2 (and the unpatched GDS passes it: tests/test_em.py)."""
    from checks import em
    build = ROOT / "build" / cell
    src = fault_copy(tmp_path, "em_route_narrowed")
    gds = assemble(src, need(build / "layout.txt"), tmp_path / f"{cell}.gds")
    r = em.run(gds, cell, ROOT / "cells" / cell / f"{cell}.spice", build / "layout.txt",
               need(build / "footprints.txt"), need(build / "currents" / "currents.txt"), tmp_path / "em")
    assert r["verdict"] == "fail"
    over = [i for i in r["items"] if i["ratio"] is not None and i["ratio"] > 1]
    assert over and all(i["layer"] == "Metal2" and i["net"].startswith("E") for i in over), over
    assert len({i["net"] for i in over}) == 1
    assert drc.run(gds, cell, tmp_path / "drc")["verdict"] == "pass"
    r = lvs.run(gds, ROOT / "cells" / cell / f"{cell}.spice", cell, ROOT / "cells" / cell / f"{cell}.v",
                tmp_path / "lvs")
    assert r["verdict"] == "pass", r.get("mismatches")


# ---- the gain cell gilbert_gain: F8 (an inner node cut)
GAIN = "gilbert_gain"
GAIN_BUILD = ROOT / "build" / GAIN


def gain_lvs(tmp_path, gds):
    return lvs.run(gds, ROOT / "cells" / GAIN / f"{GAIN}.spice", GAIN, ROOT / "cells" / GAIN / f"{GAIN}.v",
                   tmp_path / "lvs")


def test_gain_unpatched_copy_passes_lvs(tmp_path):
    """The control for the gain cell's fault."""
    gds = assemble(ROOT, need(GAIN_BUILD / "layout.txt"), tmp_path / f"{GAIN}.gds")
    r = gain_lvs(tmp_path, gds)
    assert r["verdict"] == "pass", r["problems"]


def test_F8_gain_inner_node_cut_fails_lvs_naming_it(tmp_path):
    """F8 on C1: X1, the common-centroid group's crossing net, cut in the drawn GDS."""
    src = fault_copy(tmp_path, "F8_inner_node_cut_gain")
    gds = assemble(src, need(GAIN_BUILD / "layout.txt"), tmp_path / f"{GAIN}.gds")
    r = gain_lvs(tmp_path, gds)
    assert r["verdict"] == "fail"
    said = " | ".join(r.get("mismatches", []))
    assert "net X1" in said, said
