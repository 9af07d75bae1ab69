"""checks/lvs.py: the verdict reader, the port-order check, and real runs of
the kit's run_lvs.py on the test cell kcase: a match, a W/L
change of one step (F11) and two swapped ports (F12)."""
import pathlib

import pytest

from checks import lvs, signoff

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


def test_missing_gds_fails(tmp_path):
    r = lvs.run(tmp_path / "none.gds", CASES / "kcase.spice", "kcase", CASES / "kcase.v", tmp_path)
    assert r["verdict"] == "fail" and "no GDS" in r["problems"][0]


def test_kit_lvs_kcase_matches(kcase_gds, tmp_path):
    r = lvs.run(kcase_gds, CASES / "kcase.spice", "kcase", CASES / "kcase.v", tmp_path)
    assert r["verdict"] == "pass", r["problems"]


def test_two_status_lines_fail():
    assert lvs.verdict(MATCH_LOG, PASS_LOG + PASS_LOG)
    assert lvs.verdict(MATCH_LOG, PASS_LOG + PASS_LOG.replace("PASS", "FAIL"))
    assert lvs.verdict(MATCH_LOG, PASS_LOG.replace("PASS", "FAIL") + PASS_LOG)


def with_l(tmp_path, l):
    sch = tmp_path / "kcase.spice"
    text = (CASES / "kcase.spice").read_text()
    assert text.count("l=0.9u") == 1
    sch.write_text(text.replace("l=0.9u", f"l={l}"))
    return sch


def test_kit_lvs_l_just_past_its_tolerance_fails(kcase_gds, tmp_path):
    # F11's side: rppd l 0.9u -> 0.900009u (1e-5 relative) in the schematic;
    # the deck sets no tolerance and KLayout's own comparison tells 1e-5 apart
    r = lvs.run(kcase_gds, with_l(tmp_path, "0.900009u"), "kcase", CASES / "kcase.v", tmp_path / "run")
    assert r["verdict"] == "fail"
    assert any("no 'Congratulations" in p for p in r["problems"])
    assert any("RPPD" in m and "parameters differ" in m for m in r.get("mismatches", [])), r
    # the sign-off row says which device differed, not only that LVS failed
    row = signoff.verdicts("LVS", r, 0)[0]
    assert row["verdict"] == "fail" and "mismatches: " in row["reason"]
    assert any(m in row["reason"] for m in r["mismatches"] if "RPPD" in m), row["reason"]


def test_kit_lvs_l_within_its_tolerance_matches(kcase_gds, tmp_path):
    # the passing side: 0.9u -> 0.9000009u (1e-6 relative) is below what the
    # kit deck's comparison resolves, so it still matches
    r = lvs.run(kcase_gds, with_l(tmp_path, "0.9000009u"), "kcase", CASES / "kcase.v", tmp_path / "run")
    assert r["verdict"] == "pass", r["problems"]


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
