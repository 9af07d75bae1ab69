"""Extraction gate: its judge on planted netlists, and its failures when the
input or the tool is missing."""
import pathlib

import pytest

from checks import netlist, pex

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
    r = pex.run(tmp_path / "none.gds", CASES / "schematic.spice", "t1", tmp_path)
    assert r["verdict"] == "fail" and "no GDS" in r["problems"][0]


def test_missing_kpex_fails(tmp_path, monkeypatch):
    gds = tmp_path / "t1.gds"
    gds.write_bytes(b"")
    monkeypatch.setenv("AGIL_KPEX", str(tmp_path / "no-kpex"))
    r = pex.run(gds, CASES / "schematic.spice", "t1", tmp_path)
    assert r["verdict"] == "fail" and "not installed" in r["problems"][0]


def test_lvs_log_without_verdict_is_no_match():
    assert not pex.lvs_matched("INFO : Netlists don't match.\n")
    assert not pex.lvs_matched("")
    assert pex.lvs_matched("INFO : Congratulations! Netlists match.\n")


def test_every_corner_pairs_with_the_one_extraction_the_spec_names():
    from checks import spec
    pairs = spec.section("2 corners")["corner_rc_pairs"]
    block = spec.section("6 views and block")["6.3 block"]["corner_rc_pairs"]
    assert set(pairs) >= {"typical", "slow"} and set(pairs.values()) == {pex.RC_TECHNOLOGY}
    assert set(block.values()) == {pex.RC_TECHNOLOGY}
