"""The electromigration gate (checks/em.py, specification 5.7).

Small cells are drawn here with klayout.db into tmp_path, with their hand
schematic, layout.txt and footprints.txt written beside them: a top cell
'emcase' (20 x 10 um) and sub-cells standing for kit devices, an 'rppd'
(two Metal1 heads with their Cont bars, as the kit's rppd w=1u) and a
'ptap1' (one Metal1 bar over one 1650 x 160 nm Cont bar, as an npn13G2
collector). The base cell: R1 at (10000, 5000) between port A (its lower
head, y = 4720) and port B (its upper head, a 1.6 um wide Metal1 up to the
label). Limits come from spec/spec.yaml (Metal1 0.36 mA up to 0.36 um, then
1 mA/um; Metal2 0.6 mA up to 0.30 um, then 2 mA/um; Via1 0.4 mA a cut; Cont
0.3 mA a cut; rppd head 1.2 mA/um). The currents files for the error cases
are in tests/cases/em/ (read by the shared reader benches.currents.read,
then cross-checked by the gate; written by tests/cases/em/make_currents.py);
the latch run reads the main build (build/cml_latch) with
tests/cases/em/cml_latch.currents.txt (written for the test, not simulated).
A currents file holds every DC proof point times every logic state of its
cell (benches/currents.py): emcase is given the latch's six logic states
here (the fixture emcase_states), and its files hold the states a test
gives first, then no current in the others.
The synthetic layouts drawn as the current-sized router draws (700 nm wires
one track off their grid line, 2 x 2 via arrays in pads, node squares,
stubs covering a terminal bar) check that overlapping shapes of one tree
give no loop and are judged at the wires' widths, that cuts joined by one
wire or pad on both metals are one array whatever their arrangement
(diagonal cuts, two arrays on one wire; and in the built latch, each 3-cut
array that lost its corner cut), and that a real loop (a ring, two arrays
joined only by a detour, a detour) is still one. A terminal's own metal
between its cuts and the wire is judged on small cases and on the built
latch (its tail resistor's VEE head; the load heads lie wholly on the GND
rail). The rails of an abutment
array are judged on stand-in cells that have rails only, put together by
klayout/array.py.
"""
import decimal
import fractions
import json
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest
import yaml

from benches import bench, currents
from checks import em
from readers import spec
from tests.built import need

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "em"
F = fractions.Fraction
M1, M2, V1, CONT, POLY = (8, 0), (10, 0), (19, 0), (6, 0), (5, 0)
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25)}
W, H = 20000, 10000
Y1, Y2 = 4720, 6180   # centres of R1's lower and upper heads


class Case:
    """A cell 'emcase' with its schematic, layout.txt and footprints.txt."""

    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("emcase")
        self.cells, self.insts, self.devices, self.ports = {}, [], [], []

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.ly.layer(*layer)).insert(db.Box(min(x0, x1), min(y0, y1),
                                                             max(x0, x1), max(y0, y1)))

    def label(self, metal, name, x, y):
        self.top.shapes(self.ly.layer(*TEXT[metal])).insert(db.Text(name, db.Trans(x, y)))
        if name not in self.ports:
            self.ports.append(name)

    def _cell(self, pcell, params):
        key = (pcell, params)
        if key not in self.cells:
            c = self.ly.create_cell(pcell if not any(k[0] == pcell for k in self.cells)
                                    else f"{pcell}${len(self.cells)}")
            terms = {}
            if pcell == "rppd":
                terms = {"1": (20, -430, 980, -130), "2": (20, 1030, 980, 1330)}
                for b in ((70, -360, 930, -200), (70, 1100, 930, 1260)):
                    c.shapes(self.ly.layer(*CONT)).insert(db.Box(*b))
                c.shapes(self.ly.layer(*POLY)).insert(db.Box(-200, -610, 1200, 1510))
            else:   # ptap1 standing in for a collector bar
                terms = {"1": (-925, 0, 925, 240)}
                c.shapes(self.ly.layer(*CONT)).insert(db.Box(-825, 40, 825, 200))
            for b in terms.values():
                c.shapes(self.ly.layer(*M1)).insert(db.Box(*b))
            self.cells[key] = (c, terms)
        return self.cells[key]

    def rppd(self, name, n1, n2, x, y, w="2u"):
        """An rppd: head 1 at y - 430..y - 130, head 2 at y + 1030..y + 1330."""
        params = f"w={w} l=0.9u b=0"
        c, _t = self._cell("rppd", params)
        self.top.insert(db.CellInstArray(c.cell_index(), db.Trans(x, y)))
        self.insts.append(f"inst {name} rppd {x} {y} R0 {params}")
        self.devices.append(f"{name} {n1} {n2} sub! rppd {params} m=1")

    def ptap(self, name, n1, x, y):
        """A 'ptap1' whose terminal is a 1850 x 240 bar with a 1650 x 160 Cont bar."""
        c, _t = self._cell("ptap1", "")
        self.top.insert(db.CellInstArray(c.cell_index(), db.Trans(x, y)))
        self.insts.append(f"inst {name} ptap1 {x} {y} R0")
        self.devices.append(f"{name} {n1} sub! ptap1 A=1p P=4u")

    def write(self, tmp_path):
        gds = tmp_path / "emcase.gds"
        self.ly.write(str(gds))
        fp = ["# footprints of the test devices"]
        for (pcell, params), (c, terms) in self.cells.items():
            b = c.bbox()
            fp += [f"footprint {pcell} {params}".rstrip(), f"bbox {b.left} {b.bottom} {b.right} {b.top}"]
            fp += [f"term {t} Metal1 {' '.join(map(str, box))}" for t, box in terms.items()]
            fp.append("end")
        (tmp_path / "footprints.txt").write_text("\n".join(fp) + "\n")
        (tmp_path / "layout.txt").write_text("\n".join([f"cell emcase {W} {H}", *self.insts]) + "\n")
        (tmp_path / "emcase.spice").write_text("\n".join([f".subckt emcase {' '.join(self.ports)}",
                                                         *self.devices, ".ends emcase"]) + "\n")
        return gds


@pytest.fixture(autouse=True)
def emcase_states(monkeypatch):
    """The test cells emcase and the rails-only A and B have the latch's
    logic states (benches/dcop.py)."""
    for name in ("emcase", "A", "B"):
        monkeypatch.setitem(bench.FACTS, name, {"name": name, "kind": "latch"})


def currents_file(tmp_path, states, name="currents.txt"):
    """A currents.txt of states [({(dev, term): amps}, {port: amps})], amps as
    decimal strings, then no current in each further state of every proof
    point x logic state; max lines the largest |value|."""
    points, logic = currents.wanted("emcase")
    pairs = [(p, q) for p in points for q in logic]
    zero = ({key: "0" for key in states[0][0]}, {p: "0" for p in states[0][1]})
    states = states + [zero] * (len(pairs) - len(states))
    lines = ["cell emcase", "netlist emcase.spice", f"points {' '.join(points)}",
             f"logic {' '.join(logic)}", f"states {len(states)}"]
    lines += [f"state {k} {p} {q}" for k, (p, q) in enumerate(pairs, 1)]
    for k, (terms, ports) in enumerate(states, 1):
        lines += [f"i {k} {d} {t} {a}" for (d, t), a in terms.items()]
        lines += [f"port {k} {p} {a}" for p, a in ports.items()]
    for key in states[0][0]:
        lines.append(f"max {' '.join(key)} {max((s[0][key] for s in states), key=lambda a: abs(F(a))).lstrip('-')}")
    for p in states[0][1]:
        lines.append(f"maxport {p} {max((s[1][p] for s in states), key=lambda a: abs(F(a))).lstrip('-')}")
    path = tmp_path / name
    path.write_text("\n".join(lines + ["end"]) + "\n")
    return path


def through_r1(i):
    """One state: i A from port A through R1 to port B."""
    return [({("R1", "1"): i, ("R1", "2"): f"-{i}"}, {"A": i, "B": f"-{i}"})]


