"""Wire resistance (checks/rnet.py, part of the extraction gate): networks
from the drawn metal, the network file, the merged netlist; against an
independent count of squares and cuts, against the capacitance-only
netlist with every resistance zero, and with one via made worse."""
import json
import pathlib

import klayout.db as db
import pytest

from benches import delay, tail
from checks import rnet
from tests.built import ROOT, need

CELL = "cml_latch"
BUILD = ROOT / "build" / CELL
SPICE = ROOT / "cells" / CELL / f"{CELL}.spice"
CASES = ROOT / "tests" / "cases" / "rnet"


def latch_networks(res=None):
    return rnet.networks(need(BUILD / f"{CELL}.gds"), CELL, SPICE, need(BUILD / "layout.txt"),
                         need(BUILD / "footprints.txt"), res)


def test_the_resistances_are_the_process_specifications():
    """tech/wire_resistance.yaml holds 2.13's and 2.14's target values."""
    sheet, via = rnet.tech()
    assert sheet == {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088}
    assert via == {"Via1": 9.0, "Via2": 9.0}


@pytest.mark.parametrize("text, words", [
    ("sheet_ohm_per_square: {Metal1: 0.11, Metal2: 0.088}\nvia_ohm_per_cut: {Via1: 9, Via2: 9}\n",
     "Metal3 is not a positive number"),
    ("sheet_ohm_per_square: {Metal1: 0.11, Metal2: 0.088, Metal3: -1}\n"
     "via_ohm_per_cut: {Via1: 9, Via2: 9}\n", "Metal3 is not a positive number"),
    ("sheet_ohm_per_square: {Metal1: 0.11, Metal2: 0.088, Metal3: 0.088}\n", "no 'via_ohm_per_cut'"),
    ("[", "no readable resistance file"),
])
def test_a_garbled_resistance_file_is_an_error(tmp_path, text, words):
    f = tmp_path / "r.yaml"
    f.write_text(text)
    with pytest.raises(rnet.RnetError, match=words):
        rnet.tech(f)


def test_every_net_of_the_built_cells_has_its_network():
    for cell in ("cml_latch", "cml_dff"):
        b = ROOT / "build" / cell
        nws, problems = rnet.networks(need(b / f"{cell}.gds"), cell, ROOT / "cells" / cell / f"{cell}.spice",
                                      need(b / "layout.txt"), need(b / "footprints.txt"))
        assert not problems
        from readers import netlist
        sub = netlist.one(ROOT / "cells" / cell / f"{cell}.spice", cell)
        nets = {n for d in sub.devices for n in d.nodes} - {"sub!"}
        assert set(nws) == nets
        for nw in nws.values():
            assert nw.ports[nw.anchor] and not nw.apart()


def test_pin_to_terminal_against_a_count_of_squares_and_cuts(tmp_path):
    """D_P of the latch, counted here from its drawn boxes in layout.txt: a
    200 nm Metal2 run from the pin's centre to the Via1's centre, the cuts of
    that via, a 200 nm Metal1 run from the via's centre to the edge of Q1's
    base bar. The network's pin-to-Q1.B resistance must lie within 3 % of the
    count; with vias of 1 micro-ohm, the wires alone within 20 % (measured:
    0.78 ohm against a count of 0.90: the 290 nm via pads and pin box are
    wider than the run, and the module joins the run to the wide base bar
    where this count simply stops at the bar's edge); a sheet resistance off
    by a factor of two is further off."""
    shapes = [l.split() for l in need(BUILD / "layout.txt").read_text().splitlines()
              if l.split()[-1:] == ["D_P"] and l.startswith(("shape", "pin"))]
    box = lambda w: tuple(int(v) for v in w[2:6])
    pin = next(box(w) for w in shapes if w[0] == "pin")
    cuts = [box(w) for w in shapes if w[1] == "Via1"]
    runs2 = [box(w) for w in shapes if w[1] == "Metal2" and min(box(w)[2] - box(w)[0], box(w)[3] - box(w)[1]) == 200]
    runs1 = [box(w) for w in shapes if w[1] == "Metal1" and box(w)[2] - box(w)[0] == 200]
    assert len(cuts) == 1 and runs2 and runs1
    centre = lambda b: ((b[0] + b[2]) / 2, (b[1] + b[3]) / 2)
    (px, py), (vx, vy) = centre(pin), centre(cuts[0])
    assert py == vy
    top_of_m1 = max(b[3] for b in runs1)   # the Metal1 run ends on Q1's base bar
    sheet, via = rnet.tech()
    wires = abs(px - vx) / 200 * sheet["Metal2"] + (top_of_m1 - vy) / 200 * sheet["Metal1"]
    count = wires + via["Via1"] / len(cuts)
    nws, _ = latch_networks()
    got = nws["D_P"].resistance("pin", "Q1.B")
    assert got == pytest.approx(count, rel=0.03), (got, count)
    tiny = tmp_path / "r.yaml"
    tiny.write_text("sheet_ohm_per_square: {Metal1: 0.110, Metal2: 0.088, Metal3: 0.088}\n"
                    "via_ohm_per_cut: {Via1: 1.0e-6, Via2: 1.0e-6}\n")
    nws, _ = latch_networks(tiny)
    assert nws["D_P"].resistance("pin", "Q1.B") == pytest.approx(wires, rel=0.20)


