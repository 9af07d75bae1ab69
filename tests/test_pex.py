"""Extraction gate: its judge on planted netlists, and its failures when the
input or the tool is missing."""
import pathlib

import pytest

from checks import pex
from readers import netlist

CASES = pathlib.Path(__file__).parent / "cases" / "pex"


def problems(name):
    return pex.compare(netlist.one(CASES / "schematic.spice", "t1"),
                       netlist.one(CASES / name, "t1"))


def test_all_devices_kept_passes():
    assert problems("extracted_ok.spice") == []


@pytest.mark.parametrize("name, words", [
    ("extracted_nx.spice", "npn13G2"),          # Nx 2 -> 1
    ("extracted_l.spice", "rppd"),              # l 1e-5 relative longer
    ("extracted_missing.spice", "ptap1"),       # a device dropped
    ("extracted_port.spice", "ports missing"),  # port B not a port
    ("extracted_extra.spice", "rppd"),          # one device too many
])
def test_each_kind_of_loss_fails_naming_it(name, words):
    found = problems(name)
    assert found and any(words in p for p in found), found


def test_truncated_netlist_is_an_error():
    with pytest.raises(netlist.NetlistError, match="no .ends"):
        netlist.one(CASES / "extracted_truncated.spice", "t1")


def test_unknown_device_line_is_an_error(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt t1 A B\nX1 A B nokit_res w=1u\n.ends\n")
    with pytest.raises(netlist.NetlistError, match=r"bad.spice:2"):
        netlist.one(bad, "t1")


def test_missing_gds_fails(tmp_path):
    r = pex.run(tmp_path / "none.gds", CASES / "schematic.spice", "t1", tmp_path, "layout.txt",
                "footprints.txt")
    assert r["verdict"] == "fail" and "no GDS" in r["problems"][0]


def t1_gds(tmp_path):
    """A GDS with the cell t1 (one Metal1 box): the gate counts its shapes."""
    import klayout.db as db
    ly = db.Layout()
    ly.create_cell("t1").shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 1000, 200))
    gds = tmp_path / "t1.gds"
    ly.write(str(gds))
    return gds


def test_missing_kpex_fails(tmp_path, monkeypatch):
    gds = t1_gds(tmp_path)
    monkeypatch.setattr(pex, "KPEX", tmp_path / "no-kpex")
    r = pex.run(gds, CASES / "schematic.spice", "t1", tmp_path, "layout.txt", "footprints.txt")
    assert r["verdict"] == "fail" and "not installed" in r["problems"][0]


def test_one_device_too_many_is_counted():
    found = problems("extracted_extra.spice")
    assert found == ["device rppd {'b': 0.0, 'l': 9e-07, 'w': 1e-06}: schematic 1, extracted 2"], found


def test_lvs_log_without_verdict_is_no_match():
    assert not pex.lvs_matched("INFO : Netlists don't match.\n")
    assert not pex.lvs_matched("")
    assert pex.lvs_matched("INFO : Congratulations! Netlists match.\n")
    assert not pex.lvs_matched("INFO : Congratulations! Netlists match.\nERROR : Netlists don't match\n")


FAKE_KPEX = """#!/bin/sh
# a stand-in for kpex written by tests/test_pex.py: it leaves the netlist
# and the LVS log the test asks for where kpex would
out=""; while [ $# -gt 0 ]; do [ "$1" = --out-dir ] && out="$2"; shift; done
mkdir -p "$out/t1__t1"
cp "{netlist}" "$out/t1__t1/t1_k25d_pex_netlist.spice"
touch "$out/t1__t1/t1.lvsdb"
{log}
"""


@pytest.mark.parametrize("log, verdict, words", [
    ("echo 'INFO : Congratulations! Netlists match.' > \"$out/t1__t1/t1_lvs.log\"", "pass", None),
    ("echo \"ERROR : Netlists don't match\" > \"$out/t1__t1/t1_lvs.log\"", "fail", "did not report a match"),
    ("echo 'INFO : done' > \"$out/t1__t1/t1_lvs.log\"", "fail", "did not report a match"),
    ("true", "fail", "no LVS log"),          # kpex's own LVS verdict missing
])
def test_kpex_lvs_verdict_missing_or_failing_fails(tmp_path, monkeypatch, log, verdict, words):
    exe = tmp_path / "kpex"
    exe.write_text(FAKE_KPEX.format(netlist=CASES / "extracted_ok.spice", log=log))
    exe.chmod(0o755)
    gds = t1_gds(tmp_path)
    monkeypatch.setattr(pex, "KPEX", exe)
    # this test is about kpex's LVS verdict: its device map and the networks are stubbed
    monkeypatch.setattr(pex, "device_names", lambda lvsdb, sch: {"X$1": "R1"})
    monkeypatch.setattr(pex, "wires", lambda result, *a: result.update(netlist="merged"))
    r = pex.run(gds, CASES / "schematic.spice", "t1", tmp_path / "out", "layout.txt", "footprints.txt")
    assert r["verdict"] == verdict, r["problems"]
    if words:
        assert any(words in p for p in r["problems"]), r["problems"]


def test_every_corner_pairs_with_the_one_extraction_the_spec_names():
    from readers import spec
    pairs = spec.section("2 corners")["corner_rc_pairs"]
    block = spec.section("6 views and block")["6.3 block"]["corner_rc_pairs"]
    assert set(pairs) >= {"typical", "slow"} and set(pairs.values()) == {pex.RC_TECHNOLOGY}
    assert set(block.values()) == {pex.RC_TECHNOLOGY}
