"""checks/lvs.py: the verdict reader, the port-order check, and real runs of
the kit's run_lvs.py on the test cell kcase: a match, a W/L
change of one step (F11) and two swapped ports (F12)."""
import pathlib

import pytest

from checks import lvs

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "klayout"
MATCH_LOG = "2026 : INFO : Congratulations! Netlists match.\n"
PASS_LOG = "17-Dec | INFO    | | Status           | PASS        |\n"


def test_verdict_needs_both_lines():
    assert lvs.verdict(MATCH_LOG, PASS_LOG) == []
    assert lvs.verdict("", PASS_LOG)                       # no Congratulations line
    assert lvs.verdict(MATCH_LOG, "")                      # no summary status line
    assert lvs.verdict(MATCH_LOG, PASS_LOG.replace("PASS", "FAIL"))
    assert lvs.verdict(MATCH_LOG + "ERROR : Netlists don't match\n", PASS_LOG)


def test_interface_garbled_fails(tmp_path):
    p = tmp_path / "x.v"
    p.write_text("// model\nmodule x (input D Q, output Y);\nendmodule\n")
    with pytest.raises(lvs.LvsError, match="x.v:2"):
        lvs.read_ports(p)
    p.write_text("// no module header\n")
    with pytest.raises(lvs.LvsError, match="no 'module"):
        lvs.read_ports(p)
    p.write_text("module x (input D, output D);\nendmodule\n")
    with pytest.raises(lvs.LvsError, match="listed twice"):
        lvs.read_ports(p)


def test_interface_is_the_verilog_header_in_order():
    assert lvs.read_ports(CASES / "kcase.v") == ["D", "Q", "GND", "VEE"]
    assert lvs.read_ports(ROOT / "cells" / "cml_latch" / "cml_latch.v") == \
        ["D_P", "D_N", "CLK_P", "CLK_N", "Q_P", "Q_N", "VB", "GND", "VEE"]


def test_missing_gds_fails(tmp_path):
    r = lvs.run(tmp_path / "none.gds", CASES / "kcase.spice", "kcase", CASES / "kcase.v", tmp_path)
    assert r["verdict"] == "fail" and "no GDS" in r["problems"][0]


def test_kit_lvs_kcase_matches(kcase_gds, tmp_path):
    r = lvs.run(kcase_gds, CASES / "kcase.spice", "kcase", CASES / "kcase.v", tmp_path)
    assert r["verdict"] == "pass", r["problems"]


def test_kit_lvs_one_step_l_change_fails(kcase_gds, tmp_path):
    # F11: rppd l 0.9u -> 0.901u in the schematic; the setup has no tolerance
    sch = tmp_path / "kcase.spice"
    text = (CASES / "kcase.spice").read_text()
    assert "l=0.9u" in text
    sch.write_text(text.replace("l=0.9u", "l=0.901u"))
    r = lvs.run(kcase_gds, sch, "kcase", CASES / "kcase.v", tmp_path / "run")
    assert r["verdict"] == "fail"
    assert any("no 'Congratulations" in p for p in r["problems"])


def test_kit_lvs_swapped_ports_fail(kcase_gds, tmp_path):
    # F12: two ports swapped in the .subckt line; the kit deck alone matches by name
    sch = tmp_path / "kcase.spice"
    text = (CASES / "kcase.spice").read_text()
    assert ".subckt kcase D Q GND VEE" in text
    sch.write_text(text.replace(".subckt kcase D Q GND VEE", ".subckt kcase Q D GND VEE"))
    r = lvs.run(kcase_gds, sch, "kcase", CASES / "kcase.v", tmp_path / "run")
    assert r["verdict"] == "fail"
    assert r["problems"] == ["schematic .subckt kcase ports 'Q D GND VEE' differ from "
                             "the interface 'D Q GND VEE'"]
