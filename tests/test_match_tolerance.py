"""The router's match tolerance (C++, writer/match.cpp) against the
specification's 5.4 (spec.yaml: the smaller of 0.5 um and 1 % of the
shorter leg): `agil match` is run on legs written here, and its tolerance
column must be the one computed from spec.yaml, in both regimes."""
import math
import pathlib
import subprocess

import pytest

from readers import spec
from tests.built import need

ROOT = pathlib.Path(__file__).resolve().parent.parent
AGIL = ROOT / "build" / "bin" / "agil"
LIM = spec.section("5 layout")["diff_mismatch_max"]


def spec_tol(a, b):
    """Whole nm, rounded down, as the specification's limit allows at most."""
    return min(round(LIM["absolute"] * 1e9), math.floor(LIM["relative"] * min(a, b) + 1e-9))


def agil_match(tmp_path, p, n):
    lines = ["cell t 200000 21000"]
    for net, length in (("P", p), ("N", n), ("XP", 1000), ("XN", 1000)):
        lines += [f"route {net} Metal2 0 1000 {length // 2} 1000",
                  f"route {net} Metal1 0 0 0 {length - length // 2}"]
    (tmp_path / "layout.txt").write_text("\n".join(lines) + "\n")
    place = (ROOT / "tests" / "cases" / "cpp" / "pairx.place").read_text()
    (tmp_path / "p.place").write_text(place)
    r = subprocess.run([str(need(AGIL)), "match", str(tmp_path / "layout.txt"), str(tmp_path / "p.place")],
                       capture_output=True, text=True)
    rows = {w[1]: w for w in (l.split() for l in r.stdout.splitlines()) if w and w[0] == "pair"}
    return r.returncode, rows["P"]


@pytest.mark.parametrize("p, n", [(100000, 100400), (100400, 100000),   # 0.5 um cap
                                  (60000, 50000), (20050, 20250),        # 1 % of the shorter
                                  (20250, 20050), (1740, 1740), (30560, 30560)])
def test_cpp_tolerance_is_the_specifications(tmp_path, p, n):
    code, row = agil_match(tmp_path, p, n)
    assert int(row[9]) == spec_tol(p, n), row


@pytest.mark.parametrize("p, n", [(100000, 100000), (20050, 20050)])
def test_at_the_tolerance_passes_one_past_fails(tmp_path, p, n):
    tol = spec_tol(p, n)
    for longer_p in (True, False):
        a, b = (p + tol, n) if longer_p else (p, n + tol)
        assert agil_match(tmp_path, a, b)[1][10] == "PASS"
        a, b = (p + tol + 1, n) if longer_p else (p, n + tol + 1)
        code, row = agil_match(tmp_path, a, b)
        assert row[10] == "FAIL" and code == 1


def test_the_built_latchs_match_file_uses_the_specifications_tolerance():
    path = need(ROOT / "build" / "cml_latch" / "match.txt")
    rows = [l.split() for l in path.read_text().splitlines() if l.startswith("pair ")]
    assert len(rows) == 3
    for w in rows:
        assert int(w[9]) == spec_tol(int(w[4]), int(w[5])), w