# ---- one net's extraction, on geometry written here
def two_layer_tech():
    return rnet.extractor_tech({"Metal1": 0.1, "Metal2": 0.1, "Metal3": 0.1}, {"Via1": 9.0, "Via2": 9.0},
                               {"Via1": (190, 220), "Via2": (190, 220)})


def wire(*boxes):
    return db.Region([db.Box(*b) for b in boxes])


def test_a_port_off_the_metal_fails_naming_the_net_and_the_port():
    rtech, ids = two_layer_tech()
    geo = {ids["Metal1"]: wire((0, 0, 10000, 200))}
    ports = [("pin", "Metal1", db.Point(100, 100)), ("Q1.B", "Metal1", db.Polygon(db.Box(9800, 0, 10000, 200))),
             ("Q2.B", "Metal1", db.Polygon(db.Box(20000, 0, 20200, 200)))]
    nw, problems = rnet.extract_net("X", ports, geo, rtech, ids, 0.001)
    assert nw is None and problems == ["net X: port(s) Q2.B got no node in the network (off the drawn "
                                       "metal, or on a layer without a conductor)"]
    ports[2] = ("Q2.B", "Metal2", db.Polygon(db.Box(5000, 0, 5200, 200)))   # no Metal2 drawn
    nw, problems = rnet.extract_net("X", ports, geo, rtech, ids, 0.001)
    assert nw is None and "Q2.B got no node" in problems[0]


def test_a_network_that_falls_apart_fails_naming_the_net():
    rtech, ids = two_layer_tech()
    geo = {ids["Metal1"]: wire((0, 0, 1000, 200), (2000, 0, 3000, 200))}
    ports = [("pin", "Metal1", db.Point(100, 100)), ("Q1.B", "Metal1", db.Polygon(db.Box(2800, 0, 3000, 200)))]
    nw, problems = rnet.extract_net("X", ports, geo, rtech, ids, 0.001)
    assert nw is None and problems == ["net X: the network falls apart: Q1.B not joined to pin"]


def test_a_straight_wire_is_its_squares():
    """10 um of 200 nm Metal1 at 0.1 ohm/sq, a point port at one end and a
    polygon port over the last 200 nm: 9.8 um / 200 nm = 49 squares from the
    point to the polygon, 4.9 ohm within 2 %."""
    rtech, ids = two_layer_tech()
    geo = {ids["Metal1"]: wire((0, 0, 10000, 200))}
    ports = [("pin", "Metal1", db.Point(0, 100)), ("T.1", "Metal1", db.Polygon(db.Box(9800, 0, 10000, 200)))]
    nw, problems = rnet.extract_net("X", ports, geo, rtech, ids, 0.001)
    assert not problems and nw.resistance("pin", "T.1") == pytest.approx(49 * 0.1, rel=0.02)


