"""Length balancing on the drawn GDS (specification 5.4): the C++ test case
bal (tests/cases/cpp: a pair whose pins are not mirror images) through
agil, the GDS assembly and the kit's DRC. Its legs come out of the router
unequal by more than the tolerance and get a meander on the shorter leg;
the drawn match gate (checks/match.py) measures the meander and finds the
legs within the tolerance, as the router's match.txt does, and the kit's
DRC finds nothing."""
import os
import pathlib
import subprocess

from checks import drc, match
from tests.built import need

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cpp"


def test_a_balanced_pair_on_the_drawn_gds(tmp_path):
    out = tmp_path / "layout.txt"
    p = subprocess.run([str(need(ROOT / "build" / "bin" / "agil")), "layout", "--netlist", str(CASES / "bal.spice"),
                        "--place", str(CASES / "bal.place"), "--template", str(CASES / "slice.tmpl"),
                        "--footprints", str(CASES / "fp.txt"), "--currents", str(CASES / "bal.currents"),
                        "--out", str(out), "--match", str(tmp_path / "match.txt")], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert "both legs routed on their own" in p.stderr
    # the meander: route lines off the 500 nm grid (a bump's bar)
    bumps = [l for l in out.read_text().splitlines() if l.startswith("route P ")
             and any(int(v) % 500 for v in l.split()[3:])]
    assert bumps, "no meander on P"
    router = (tmp_path / "match.txt").read_text().split()
    env = dict(os.environ, KLAYOUT_PATH=str(pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                                            / "ihp-sg13g2" / "libs.tech" / "klayout"))
    gds = tmp_path / "bal.gds"
    a = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "klayout" / "assemble.py"), "-rd", f"layout={out}",
                        "-rd", f"gds={gds}"], env=env, capture_output=True, text=True)
    assert a.returncode == 0 and gds.is_file(), a.stdout + a.stderr
    r = match.run(gds, "bal", CASES / "bal.place", tmp_path / "m")
    assert r["verdict"] == "pass", r["problems"]
    (pair,) = r["pairs"]
    # both measures see the same mismatch (the router leaves half the
    # hidden stubs' difference on each side), well within the tolerance
    assert pair["mismatch"] == int(router[7]) and pair["mismatch"] <= pair["tol"]
    assert drc.run(gds, "bal", tmp_path / "drc")["verdict"] == "pass"