def base(case, a_width=1400, b_width=1600, w="2u", metal="Metal1", via_cuts=0, m2_width=None,
         a_end=11000):
    """R1 (A: lower head, B: upper head). Net A: a Metal1 line a_width wide from
    x = 2000 over the whole head (to a_end), its label at x = 2100; with metal='Metal2' the
    label and a Metal2 line m2_width wide run from x = 2000 to a column of
    via_cuts Via1 cuts at x = 8000 (190 nm at the 410 nm minimum pitch, with
    400 nm pads on both metals) and the Metal1 line runs from there."""
    case.rppd("R1", "A", "B", 10000, 5000, w)
    if metal == "Metal1":
        case.box(M1, 2000, Y1 - a_width // 2, a_end, Y1 + a_width // 2)
        case.label("Metal1", "A", 2100, Y1)
    else:
        case.box(M2, 2000, Y1 - m2_width // 2, 8000, Y1 + m2_width // 2)
        case.label("Metal2", "A", 2100, Y1)
        span = via_cuts * 190 + (via_cuts - 1) * 220
        y0 = Y1 - span // 2
        for n in range(via_cuts):
            case.box(V1, 7905, y0 + 410 * n, 8095, y0 + 410 * n + 190)
        for layer in (M1, M2):
            case.box(layer, 7800, y0 - 100, 8200, y0 + span + 100)
        case.box(M1, 8000, Y1 - a_width // 2, a_end, Y1 + a_width // 2)
    case.box(M1, 10500 - b_width // 2, Y2, 10500 + b_width // 2, 9000)
    case.label("Metal1", "B", 10500, 8900)


def gate(tmp_path, case, currents):
    gds = case.write(tmp_path)
    return em.run(gds, "emcase", tmp_path / "emcase.spice", tmp_path / "layout.txt",
                  tmp_path / "footprints.txt", currents, tmp_path / "em")


def judged(r, net, layer, kind):
    return [x for x in r["items"] if (x["net"], x["layer"], x["kind"]) == (net, layer, kind)]


def loaded(r, net, layer, kind):
    """The items of that net, layer and kind that carry current."""
    return [x for x in judged(r, net, layer, kind) if x["current"] > 0]


# ---------------------------------------------------------------- the rules

def test_cut_count_rule():
    cont, via = (160, 180), (190, 220)
    assert em.cut_count((0, 0, 1650, 160), cont) == 5     # npn13G2 C bar
    assert em.cut_count((0, 0, 1520, 160), cont) == 5     # npn13G2 B bar
    assert em.cut_count((0, 0, 860, 160), cont) == 3      # rppd head bar
    assert em.cut_count((0, 0, 160, 160), cont) == 1
    assert em.cut_count((0, 0, 500, 500), cont) == 4      # 2 x 2 at 340 nm pitch
    assert em.cut_count((0, 0, 499, 160), cont) == 1
    assert em.cut_count((0, 0, 150, 160), cont) == 0      # below the minimum cut
    assert em.cut_count((0, 0, 190, 190), via) == 1
    assert em.cut_count((0, 0, 600, 190), via) == 2


def test_cut_sizes_come_from_the_kit_deck():
    assert em.cut_rules() == {"Cont": (160, 180), "Via1": (190, 220), "Via2": (190, 220)}


def test_limits_come_from_spec_yaml():
    lim = em.limits()
    assert lim["Metal1"] == {"w_min": F("0.16e-6"), "w_max": F("0.36e-6"), "i_narrow": F("0.36e-3"),
                             "j": F(1000)}
    assert lim["Metal2"]["i_narrow"] == F("0.6e-3") and lim["Metal3"]["j"] == F(2000)
    assert (lim["Cont"], lim["Via1"], lim["Via2"], lim["rppd_head"]) == \
        (F("0.3e-3"), F("0.4e-3"), F("0.4e-3"), F(1200))


def test_worst_is_the_largest_ratio_in_either_order():
    a = em.item("A", "Metal1", "line", (0, 0), F("0.2e-3"), F("0.36e-3"), 0, "a")
    b = em.item("B", "Metal1", "line", (0, 0), F("0.3e-3"), F("0.36e-3"), 0, "b")
    assert em.worst([a, b])["net"] == "B" and em.worst([b, a])["net"] == "B"


# ---------------------------------------------------------------- lines

@pytest.mark.parametrize("width, amps, verdict", [
    (360, "0.36e-3", "pass"), (360, "0.3601e-3", "fail"),     # narrow: 0.36 mA absolute
    (700, "0.70e-3", "pass"), (700, "0.7001e-3", "fail"),     # wide: 1 mA/um
])
def test_metal1_line_limits(tmp_path, width, amps, verdict):
    c = Case()
    base(c, a_width=width)
    r = gate(tmp_path, c, currents_file(tmp_path, through_r1(amps)))
    lines = loaded(r, "A", "Metal1", "line")
    assert [x["width"] for x in lines] == [width / 1000]
    assert lines[0]["current"] == float(F(amps)) and lines[0]["limit"] == float(F(width, 10**6)
                                                                               if width > 360 else F("0.36e-3"))
    assert r["verdict"] == verdict, r["problems"]
    if verdict == "fail":
        limit = "0.36" if width == 360 else "0.7"
        assert len(r["problems"]) == 1 and r["problems"][0].startswith(
            f"net A Metal1 line at (6.06, 4.72) um: {float(F(amps)) * 1e3:g} mA, limit {limit} mA, ratio 1.000")
        assert r["worst"]["net"] == "A" and r["worst"]["layer"] == "Metal1" and r["worst"]["ratio"] > 1
    else:
        assert r["worst"]["ratio"] == 1.0


@pytest.mark.parametrize("width, amps, verdict", [
    (300, "0.6e-3", "pass"), (300, "0.6001e-3", "fail"),      # narrow: 0.6 mA absolute
    (700, "1.4e-3", "pass"), (700, "1.4001e-3", "fail"),      # wide: 2 mA/um
])
def test_metal2_line_limits(tmp_path, width, amps, verdict):
    c = Case()
    base(c, metal="Metal2", m2_width=width, via_cuts=4, a_width=1600)
    r = gate(tmp_path, c, currents_file(tmp_path, through_r1(amps)))
    lines = loaded(r, "A", "Metal2", "line")
    assert [x["width"] for x in lines if x["span"][0] == [2.1, 4.72]] == [width / 1000]   # from the label
    assert min(x["width"] for x in lines) == width / 1000
    assert r["verdict"] == verdict, r["problems"]
    assert all("Metal2" in p for p in r["problems"]), r["problems"]


def test_width_at_a_step_under_the_midpoint_is_the_narrow_side(tmp_path):
    """A 4 um tall pad (x 3815..7245) over A's 0.36 um line: the line's run
    from the label (2100) to where the pad's pieces join it (6500, the middle
    of the line's piece) lies partly under the pad; its width is the least
    along it, the line's, not the pad's."""
    c = Case()
    base(c, a_width=360)
    c.box(M1, 3815, 4000, 7245, 8000)
    r = gate(tmp_path, c, currents_file(tmp_path, through_r1("0.3601e-3")))
    piece = [x for x in loaded(r, "A", "Metal1", "line") if x["span"] == [[2.1, 4.72], [6.5, 4.72]]]
    assert [x["width"] for x in piece] == [0.36]
    assert r["verdict"] == "fail"


def test_line_below_least_width_fails_whatever_its_current(tmp_path):
    c = Case()
    base(c, a_width=150)
    r = gate(tmp_path, c, currents_file(tmp_path, through_r1("1e-6")))
    assert r["verdict"] == "fail"
    assert any("narrower than the layer's least width 0.16 um" in p for p in r["problems"]), r["problems"]


def test_one_layer_fails_the_others_pass(tmp_path):
    """Metal2 0.3 um at 0.7 mA fails; Metal1 1.4 um, three Via1 cuts, the
    rppd head (w = 2 um) and B's 1.6 um Metal1 pass."""
    c = Case()
    base(c, metal="Metal2", m2_width=300, via_cuts=3)
    r = gate(tmp_path, c, currents_file(tmp_path, through_r1("0.7e-3")))
    assert r["verdict"] == "fail"
    over = [x for x in r["items"] if x["ratio"] > 1]
    assert {(x["net"], x["layer"], x["kind"]) for x in over} == {("A", "Metal2", "line")}
    assert r["problems"] and all(p.startswith("net A Metal2 line") for p in r["problems"]), r["problems"]
    assert r["worst"]["layer"] == "Metal2"
    for net, layer, kind in (("A", "Metal1", "line"), ("A", "Via1", "via"), ("A", "Cont", "rppd head"),
                             ("B", "Metal1", "line"), ("B", "Cont", "rppd head")):
        assert loaded(r, net, layer, kind), (net, layer, kind)


def test_wire_split_lengthwise_by_a_chord_is_judged_by_its_whole_height(tmp_path):
    """A's 700 nm Metal1 wire (y 4370..5070, to x = 9000) narrows to 400 nm
    on its lower edge (to the head): the horizontal chord at y = 4770 cuts the
    700 nm stretch into a 400 and a 300 nm piece. The run from the label
    (in the 300 nm piece) is judged by the whole 700 nm, the 400 nm stretch
    by its 400 nm: at 0.4 mA both pass (a 300 nm judgement would fail it)."""
    c = Case()
    c.rppd("R1", "A", "B", 10000, 5000)
    c.box(M1, 2000, 4370, 9000, 5070)
    c.box(M1, 9000, 4370, 10500, 4770)
    c.label("Metal1", "A", 2100, 4920)
    c.box(M1, 9700, Y2, 11300, 9000)
    c.label("Metal1", "B", 10500, 8900)
    r = gate(tmp_path, c, currents_file(tmp_path, through_r1("0.4e-3")))
    assert r["verdict"] == "pass", r["problems"]
    lines = loaded(r, "A", "Metal1", "line")
    assert [x["width"] for x in lines if x["span"][0] == [2.1, 4.92]] == [0.7]
    assert min(x["width"] for x in lines) == 0.4 and r["worst"]["ratio"] == 1.0


def l_bend(case):
    """Net A: a 700 nm Metal2 L, one track off its grid point (6000, 3000)
    like the router's 2-track wires: across from the label (2100, 3250) to
    x = 6600 (y 2900..3600), then up to y = 8070 (x 5900..6600). At the
    corner a 700 nm pad on Metal1 and Metal2, a 200 nm node square on both
    and a 2 x 2 Via1 array (centre (6250, 3250)) down to a 700 nm Metal1 L to
    R1's head 1; at the top a 2 x 2 Via1 array whose centre lies on R2's head
    1 (R2 at (6000, 8000)). B: R1's head 2 up to its label; C: R2's head 2."""
    case.rppd("R1", "A", "B", 10000, 5000)
    case.rppd("R2", "A", "C", 6000, 8000)
    case.box(M2, 2000, 2900, 6600, 3600)
    case.box(M2, 5900, 2900, 6600, 7800)
    case.label("Metal2", "A", 2100, 3250)
    for layer in (M1, M2):
        case.box(layer, 5900, 2900, 6600, 3600)     # the corner's pad
        case.box(layer, 5900, 2900, 6100, 3100)     # the node square
        case.box(layer, 5900, 7370, 6600, 8070)     # the top pad
    for cy in (3250, 7720):
        for x in (5950, 6360):
            for y in (cy - 300, cy + 110):
                case.box(V1, x, y, x + 190, y + 190)
    case.box(M1, 5900, 2900, 10600, 3600)
    case.box(M1, 9900, 2900, 10600, 4700)
    case.box(M1, 9700, Y2, 11300, 9000)
    case.label("Metal1", "B", 10500, 8900)
    case.box(M1, 6100, 9100, 6900, 9900)
    case.label("Metal1", "C", 6500, 9800)


def two_loads(i1, i2):
    """One state: i1 A from A through R1 to B, i2 A from A through R2 to C."""
    total = str(decimal.Decimal(i1) + decimal.Decimal(i2))
    return [({("R1", "1"): i1, ("R1", "2"): f"-{i1}", ("R2", "1"): i2, ("R2", "2"): f"-{i2}"},
             {"A": total, "B": f"-{i1}", "C": f"-{i2}"})]


@pytest.mark.parametrize("i2, verdict", [("0.7e-3", "pass"), ("0.7001e-3", "fail")])
def test_l_bend_with_pad_via_array_and_node_square_is_one_tree(tmp_path, i2, verdict):
    """The L, its pad, node square and via array overlap at the corner: one
    tree, no loop. Every loaded Metal1 and Metal2 line is judged at 700 nm:
    the run from the label carries both loads (1.4 mA: 2 mA/um x 0.7 um), the
    join of the two arms R2's, the Metal1 L R1's (0.7 mA: 1 mA/um x 0.7 um)."""
    c = Case()
    l_bend(c)
    r = gate(tmp_path, c, currents_file(tmp_path, two_loads("0.7e-3", i2)))
    assert not [p for p in r["problems"] if "loop" in p], r["problems"]
    m2, m1 = loaded(r, "A", "Metal2", "line"), loaded(r, "A", "Metal1", "line")
    assert {x["width"] for x in m2} == {0.7} and {x["width"] for x in m1} == {0.7}
    total = float(F("0.7e-3") + F(i2))
    assert [x["current"] for x in m2 if x["span"][0] == [2.1, 3.25]] == [total]
    assert [(x["span"], x["current"]) for x in m2 if "join" in x["what"]] == \
        [([[5.9, 3.6], [6.6, 3.6]], float(F(i2)))]
    assert {x["current"] for x in m1} == {0.7e-3}
    assert sorted((x["cuts"], x["current"]) for x in judged(r, "A", "Via1", "via")) == \
        sorted([(4, 0.7e-3), (4, float(F(i2)))])
    assert r["verdict"] == verdict, r["problems"]
    if verdict == "fail":
        assert r["problems"] and all(p.startswith("net A Metal2 line") for p in r["problems"]), r["problems"]
        assert {tuple(x["span"][0]) for x in r["items"] if x["ratio"] > 1} == {(2.1, 3.25)}


def test_ring_of_metal2_around_a_hole_is_a_loop(tmp_path):
    """A's 700 nm Metal2 line with a ring hung below it (legs at x 4000..4300
    and 5700..6000 down to a bar at y 2000..2300): its merged metal has a
    hole, a loop."""
    c = Case()
    base(c, metal="Metal2", m2_width=700, via_cuts=4, a_width=1600)
    for b in ((4000, 2000, 4300, 4400), (5700, 2000, 6000, 4400), (4000, 2000, 6000, 2300)):
        c.box(M2, *b)
    r = gate(tmp_path, c, currents_file(tmp_path, through_r1("0.3e-3")))
    assert r["verdict"] == "fail"
    assert [p for p in r["problems"] if "loop" in p] == \
        ["net A: its wiring has a loop on Metal2; a loop needs a resistive solve (issue 8), "
         "the net is not judged"]
    assert not judged(r, "A", "Metal2", "line") and judged(r, "B", "Metal1", "line")


def test_two_via_arrays_on_one_metal_both_sides_are_one_array(tmp_path):
    """A second Via1 array (two cuts at x = 5500) joins A's Metal2 line to a
    Metal1 box under it that runs on into the Metal1 of the first array (four
    cuts at x = 8000): the two clusters are joined by one Metal2 and one
    Metal1 within their bounding box, so they are one array of six cuts, not
    a loop (rule 2b)."""
    c = Case()
    base(c, metal="Metal2", m2_width=700, via_cuts=4, a_width=1600)
    c.box(M1, 5000, Y1 - 350, 8000, Y1 + 350)
    for y in (Y1 - 300, Y1 + 110):
        c.box(V1, 5405, y, 5595, y + 190)
    r = gate(tmp_path, c, currents_file(tmp_path, through_r1("0.3e-3")))
    assert r["verdict"] == "pass", r["problems"]
    assert [(x["cuts"], x["current"]) for x in judged(r, "A", "Via1", "via")] == [(6, 0.3e-3)]


def test_two_via_arrays_joined_by_a_detour_are_a_loop(tmp_path):
    """The second array's Metal1 box (x 5200..5800) reaches the first array's
    pad only by a Metal1 detour below A's Metal2 line (y 2600..3200): within
    the two clusters' bounding box their Metal1 is not one piece, so they are
    two arrays, and with the Metal2 line over both a loop."""
    c = Case()
    base(c, metal="Metal2", m2_width=700, via_cuts=4, a_width=1600)
    for b in ((5200, Y1 - 350, 5800, Y1 + 350), (5200, 2600, 5800, Y1 - 350), (5200, 2600, 8200, 3200),
              (7800, 2600, 8200, 3910)):
        c.box(M1, *b)
    for y in (Y1 - 300, Y1 + 110):
        c.box(V1, 5405, y, 5595, y + 190)
    r = gate(tmp_path, c, currents_file(tmp_path, through_r1("0.3e-3")))
    assert r["verdict"] == "fail"
    assert [p for p in r["problems"] if "loop" in p] == \
        ["net A: its wiring has a loop on Metal1, Metal2, Via1; a loop needs a resistive solve "
         "(issue 8), the net is not judged"]


def diagonal(case, keep):
    """A's 1.4 um Metal2 wire (x 2000..8900, label at x 2100) over a 1.4 um
    Metal1 wire (x 7500..11000) across R1's whole head 1, joined by the Via1
    cuts k in keep of a diagonal: x 7700 + 410 k, y Y1 - 600 + 410 k (gaps of
    220 nm in x and in y, more than the cut spacing apart corner to corner)."""
    case.rppd("R1", "A", "B", 10000, 5000)
    case.box(M2, 2000, Y1 - 700, 8900, Y1 + 700)
    case.label("Metal2", "A", 2100, Y1)
    case.box(M1, 7500, Y1 - 700, 11000, Y1 + 700)
    for k in keep:
        case.box(V1, 7700 + 410 * k, Y1 - 600 + 410 * k, 7890 + 410 * k, Y1 - 410 + 410 * k)
    case.box(M1, 9700, Y2, 11300, 9000)
    case.label("Metal1", "B", 10500, 8900)


@pytest.mark.parametrize("keep, amps, verdict", [
    ((0, 1, 2), "1.2e-3", "pass"), ((0, 1, 2), "1.2001e-3", "fail"), ((0, 2), "1.2e-3", "fail")])
def test_diagonal_cuts_between_two_wires_are_one_array(tmp_path, keep, amps, verdict):
    """Cuts on a diagonal, no two within the cut spacing of each other, all
    between the same Metal2 and Metal1 wire: one array of their cuts (rule
    2b). Three carry 1.2 mA (0.4 mA a cut), not 1.2001 mA; with the middle
    one gone two cuts fail naming the cuts, not a loop."""
    c = Case()
    diagonal(c, keep)
    r = gate(tmp_path, c, currents_file(tmp_path, through_r1(amps)))
    vias = judged(r, "A", "Via1", "via")
    assert [(x["cuts"], x["current"], x["limit"]) for x in vias] == \
        [(len(keep), float(F(amps)), float(F("0.4e-3") * len(keep)))]
    assert r["verdict"] == verdict, r["problems"]
    assert not [p for p in r["problems"] if "loop" in p]
    if verdict == "fail":
        assert len(r["problems"]) == 1 and r["problems"][0].startswith("net A Via1 via at ") \
            and f"{len(keep)} cut(s)" in r["problems"][0], r["problems"]


def test_a_corner_cut_lost_in_the_built_latch_fails_naming_the_cuts(tmp_path):
    """Each 3-cut L array of the built latch's top cell (Via1 and Via2) in
    turn loses its corner cut in a copy of the GDS: the two cuts left lie
    diagonal in their pads, whose metal chords cut into several pieces. With
    the latch's own currents the gate fails naming that array of 2 cuts and
    nothing else: never a loop."""
    build = ROOT / "build" / "cml_latch"
    src = need(build / "cml_latch.gds")
    ly = db.Layout()
    ly.read(str(src))
    corners = []
    for layer in (V1, (29, 0)):
        shapes = ly.cell("cml_latch").shapes(ly.find_layer(*layer))
        boxes = [(b.left, b.bottom, b.right, b.top) for b in (x.bbox() for x in shapes.each())]
        for _bb, arr in em.groups(boxes, 220):
            for k in arr if len(arr) == 3 else []:
                a, b = [o for o in arr if o != k]
                # the corner of an L: in line with each other cut, which are not in line
                if {k[0] == a[0], k[1] == a[1]} == {k[0] == b[0], k[1] == b[1]} == {True, False} \
                        and a[0] != b[0] and a[1] != b[1]:
                    corners.append((layer, k))
    assert len(corners) >= 10, corners
    for n, (layer, k) in enumerate(corners):
        ly = db.Layout()
        ly.read(str(src))
        shapes = ly.cell("cml_latch").shapes(ly.find_layer(*layer))
        shapes.erase(next(x for x in shapes.each() if (x.bbox().left, x.bbox().bottom) == k[:2]))
        gds = tmp_path / f"corner{n}.gds"
        ly.write(str(gds))
        r = em.run(gds, "cml_latch", ROOT / "cells" / "cml_latch" / "cml_latch.spice", build / "layout.txt",
                   build / "footprints.txt", need(build / "currents" / "currents.txt"), tmp_path / f"em{n}")
        via = "Via1" if layer == V1 else "Via2"
        assert r["verdict"] == "fail" and len(r["problems"]) == 1, (k, r["problems"])
        assert f" {via} via at " in r["problems"][0] and "2 cut(s)" in r["problems"][0], (k, r["problems"])


def test_covering_stub_over_a_bar_reaches_the_terminal(tmp_path):
    """As the router draws a stub onto a collector bar: a Metal1 box covering
    T1's whole bar (x 9075..10925, y 4600..4840) and its node (to x 11350,
    y 5190), a 200 nm node square at its end, a 745 nm pad on Metal1 and
    Metal2 overlapping it and a 3-cut Via1 array in the pad up to A's 700 nm
    Metal2 wire. One tree; T1.1 is reached through the stub."""
    c = Case()
    c.ptap("T1", "A", 10000, 4600)
    c.box(M1, 9075, 4600, 11350, 5190)
    c.box(M1, 11150, 4990, 11350, 5190)
    for layer in (M1, M2):
        c.box(layer, 10150, 4945, 10895, 5690)
    for x, y in ((10200, 4995), (10610, 4995), (10200, 5405)):
        c.box(V1, x, y, x + 190, y + 190)
    c.box(M2, 2000, 4990, 10895, 5690)
    c.label("Metal2", "A", 2100, 5340)
    r = gate(tmp_path, c, currents_file(tmp_path, [({("T1", "1"): "0.6e-3"}, {"A": "0.6e-3"})]))
    assert r["verdict"] == "pass", r["problems"]
    assert [(x["cuts"], x["current"]) for x in judged(r, "A", "Cont", "contact")] == [(5, 0.6e-3)]
    assert [(x["cuts"], x["current"]) for x in judged(r, "A", "Via1", "via")] == [(3, 0.6e-3)]
    assert [(x["width"], x["current"]) for x in loaded(r, "A", "Metal1", "line")] == [(0.745, 0.6e-3)]


def test_pieces_of_one_wire_touching_a_terminal_are_one_contact(tmp_path):
    """A 700 nm pad overlapping R1's head 1 (x 10020..10980, y 4570..4870)
    and a stub box resting on the head's top edge across it: the horizontal
    chords make two pieces meeting the head, one overlapping it, one only
    touching; they are joined to each other, so to the head once (no loop).
    A 2 x 2 Via1 array in the pad's upper part takes the current up to A's
    700 nm Metal2 wire."""
    c = Case()
    c.rppd("R1", "A", "B", 10000, 5000)
    c.box(M1, 10100, 4590, 10800, 5290)
    c.box(M1, 9850, 4870, 11100, 5040)
    c.box(M2, 10100, 4590, 10800, 5290)
    for x in (10150, 10560):
        for y in (4640, 5050):
            c.box(V1, x, y, x + 190, y + 190)
    c.box(M2, 2000, 4590, 10800, 5290)
    c.label("Metal2", "A", 2100, 4940)
    c.box(M1, 9700, Y2, 11300, 9000)
    c.label("Metal1", "B", 10500, 8900)
    r = gate(tmp_path, c, currents_file(tmp_path, through_r1("0.6e-3")))
    assert r["verdict"] == "pass", r["problems"]
    assert [(x["cuts"], x["current"]) for x in judged(r, "A", "Via1", "via")] == [(4, 0.6e-3)]
    assert [x["current"] for x in judged(r, "A", "Cont", "rppd head")] == [0.6e-3]
    # joined at the piece of the larger overlap: the chord from the touching piece carries it
    assert [(x["span"], x["width"], x["current"]) for x in loaded(r, "A", "Metal1", "line")
            if "join" in x["what"]] == [([[10.1, 4.87], [10.8, 4.87]], 0.7, 0.6e-3)]


def test_via_array_on_a_terminals_metal_is_that_terminal(tmp_path):
    """A's 700 nm Metal2 wire ends over R1's head 1 with two Via1 cuts whose
    centre lies on the head's metal, no top-cell Metal1 there: the array is
    attached to the terminal on Metal1. The head's metal beside the cuts,
    with the part of its Cont bar (480 of 860 nm) not under them, is its
    terminal metal, judged at its least section, the 220 nm between the two
    cuts."""
    c = Case()
    c.rppd("R1", "A", "B", 10000, 5000)
    c.box(M2, 2000, Y1 - 350, 10800, Y1 + 350)
    c.label("Metal2", "A", 2100, Y1)
    for x in (10100, 10510):
        c.box(V1, x, Y1 - 95, x + 190, Y1 + 95)
    c.box(M1, 9700, Y2, 11300, 9000)
    c.label("Metal1", "B", 10500, 8900)
    r = gate(tmp_path, c, currents_file(tmp_path, through_r1("0.6e-3")))
    assert r["verdict"] == "pass", r["problems"]
    assert [(x["cuts"], x["current"]) for x in judged(r, "A", "Via1", "via")] == [(2, 0.6e-3)]
    assert [(x["width"], x["share"], x["current"]) for x in terminal_metal(r, "A")] == \
        [(0.22, pytest.approx(480 / 860), pytest.approx(0.6e-3 * 480 / 860))]


def test_via_array_centred_on_a_chord_goes_to_the_piece_it_overlaps_most(tmp_path):
    """A 2 x 2 Via1 array (x 9200..9800, y 4770..5370) centred on the chord
    y = 5070 between A's 700 nm Metal2 wire and a box above it (x 9300..10000):
    the array overlaps the wire's piece more (600 x 300 nm against 500 x 300
    nm) and is attached there, so the box above is a dead end."""
    c = Case()
    c.rppd("R1", "A", "B", 10000, 5000)
    c.box(M2, 2000, 4370, 10000, 5070)
    c.box(M2, 9300, 5070, 10000, 5700)
    c.label("Metal2", "A", 2100, Y1)
    for x in (9200, 9610):
        for y in (4770, 5180):
            c.box(V1, x, y, x + 190, y + 190)
    c.box(M1, 9150, 4570, 10500, 5420)
    c.box(M1, 9700, Y2, 11300, 9000)
    c.label("Metal1", "B", 10500, 8900)
    r = gate(tmp_path, c, currents_file(tmp_path, through_r1("0.6e-3")))
    assert r["verdict"] == "pass", r["problems"]
    assert [(x["span"], x["current"]) for x in judged(r, "A", "Metal2", "line") if "join" in x["what"]] == \
        [([[9.3, 5.07], [10.0, 5.07]], 0.0)]
    assert [(x["cuts"], x["current"]) for x in judged(r, "A", "Via1", "via")] == [(4, 0.6e-3)]


def test_current_crossing_a_wire_straight_is_judged_at_the_joins(tmp_path):
    """A's 700 nm Metal2 wire comes down from its label (x 4000..4700), crosses
    a 200 nm Metal2 wire of its own net (y 5000..5200, x 2000..14000) and goes
    on 100 nm to the right (x 4100..4800) to a 2 x 2 Via1 array and a 1.4 um
    Metal1 wire to R1's head 1. The current crosses the 200 nm wire's piece
    straight (its two joins overlap by 600 nm, more than the piece is
    thick): 1.2 mA is judged at the 700 nm joins and wire, not as a run along
    the 200 nm wire (0.6 mA)."""
    c = Case()
    c.rppd("R1", "A", "B", 10000, 5000)
    c.box(M2, 4000, 5200, 4700, 9000)
    c.label("Metal2", "A", 4350, 8900)
    c.box(M2, 2000, 5000, 14000, 5200)
    c.box(M2, 4100, 2000, 4800, 5000)
    for x in (4150, 4560):
        for y in (2050, 2460):
            c.box(V1, x, y, x + 190, y + 190)
    c.box(M1, 4100, 1300, 10600, 2700)
    c.box(M1, 9600, 1300, 11000, 4700)
    c.box(M1, 9700, Y2, 11300, 9000)
    c.label("Metal1", "B", 10500, 8900)
    r = gate(tmp_path, c, currents_file(tmp_path, through_r1("1.2e-3")))
    assert r["verdict"] == "pass", r["problems"]
    m2 = loaded(r, "A", "Metal2", "line")
    assert {x["width"] for x in m2} == {0.7} and {x["current"] for x in m2} == {1.2e-3}
    assert sorted(x["span"] for x in m2 if "join" in x["what"]) == \
        [[[4.0, 5.2], [4.7, 5.2]], [[4.1, 5.0], [4.8, 5.0]]]


def test_pieces_meeting_at_a_corner_only_are_not_joined(tmp_path):
    """A's Metal1 box (to x 6000, y 3000..4000) and a box on to R1's head
    (from x 6000, y 4000..4800) meet at one corner point: no join, the head
    is not reached from the port."""
    c = Case()
    c.rppd("R1", "A", "B", 10000, 5000)
    c.box(M1, 2000, 3000, 6000, 4000)
    c.label("Metal1", "A", 2100, 3500)
    c.box(M1, 6000, 4000, 10500, 4800)
    c.box(M1, 9700, Y2, 11300, 9000)
    c.label("Metal1", "B", 10500, 8900)
    r = gate(tmp_path, c, currents_file(tmp_path, through_r1("0.3e-3")))
    assert r["verdict"] == "fail"
    assert any(p.startswith("net A:") and "R1.1" in p and "reached" in p for p in r["problems"]), r["problems"]


# ---------------------------------------------------------------- vias and contacts

@pytest.mark.parametrize("cuts, verdict", [(3, "pass"), (2, "fail")])
def test_via_array_cut_count(tmp_path, cuts, verdict):
    c = Case()
    base(c, metal="Metal2", m2_width=700, via_cuts=cuts)
    r = gate(tmp_path, c, currents_file(tmp_path, through_r1("1.2e-3")))
    vias = judged(r, "A", "Via1", "via")
    assert [(x["cuts"], x["limit"]) for x in vias] == [(cuts, float(F("0.4e-3") * cuts))]
    assert r["verdict"] == verdict, r["problems"]
    if verdict == "fail":
        assert r["problems"] == [p for p in r["problems"] if p.startswith("net A Via1 via at (8.0, 4.72) um")]


@pytest.mark.parametrize("amps, verdict", [("1.2e-3", "pass"), ("1.2001e-3", "fail")])
def test_rppd_head_limit_per_um_of_width(tmp_path, amps, verdict):
    c = Case()
    base(c, w="1u")
    r = gate(tmp_path, c, currents_file(tmp_path, through_r1(amps)))
    heads = judged(r, "A", "Cont", "rppd head") + judged(r, "B", "Cont", "rppd head")
    assert [(x["width"], x["limit"]) for x in heads] == [(1.0, 1.2e-3), (1.0, 1.2e-3)]
    assert r["verdict"] == verdict, r["problems"]
    if verdict == "fail":
        assert len(r["problems"]) == 2 and all("rppd head" in p and "R1." in p for p in r["problems"])


def test_rppd_head_reads_w_from_the_layout(tmp_path):
    c = Case()
    base(c, w="2u")
    r = gate(tmp_path, c, currents_file(tmp_path, through_r1("1.4e-3")))
    assert [x["limit"] for x in judged(r, "A", "Cont", "rppd head")] == [2.4e-3]
    assert r["verdict"] == "pass", r["problems"]


@pytest.mark.parametrize("amps, verdict", [("1.5e-3", "pass"), ("1.5001e-3", "fail")])
def test_contact_bar_counts_as_minimum_cuts(tmp_path, amps, verdict):
    """A 1650 x 160 Cont bar is 5 cuts: 1.5 mA (A's Metal1 covers the whole bar)."""
    c = Case()
    c.ptap("T1", "A", 10000, 4600)
    c.box(M1, 2000, 4000, 11000, 5600)
    c.label("Metal1", "A", 2100, 4800)
    r = gate(tmp_path, c, currents_file(tmp_path, [({("T1", "1"): amps}, {"A": amps})]))
    conts = judged(r, "A", "Cont", "contact")
    assert [(x["cuts"], x["limit"]) for x in conts] == [(5, 1.5e-3)]
    assert r["verdict"] == verdict, r["problems"]


# ---------------------------------------------------------------- a terminal's own metal

def terminal_metal(r, net):
    return judged(r, net, "Metal1", "terminal metal")


@pytest.mark.parametrize("amps, verdict", [("1.92e-3", "pass"), ("1.9201e-3", "fail")])
def test_terminal_metal_between_its_cuts_and_the_wire(tmp_path, amps, verdict):
    """B's 2 um wide box covers R1's head 2 from its middle (y 6180) up, as
    the GND rail covers a load's head: the lower half of the head's Cont bar
    (y 6100..6180 of 6100..6260) lies under the head's own Metal1 only, so
    half of R1's current crosses that metal, 0.96 um across, into B's box:
    0.96 mA at 1 mA/um, so the rest of the cell (2 um wires, a 2 um head)
    passes at 1.92 mA and this item alone fails at 1.9201 mA."""
    c = Case()
    base(c, a_width=2000, b_width=2000)
    r = gate(tmp_path, c, currents_file(tmp_path, through_r1(amps)))
    items = terminal_metal(r, "B")
    assert [(x["width"], x["share"], x["current"], x["limit"]) for x in items] == \
        [(0.96, 0.5, float(F(amps) / 2), 0.96e-3)]
    assert not terminal_metal(r, "A")   # A's wire covers head 1 whole
    assert r["verdict"] == verdict, r["problems"]
    if verdict == "fail":
        assert len(r["problems"]) == 1 and r["problems"][0].startswith(
            "net B Metal1 terminal metal at (10.5, 6.105) um: 0.96005 mA, limit 0.96 mA") \
            and "R1.2 rppd Metal1 0.96 um across" in r["problems"][0], r["problems"]
    else:
        assert r["worst"]["kind"] == "terminal metal" and r["worst"]["ratio"] == 1.0


@pytest.mark.parametrize("route, width, share", [
    ((10500, 4800, 11500, 6000), 0.55, 1.0),          # the edges it crosses, 480 + 70 nm, are the least
    ((10900, 4600, 11500, 6000), 0.3, 830 / 860)])     # the head's 300 nm, across x, is the least
def test_terminal_metal_width_is_the_least_of_its_edges_and_its_section(tmp_path, route, width, share):
    """A's wire covers a corner of R1's head 1 (x 10020..10980, y 4570..4870;
    Cont bar x 10070..10930, y 4640..4800). Wide and low over it, the head's
    bare metal meets the wire along 480 nm of horizontal and 70 nm of vertical
    edge: the current crosses the longer ones, in y, where the head is 960 nm
    across, so the 550 nm of edge are the least. Narrow and tall over it, it
    meets 270 nm of vertical and 80 nm of horizontal edge: the current runs
    in x through the head's 300 nm, less than the 350 nm of edge."""
    c = Case()
    c.rppd("R1", "A", "B", 10000, 5000)
    c.box(M1, *route)
    c.label("Metal1", "A", 11200, 5500)
    c.box(M1, 9700, Y2, 11300, 9000)
    c.label("Metal1", "B", 10500, 8900)
    r = gate(tmp_path, c, currents_file(tmp_path, through_r1("0.3e-3")))
    assert r["verdict"] == "pass", r["problems"]
    assert [(x["width"], x["share"], x["current"]) for x in terminal_metal(r, "A")] == \
        [(width, pytest.approx(share), pytest.approx(0.3e-3 * share))]


def test_rppd_heads_of_the_built_latch_against_their_rails(tmp_path):
    """The built latch with its own currents: the loads' GND heads lie
    wholly on the GND rail (Metal1 from y 18.75 um; the heads' Metal1
    19.03..19.33 um), so no PCell metal of theirs lies between their Cont
    and the rail: no terminal-metal item. RE's VEE head reaches 120 nm above
    the VEE rail's edge (y 2.25 um) and 50 of its Cont bar's 160 nm lie
    there: judged as terminal metal 0.96 um across with that share of the
    largest |i| of RE.1 in currents.txt. (The limit at the boundary is held
    by test_terminal_metal_between_its_cuts_and_the_wire.)"""
    from benches import currents as bench_currents
    build = ROOT / "build" / "cml_latch"
    cur = need(build / "currents" / "currents.txt")
    i_max = max(abs(F(repr(a))) for a in bench_currents.read(cur)["i"][("RE", "1")])
    r = em.run(need(build / "cml_latch.gds"), "cml_latch", ROOT / "cells" / "cml_latch" / "cml_latch.spice",
               build / "layout.txt", build / "footprints.txt", cur, tmp_path / "em")
    assert r["verdict"] == "pass", r["problems"]
    assert [x for x in judged(r, "GND", "Metal1", "terminal metal") if x["what"].startswith("RL")] == []
    heads = [x for x in judged(r, "VEE", "Metal1", "terminal metal") if x["what"].startswith("RE")]
    assert [(x["what"].split()[0], x["width"], x["share"]) for x in heads] == [("RE.1", 0.96, 0.3125)]
    assert heads[0]["current"] == pytest.approx(float(i_max * F(50, 160)), rel=1e-9)
    assert heads[0]["ratio"] == pytest.approx(float(i_max * F(50, 160) / F("0.96e-3")), rel=1e-9)


@pytest.mark.parametrize("amps, verdict", [("0.36e-3", "pass"), ("0.3601e-3", "fail")])
def test_route_through_device_metal(tmp_path, amps, verdict):
    """Port A reaches R1's head 1 and, from it, R2's head 1: R2's current
    crosses R1's head metal (300 nm tall, so 0.36 mA as a narrow Metal1 line)
    between A's line (ending at x = 10500) and the box on to R2."""
    c = Case()
    base(c, a_end=10500)
    c.rppd("R2", "A", "C", 14000, 5000)
    c.box(M1, 10900, Y1 - 700, 14500, Y1 + 700)
    c.box(M1, 14500 - 800, Y2, 14500 + 800, 9000)
    c.label("Metal1", "C", 14500, 8900)
    state = {("R1", "1"): "0", ("R1", "2"): "0", ("R2", "1"): amps, ("R2", "2"): f"-{amps}"}
    r = gate(tmp_path, c, currents_file(tmp_path, [(state, {"A": amps, "B": "0", "C": f"-{amps}"})]))
    metal = judged(r, "A", "Metal1", "device metal")
    assert [(x["width"], x["current"], x["limit"]) for x in metal] == [(0.3, float(F(amps)), 0.36e-3)]
    assert "R1.1" in metal[0]["what"]
    assert r["verdict"] == verdict, r["problems"]


def test_wire_touching_a_terminal_by_its_edge_reaches_it(tmp_path):
    """A's wire ends in a 200 x 70 nm box whose top edge touches R1's head
    (as the router's stubs do): the wire's metal only touches the head, along
    its top edge; the run of the 200 nm wire from the label reaches it."""
    c = Case()
    c.rppd("R1", "A", "B", 10000, 5000)
    c.box(M1, 10400, 2000, 10600, 4540)
    c.box(M1, 10400, 4500, 10600, 4570)
    c.label("Metal1", "A", 10500, 2100)
    c.box(M1, 9700, Y2, 11300, 9000)
    c.label("Metal1", "B", 10500, 8900)
    r = gate(tmp_path, c, currents_file(tmp_path, through_r1("0.3e-3")))
    assert r["verdict"] == "pass", r["problems"]
    join = [x for x in loaded(r, "A", "Metal1", "line") if x["span"][1] == [10.5, 4.57]]
    assert [(x["width"], x["current"]) for x in join] == [(0.2, 0.3e-3)]


def test_terminal_of_another_net_on_the_metal_is_a_short(tmp_path):
    c = Case()
    base(c)
    c.rppd("R2", "C", "B", 4000, 5000)        # its head 1 sits on A's line
    state = {("R1", "1"): "0.3e-3", ("R1", "2"): "-0.3e-3", ("R2", "1"): "0", ("R2", "2"): "0"}
    r = gate(tmp_path, c, currents_file(tmp_path, [(state, {"A": "0.3e-3", "B": "-0.3e-3"})]))
    assert r["verdict"] == "fail"
    assert "nets A and C are one drawn net (a short)" in r["problems"], r["problems"]
    assert any(p.startswith("net A: its metal") and "holds terminal R2.1 of net C" in p
               for p in r["problems"]), r["problems"]


# ---------------------------------------------------------------- rails

@pytest.mark.parametrize("x", [2000, 17000])
def test_rail_fed_from_either_edge(tmp_path, x):
    """A GND rail across the cell, its one load near one end: every piece of
    the rail carries the whole load, from whichever edge it is fed."""
    c = Case()
    c.rppd("R1", "A", "GND", x, 5000)
    c.box(M1, 0, H - 750, W, H + 750)
    c.label("Metal1", "GND", W // 2, H)
    c.box(M1, x + 100, Y2, x + 900, H - 750)
    c.box(M1, x + 100, 1000, x + 900, Y1)
    c.label("Metal1", "A", x + 500, 1100)
    state = {("R1", "1"): "-0.5e-3", ("R1", "2"): "0.5e-3"}
    r = gate(tmp_path, c, currents_file(tmp_path, [(state, {"A": "-0.5e-3", "GND": "0.5e-3"})]))
    assert r["verdict"] == "pass", r["problems"]
    rail = [x_ for x_ in judged(r, "GND", "Metal1", "line") if x_["where"][1] == H / 1000]
    assert len(rail) == 2 and {x_["width"] for x_ in rail} == {1.5}
    assert [x_["current"] for x_ in rail] == [0.5e-3, 0.5e-3]


# ---------------------------------------------------------------- nets that cannot be judged

def test_loop_stops_the_net(tmp_path):
    c = Case()
    base(c)
    for b in ((5000, Y1, 5200, 3400), (5000, 3400, 10600, 3600), (10400, 3400, 10600, 4600)):
        c.box(M1, *b)
    r = gate(tmp_path, c, currents_file(tmp_path, through_r1("0.3e-3")))
    assert r["verdict"] == "fail"
    assert [p for p in r["problems"] if "loop" in p] == \
        ["net A: its wiring has a loop on Metal1; a loop needs a resistive solve (issue 8), "
         "the net is not judged"]
    assert not judged(r, "A", "Metal1", "line") and judged(r, "B", "Metal1", "line")


def test_terminal_not_reached(tmp_path):
    c = Case()
    c.rppd("R1", "A", "B", 10000, 5000)
    c.box(M1, 2000, Y1 - 700, 9500, Y1 + 700)          # stops short of the head
    c.label("Metal1", "A", 2100, Y1)
    c.box(M1, 9700, Y2, 11300, 9000)
    c.label("Metal1", "B", 10500, 8900)
    r = gate(tmp_path, c, currents_file(tmp_path, through_r1("0.3e-3")))
    assert r["verdict"] == "fail"
    assert "net A: terminal R1.1 is not on the net's metal (not reached)" in r["problems"], r["problems"]


def test_kcl_miss_names_the_net(tmp_path):
    c = Case()
    base(c)
    state = {("R1", "1"): "0.3e-3", ("R1", "2"): "-0.3e-3"}
    r = gate(tmp_path, c, currents_file(tmp_path, [(state, {"A": "0.31e-3", "B": "-0.3e-3"})]))
    assert r["verdict"] == "fail"
    assert [p for p in r["problems"] if "KCL" in p] == \
        [f"net A: KCL miss in state 1 (hbt_typ/res_typ/cap_typ_27C_VEE-2.5V clk1_d1_q1): the currents of its terminals and port sum "
         f"to 1e-05 A, not 0 ({tmp_path / 'currents.txt'})"]


def test_kcl_within_tolerance_passes(tmp_path):
    c = Case()
    base(c)
    state = {("R1", "1"): "0.3e-3", ("R1", "2"): "-0.3e-3"}
    r = gate(tmp_path, c, currents_file(tmp_path, [(state, {"A": "0.30001e-3", "B": "-0.3e-3"})]))
    assert r["verdict"] == "pass", r["problems"]


# ---------------------------------------------------------------- worst of two nets

@pytest.mark.parametrize("order", [("R1", "R2"), ("R2", "R1")])
def test_worst_of_two_nets_in_either_order(tmp_path, order):
    """A (0.36 um) at 0.3 mA: ratio 0.833; C (0.36 um) at 0.2 mA: 0.556."""
    c = Case()
    c.rppd("R1", "A", "B", 10000, 5000)
    c.rppd("R2", "C", "B", 14000, 5000)
    c.box(M1, 2000, Y1 - 180, 10500, Y1 + 180)
    c.label("Metal1", "A", 2100, Y1)
    c.box(M1, 14500, Y1 - 180, 19000, Y1 + 180)
    c.label("Metal1", "C", 18900, Y1)
    c.box(M1, 10500, Y2 - 800, 14500, Y2 + 800)
    c.label("Metal1", "B", 12500, Y2)
    if order == ("R2", "R1"):
        c.devices.reverse()
        c.insts.reverse()
    terms = {("R1", "1"): "0.3e-3", ("R1", "2"): "-0.3e-3", ("R2", "1"): "0.2e-3", ("R2", "2"): "-0.2e-3"}
    r = gate(tmp_path, c, currents_file(tmp_path, [(terms, {"A": "0.3e-3", "C": "0.2e-3", "B": "-0.5e-3"})]))
    assert r["verdict"] == "pass", r["problems"]
    assert r["items"][0]["net"] == {"R1": "A", "R2": "C"}[order[0]]   # items in schematic order
    ratios = [x["ratio"] for x in r["items"]]
    assert r["worst"]["ratio"] == max(ratios) and r["worst"]["net"] == "A" and r["worst"]["layer"] == "Metal1"
    assert abs(r["worst"]["ratio"] - 0.3 / 0.36) < 1e-12


# ---------------------------------------------------------------- inputs

@pytest.mark.parametrize("name, message", [
    # refused by the shared reader, benches.currents.read
    ("truncated", "truncated.currents.txt:50: no end line (truncated?)"),
    ("garbled", "garbled.currents.txt:47: '-0.3e-3x' is not a number"),
    ("missing", "missing.currents.txt:11: state 2 has no i line for R1 2"),
    ("badmax", "badmax.currents.txt:190: max R1 1 is 2.000000e-04, the largest |i| is 3.000000e-04"),
    ("keyword", "keyword.currents.txt:53: unknown keyword 'prot'"),
    ("twice", "twice.currents.txt:54: a second port line for B in state 2"),
    ("absent", "absent.currents.txt:0: cannot read"),
    # the last state left out, the file otherwise whole (35 states)
    ("incomplete", "incomplete.currents.txt:11: 1 of 6 points x 6 logic states missing: "
                   "hbt_bcs/res_bcs/cap_bcs_-40C_VEE-3.3V clk0_d0_q0"),
    # read, then refused by the gate's own cross-checks against the schematic
    ("unknown", "unknown.currents.txt:49: R9 2 is no device terminal of"),
    ("unknownport", "unknownport.currents.txt:51: C is no port of emcase in"),
    ("lacking", "lacking.currents.txt:10: no 'i' lines for R1 2, a device terminal of"),
    ("lackingport", "lackingport.currents.txt:10: no 'port' lines for B, a port of emcase in"),
    ("othercell", "othercell.currents.txt:5: cell cml_latch, not emcase"),
])
def test_bad_currents_file_fails_naming_file_and_line(tmp_path, name, message):
    c = Case()
    base(c)
    r = gate(tmp_path, c, CASES / f"{name}.currents.txt")
    assert r["verdict"] == "fail" and r["items"] == [] and len(r["problems"]) == 1
    assert r["problems"][0].startswith(f"could not run: {CASES}/") and message in r["problems"][0], \
        r["problems"]


def test_base_currents_file_passes(tmp_path):
    c = Case()
    base(c)
    r = gate(tmp_path, c, CASES / "base.currents.txt")
    assert r["verdict"] == "pass", r["problems"]
    assert r["items"] and all(x["state"] in (1, None) for x in r["items"])


def test_malformed_spec_entry_fails_naming_it(tmp_path, monkeypatch):
    data = yaml.safe_load((ROOT / "spec" / "spec.yaml").read_text())
    del data["5 layout"]["electromigration"]["Metal2"]["j_max"]
    (tmp_path / "spec.yaml").write_text(yaml.safe_dump(data))
    monkeypatch.setenv("AGIL_SPEC", str(tmp_path / "spec.yaml"))
    c = Case()
    base(c)
    r = gate(tmp_path, c, CASES / "base.currents.txt")
    assert r["verdict"] == "fail" and r["items"] == []
    assert r["problems"][0].startswith('could not run: spec "5 layout".electromigration.Metal2 is not'), \
        r["problems"]


def test_command_line_exit_codes(tmp_path, capsys):
    """em.main, in this process: emcase's logic states are this test file's."""
    c = Case()
    base(c, a_width=360)
    gds = c.write(tmp_path)
    for amps, rc in (("0.36e-3", 0), ("0.3601e-3", 1)):
        cur = currents_file(tmp_path, through_r1(amps))
        code = em.main([str(a) for a in ["--gds", gds, "--cell", "emcase",
                        "--schematic", tmp_path / "emcase.spice", "--layout", tmp_path / "layout.txt",
                        "--footprints", tmp_path / "footprints.txt", "--currents", cur,
                        "--out-dir", tmp_path / "em"]])
        out = capsys.readouterr().out
        assert code == rc, out
        assert out.startswith(f"electromigration emcase: {'PASS' if rc == 0 else 'FAIL'}\n")
        assert "worst ratio" in out
        written = json.loads((tmp_path / "em" / "em.json").read_text())
        assert written["gate"] == "electromigration" and written["verdict"] == ("pass" if rc == 0 else "fail")


# ---------------------------------------------------------------- the real latch

def test_latch_end_to_end(tmp_path):
    """The drawn latch with currents written for this test (1 mA tail through
    RL1, Q1, Q5, Q7 and RE; 5 uA bases; one state): the gate judges the real
    geometry, every net and every device terminal; the verdict follows from
    the items (checked here, whatever it is)."""
    build = ROOT / "build" / "cml_latch"
    r = em.run(need(build / "cml_latch.gds"), "cml_latch", ROOT / "cells" / "cml_latch" / "cml_latch.spice",
               need(build / "layout.txt"), need(build / "footprints.txt"),
               CASES / "cml_latch.currents.txt", tmp_path / "em")
    assert not [p for p in r["problems"] if not p.startswith("net ") or "limit" not in p], r["problems"]
    nets = {x["net"] for x in r["items"]}
    assert nets == {"D_P", "D_N", "CLK_P", "CLK_N", "Q_P", "Q_N", "VB", "GND", "VEE", "ED", "EH", "ET", "ES"}
    devices = [x["what"].split()[0] for x in r["items"] if x["kind"] in ("contact", "rppd head")
               or (x["kind"] == "via" and ".E " in x["what"])]
    assert len(devices) == 28          # every terminal with a shape: 7 x 3 + 3 x 2 + 1
    over = [x for x in r["items"] if x["ratio"] is None or x["ratio"] > 1]
    assert r["verdict"] == ("fail" if over else "pass")
    assert r["worst"]["ratio"] == max(x["ratio"] for x in r["items"])
    q1c = [x for x in r["items"] if x["what"].startswith("Q1.C ") and x["kind"] == "contact"]
    assert [(x["cuts"], x["current"]) for x in q1c] == [(5, 1e-3)]


@pytest.mark.parametrize("cell, net, dev", [("cml_latch", "ES", "RE"), ("cml_dff", "ESM", "REM")])
def test_built_cells_pass_with_their_currents(tmp_path, cell, net, dev):
    """The built cells, their wires sized by the router, pass 5.7 with the
    currents of their DC operating points; the tail emitter net's via arrays
    carry the tail resistor's largest current, which the test reads from
    currents.txt itself and divides by the cuts and the per-cut limit of
    spec.yaml (a factor of 2 in the judging, or min for max, shows)."""
    from benches import currents as bench_currents
    build = ROOT / "build" / cell
    cur = need(build / "currents" / "currents.txt")
    r = em.run(need(build / f"{cell}.gds"), cell, ROOT / "cells" / cell / f"{cell}.spice",
               need(build / "layout.txt"), need(build / "footprints.txt"), cur, tmp_path / "em")
    assert r["verdict"] == "pass" and not r["problems"], r["problems"]
    assert 0 < r["worst"]["ratio"] <= 1
    i_re = max(abs(v) for v in bench_currents.read(cur)["i"][(dev, "2")])
    per_cut = spec.section("5 layout")["electromigration"]["Via1"]
    vias = [x for x in r["items"] if x["net"] == net and x["kind"] == "via" and x["layer"] == "Via1"]
    assert vias
    for x in vias:
        assert x["current"] == pytest.approx(i_re, rel=1e-3)
        assert x["ratio"] == pytest.approx(i_re / (x["cuts"] * per_cut), rel=1e-3)


# ---------------------------------------------------------------- the rails of an abutment array (rule 6)

def rail_cell(tmp_path, name, width):
    """A stand-in cell of `width` nm and the slice height 21 um with only its
    rails, as the template puts them: GND (Metal1, 4.5 um, on the top edge),
    VEE (Metal1, 4.5 um, on the bottom edge), VB (Metal3, 0.5 um at y = 2 um),
    each labelled; its GDS and layout.txt 'cell' line."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(name)
    for (layer, label), port, y0, y1 in ((((8, 0), (8, 25)), "GND", 18750, 23250),
                                         (((8, 0), (8, 25)), "VEE", -2250, 2250),
                                         (((30, 0), (30, 25)), "VB", 1750, 2250)):
        c.shapes(ly.layer(*layer)).insert(db.Box(0, y0, width, y1))
        c.shapes(ly.layer(*label)).insert(db.Text(port, db.Trans(width // 2, (y0 + y1) // 2)))
    ly.write(str(tmp_path / f"{name}.gds"))
    (tmp_path / f"{name}.txt").write_text(f"cell {name} {width} 21000\n")
    return tmp_path / f"{name}.gds", tmp_path / f"{name}.txt"


def port_currents(tmp_path, name, gnd):
    """currents.txt of a rails-only cell, with the latch's logic states
    (benches/dcop.py, as emcase): in its first states GND the given amps into
    the cell, VEE the same out of it, VB 1, 2, ... uA in; no current in the
    further states of every proof point x logic state."""
    points, logic = currents.wanted(name)
    pairs = [(p, q) for p in points for q in logic]
    lines = [f"cell {name}", f"netlist {name}.spice", f"points {' '.join(points)}",
             f"logic {' '.join(logic)}", f"states {len(pairs)}"]
    lines += [f"state {k} {p} {q}" for k, (p, q) in enumerate(pairs, 1)]
    for k in range(1, len(pairs) + 1):
        g, vb = (gnd[k - 1], f"{k}e-6") if k <= len(gnd) else ("0", "0")
        lines += [f"port {k} GND {g}", f"port {k} VEE {'-' + g if g != '0' else g}", f"port {k} VB {vb}"]
    big = max(gnd, key=F)
    lines += [f"maxport GND {big}", f"maxport VEE {big}", f"maxport VB {len(gnd)}e-6", "end"]
    path = tmp_path / f"{name}.currents.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
@pytest.mark.parametrize("i_b, verdict", [("2.25e-3", "pass"), ("2.2505e-3", "fail")])
def test_array_rail_segment_between_straps(tmp_path, order, i_b, verdict):
    """The pair array of stand-in cells A (20 um, GND 0.5 mA at most, in its
    first state) and B (30 um, i_b at most, in its second state), built by
    klayout/array.py: row 0 A B, row 1 (flipped) B A, so the two rows share
    one GND rail, with cell edges at 0, 20, 30 and 50 um. The row rule puts
    straps at 20 and 30 um: 0-20 and 30-50 carry A and B (2.75 mA), 20-30 the
    two B above and below it (2 x i_b), against the 4.5 um rail's 4.5 mA:
    that one segment fails at 2.2505 mA and passes at 2.25 mA, whichever
    cell comes first."""
    cells = {"A": rail_cell(tmp_path, "A", 20000), "B": rail_cell(tmp_path, "B", 30000)}
    cur = {"A": port_currents(tmp_path, "A", ["0.5e-3", "0.4e-3"]),
           "B": port_currents(tmp_path, "B", ["1.1e-3", i_b])}
    top = f"{order[0]}_{order[1]}_pair"
    gds = tmp_path / f"{top}.gds"
    p = subprocess.run([sys.executable, str(ROOT / "klayout" / "array.py"),
                        "--gds", ",".join(str(cells[c][0]) for c in order),
                        "--layout", ",".join(str(cells[c][1]) for c in order), "--out", str(gds)],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    r = em.run_array(gds, top, list(order), [cells[c][1] for c in order], [cur[c] for c in order],
                     tmp_path / "em")
    assert json.loads((tmp_path / "em" / "em.json").read_text())["verdict"] == r["verdict"] == verdict, \
        r["problems"]
    gnd = [x for x in r["items"] if x["net"] == "GND (r0, r1)"]
    assert [(x["span"], x["current"], x["width"]) for x in gnd] == [
        ([0.0, 20.0], float(F("0.5e-3") + F(i_b)), 4.5), ([20.0, 30.0], float(2 * F(i_b)), 4.5),
        ([30.0, 50.0], float(F("0.5e-3") + F(i_b)), 4.5)]
    assert {x["rail"]: x["straps"] for x in r["rails"]}["GND (r0, r1)"] == [0.0, 20.0, 30.0, 50.0]
    assert {x["net"] for x in r["items"]} == {"GND (r0, r1)", "VEE (r0)", "VEE (r1)", "VB (r0)", "VB (r1)"}
    assert r["worst"]["net"] == "GND (r0, r1)" and r["worst"]["what"].startswith(
        "Metal1 rail 4.5 um wide between straps at 20.0 and 30.0 um")
    if verdict == "fail":
        assert len(r["problems"]) == 1 and r["problems"][0].startswith(
            "rail GND (r0, r1) segment 20.0-30.0 um: 4.501 mA, limit 4.5 mA, ratio 1.0002"), r["problems"]
    else:
        assert r["worst"]["ratio"] == 1.0


def test_array_rails_that_cannot_be_judged_fail(tmp_path):
    """A currents file without the rail's port, a cell the array does not
    hold, no such array cell: each fails as could not run, naming it."""
    gds_a, txt_a = rail_cell(tmp_path, "A", 20000)
    gds = tmp_path / "A_array.gds"
    p = subprocess.run([sys.executable, str(ROOT / "klayout" / "array.py"), "--gds", str(gds_a),
                        "--layout", str(txt_a), "--out", str(gds)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    good = port_currents(tmp_path, "A", ["0.5e-3", "0.4e-3"])
    no_vb = tmp_path / "novb.currents.txt"
    no_vb.write_text("".join(l for l in good.read_text().splitlines(True) if " VB " not in l))
    for args, message in (((gds, "A_array", ["A"], [txt_a], [no_vb]), "no 'port' lines for VB"),
                          ((gds, "B_array", ["A"], [txt_a], [good]), "no top cell B_array"),
                          ((tmp_path / "none.gds", "A_array", ["A"], [txt_a], [good]), "none.gds")):
        r = em.run_array(*args, tmp_path / "em")
        assert r["verdict"] == "fail" and r["items"] == [], r
        assert r["problems"][0].startswith("could not run: ") and message in r["problems"][0], r["problems"]