# ---- the network file
@pytest.mark.parametrize("name, words", [
    ("no_end.txt", "no 'end' line"),
    ("garbled.txt", "garbled.txt:4: net D_P: 'x9' is not a resistance"),
    ("before_net.txt", "before_net.txt:2: net D_P before its 'net' line"),
    ("anchor.txt", "its anchor Q9.B is not one of its ports"),
    ("apart.txt", "the network falls apart"),
    ("unknown.txt", "unknown.txt:2: not a network line"),
])
def test_a_missing_or_garbled_network_file_fails_naming_the_net(name, words):
    with pytest.raises(rnet.RnetError, match=words):
        rnet.read_networks(CASES / name)
    with pytest.raises(rnet.RnetError, match="no network file"):
        rnet.read_networks(CASES / "none.txt")


def test_the_network_file_reads_back_as_written(tmp_path):
    nws, _ = latch_networks()
    rnet.write_networks(nws, tmp_path / "n.txt")
    back = rnet.read_networks(tmp_path / "n.txt")
    assert {n: (b.anchor, b.ports, b.elements) for n, b in back.items()} == \
        {n: (a.anchor, a.ports, [(x, y, float(f"{r:.9g}")) for x, y, r in a.elements]) for n, a in nws.items()}


# ---- the merged netlist
def merged(tmp_path, nws, scale=1.0, name="m.spice"):
    data = json.loads(need(BUILD / "pex" / "pex.json").read_text())
    out = tmp_path / name
    rnet.merge(need(pathlib.Path(data["netlist_c"])), CELL, data["names"], SPICE, nws, out, scale)
    return out


def run_benches(tmp_path, netlist, tag):
    names = str(need(BUILD / "pex" / "pex.json"))
    for mod in (tail, delay):
        short = mod.__name__.split(".")[-1]
        assert mod.main(["--cell", CELL, "--netlist", str(netlist), "--names", names, "--corner", "typical",
                         "--out", str(tmp_path / tag / short)]) == 0
    t = json.loads((tmp_path / tag / "tail" / "tail.json").read_text())["current_a"]["typical"]["d1"]
    d = json.loads((tmp_path / tag / "delay" / "delay.json").read_text())["delays_s"]["typical"]["clk_to_q"]
    return t, d["rise"], d["fall"]


def test_every_resistance_zero_gives_the_capacitance_only_results(tmp_path):
    nws = rnet.read_networks(need(BUILD / "pex" / f"{CELL}.rnet.txt"))
    zero = run_benches(tmp_path, merged(tmp_path, nws, scale=0.0), "zero")
    caps = run_benches(tmp_path, need(BUILD / "pex" / f"{CELL}.pex.spice"), "caps")
    assert not [l for l in (tmp_path / "m.spice").read_text().splitlines() if l.startswith("RW")]
    for z, c in zip(zero, caps):
        assert z == pytest.approx(c, rel=1e-3)


def test_one_via_made_worse_moves_the_figures_the_right_way(tmp_path):
    """The tail's emitter net ES: its largest element (one Via1 cut, 9 ohm,
    with the bit of metal the module lumps with it) doubled in a copy of the
    networks. Less tail current, a slower CLK->Q on both edges than with the
    networks as extracted."""
    nws = rnet.read_networks(need(BUILD / "pex" / f"{CELL}.rnet.txt"))
    base = run_benches(tmp_path, merged(tmp_path, nws, name="base.spice"), "base")
    es = nws["ES"]
    k = max(range(len(es.elements)), key=lambda i: es.elements[i][2])
    a, b, r = es.elements[k]
    assert 9.0 <= r < 9.5
    es.elements[k] = (a, b, 2 * r)
    worse = run_benches(tmp_path, merged(tmp_path, nws, name="worse.spice"), "worse")
    assert worse[0] < base[0] and worse[1] > base[1] and worse[2] > base[2], (base, worse)


def test_the_extraction_gate_reports_the_networks():
    data = json.loads(need(BUILD / "pex" / "pex.json").read_text())
    assert data["verdict"] == "pass" and pathlib.Path(data["netlist"]).name == f"{CELL}.rc.spice"
    assert data["resistors"] > 0 and set(data["networks"]) >= {"Q_P", "Q_N", "ES", "VB"}
    assert all(n["ohms"] > 0 for n in data["networks"].values())
