"""benches/currents.py: one real run on the latch's hand schematic (six
points, six states) checked against its raw vectors and against the
schematic read here; the max lines; the reader's refusals (the fixtures in
tests/cases/currents/, written by its make_cases.py: each good.txt with one
fault), incomplete files among them; the writer refuses an incomplete set of
states; KCL misses at every proof point; a failed run leaves no currents.txt,
also with the error list losing an entry (tests/faults/); the extracted
netlist with its device map gives the schematic's names and currents."""
import importlib.util
import json
import pathlib

import pytest

from benches import bench, currents, spice
from readers import netlist, spec
from tests import built
from tests.built import need

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "currents"
LATCH = ROOT / "cells" / "cml_latch" / "cml_latch.spice"
PORTS = ["D_P", "D_N", "CLK_P", "CLK_N", "Q_P", "Q_N", "VB", "GND", "VEE"]

# written out from specification 2.3 and the latch's states, not taken from the code
POINTS = [f"{c}/{c.replace('hbt', 'res')}/{c.replace('hbt', 'cap')}_{t}C_VEE{v}V"
          for c, t in (("hbt_typ", 27), ("hbt_wcs", 125), ("hbt_bcs", -40)) for v in (-2.5, -3.3)]
LOGIC = ["clk1_d1_q1", "clk1_d0_q0", "clk0_d1_q1", "clk0_d1_q0", "clk0_d0_q1", "clk0_d0_q0"]
PAIRS = [(p, s) for p in POINTS for s in LOGIC]


@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    """The bench's one real run: (run folder, the file read back)."""
    def make(out):
        code = currents.main(["--cell", "cml_latch", "--netlist", str(LATCH), "--out", str(out),
                              "--jobs", "2"])
        assert code == 0, json.loads((out / "currents.json").read_text()).get("error")
    out = built.once(tmp_path_factory, "currents", make)
    return out, currents.read(out / "currents.txt")


def schematic_terminals():
    """{(device, terminal): net} of the hand schematic, by the footprint names."""
    names = {"npn13G2": ["C", "B", "E"], "rppd": ["1", "2"], "ptap1": ["1"]}
    return {(d.name, t): net for d in netlist.one(LATCH, "cml_latch").devices
            for t, net in zip(names[d.model], d.nodes)}


def state(d, point, logic):
    return d["states"].index((point, logic))


def test_every_point_state_terminal_and_port(latch):
    _, d = latch
    assert d["cell"] == "cml_latch" and d["netlist"] == str(LATCH)
    assert d["states"] == PAIRS and d["points"] == POINTS and d["logic"] == LOGIC
    assert set(d["i"]) == set(schematic_terminals())    # sub! is not written
    assert list(d["ports"]) == PORTS


def test_tail_near_1ma_at_typical_points(latch):
    _, d = latch
    typ = [k for k, (p, _) in enumerate(d["states"]) if p.startswith("hbt_typ/")]
    assert len(typ) == 12
    assert all(0.95e-3 <= d["i"][("Q7", "C")][k] <= 1.05e-3 for k in typ)


def test_resistor_ends_carry_opposite_currents(latch):
    _, d = latch
    for r in ("RL1", "RL2", "RE"):
        for a, b in zip(d["i"][(r, "1")], d["i"][(r, "2")]):
            assert abs(a + b) <= 1e-9, (r, a, b)


def test_kcl_inner_nets_and_port_sums(latch):
    """Nets from the schematic read here. KCL within the issue's bound,
    max(1e-8 A, 1e-4 x the largest |i| on the net): an off pair's net keeps
    pA of substrate leakage. A port's line is its terminals' sum, but for
    the 7 digits the file keeps."""
    _, d = latch
    nets = {}
    for key, net in schematic_terminals().items():
        nets.setdefault(net, []).append(key)
    assert set(nets) - set(PORTS) == {"ED", "EH", "ET", "ES"}
    for k in range(len(d["states"])):
        for net, keys in nets.items():
            amps = [d["i"][key][k] for key in keys]
            total, big = sum(amps), max(abs(a) for a in amps)
            if net in PORTS:
                assert abs(d["ports"][net][k] - total) <= 1e-6 * big + 1e-15, (net, k)
            else:
                assert abs(total) < max(1e-8, 1e-4 * big), (net, k, total)
        # the whole cell: what flows in at the ports flows out (to the substrate leakage)
        assert abs(sum(d["ports"][p][k] for p in PORTS)) < 1e-8


def test_q_high_state_against_raw_vectors(latch):
    """CLK low holding Q high at the typical point, VEE -3.3 V: RL1 (on Q_N)
    carries the tail, RL2 (on Q_P) only base currents; the file's values are
    the raw vectors named here, and signs and sizes follow the node voltages."""
    out, d = latch
    k = state(d, POINTS[1], "clk0_d1_q1")
    v = {n: x[-1] for n, x in spice.read_raw(out / "point1" / "clk0_d1_q1.raw").items()}
    flow = lambda r, e: v[f"v(n.x1.x{r}.nr1#flow(b_re{e}))"]
    assert v["v(qp)"] - v["v(qn)"] > 0.25                      # Q high
    for r in ("rl1", "rl2"):
        for e in ("1", "2"):
            assert d["i"][(r.upper(), e)][k] == pytest.approx(flow(r, e), rel=1e-6, abs=1e-15)
    rl1 = d["i"][("RL1", "2")][k]
    assert 0.95e-3 <= rl1 <= 1.05e-3 and abs(d["i"][("RL2", "2")][k]) < 20e-6
    # into RL1 at its GND end, as Ohm's law on 300 ohm (the load, README) says
    assert (0.0 - v["v(qn)"]) / rl1 == pytest.approx(300, rel=0.03)
    # the tail's current leaves Q7's emitter into RE's node 2; Q3 (holding) takes it in at C
    assert d["i"][("Q7", "E")][k] < 0 < d["i"][("RE", "2")][k]
    assert d["i"][("Q3", "C")][k] == pytest.approx(v["i(@q.x1.xq3.qnpn13g2[ic])"], rel=1e-6)
    # ptap1: into its VEE end when VEE is above the substrate node, else out
    rt = d["i"][("RT", "1")][k]
    assert rt != 0 and (rt > 0) == (v["v(vee)"] > v["v(x1.sub!)"])


def one_terminal_rows(values, pairs=PAIRS):
    """A row of every pair: Q1 C and GND carry values[k] in state k + 1, no
    current in the further states."""
    values = list(values) + [0.0] * (len(pairs) - len(values))
    return [(p, s, {("Q1", "C"): a}, {"GND": a}) for (p, s), a in zip(pairs, values)]


@pytest.mark.parametrize("values, want", [([1e-3, 2e-3], 2e-3), ([2e-3, 1e-3], 2e-3),
                                          ([-3e-3, 1e-3], 3e-3), ([1e-3, -3e-3], 3e-3)])
def test_max_is_the_largest_magnitude(tmp_path, values, want):
    d = currents.read(currents.write(tmp_path / "c.txt", "cml_latch", "n.spice",
                                     one_terminal_rows(values)))
    assert d["i"][("Q1", "C")][:2] == values and d["ports"]["GND"][:2] == values
    assert d["max"][("Q1", "C")] == want and d["maxport"]["GND"] == want


@pytest.mark.parametrize("drop", [0, 17, 35])
def test_writer_refuses_a_state_left_out(tmp_path, drop):
    """Rows of 35 of the 36 states (the first, one in the middle, the last):
    nothing is written and the missing state is named."""
    rows = one_terminal_rows([1e-3])
    del rows[drop]
    with pytest.raises(currents.CurrentsError) as e:
        currents.write(tmp_path / "c.txt", "cml_latch", "n.spice", rows)
    p, s = PAIRS[drop]
    assert f"1 of 6 points x 6 logic states missing: {p} {s}" in str(e.value), str(e.value)
    assert list(tmp_path.iterdir()) == []


def test_writer_refuses_a_point_left_out_and_extra_states(tmp_path):
    rows = [r for r in one_terminal_rows([1e-3]) if r[0] != POINTS[2]]
    with pytest.raises(currents.CurrentsError, match=f"6 of 6 points x 6 logic states missing: {POINTS[2]} "):
        currents.write(tmp_path / "c.txt", "cml_latch", "n.spice", rows)
    rows = one_terminal_rows([1e-3])
    with pytest.raises(currents.CurrentsError, match="not asked for or twice: .*clk1_d1_q1"):
        currents.write(tmp_path / "c.txt", "cml_latch", "n.spice", rows + rows[:1])
    with pytest.raises(currents.CurrentsError, match="not asked for or twice: p7 clk1_d1_q1"):
        currents.write(tmp_path / "c.txt", "cml_latch", "n.spice", rows + [("p7",) + rows[0][1:]])
    # the flip-flop's states are its eight, not the latch's six
    with pytest.raises(currents.CurrentsError, match="48 of 6 points x 8 logic states missing"):
        currents.write(tmp_path / "c.txt", "cml_dff", "n.spice", rows)
    assert list(tmp_path.iterdir()) == []


def test_good_fixture_reads():
    d = currents.read(CASES / "good.txt")
    assert d["states"] == PAIRS and d["points"] == POINTS and d["logic"] == LOGIC
    assert d["i"][("Q1", "E")][:3] == [-1.005e-3, -2.01e-8, -1.005e-3] and d["max"][("Q1", "E")] == 1.005e-3
    assert d["ports"]["VEE"][-2:] == [-1.005e-3, -2.01e-8] and d["maxport"]["VEE"] == 1.005e-3


@pytest.mark.parametrize("name, line, why", [
    ("no_end", 303, "no end line"),
    ("garbled_number", 53, "'1.0000O0e-10' is not a number"),
    ("missing_terminal", 10, "state 2 has no i line for Q1 E"),
    ("missing_port", 10, "state 2 has no port line for GND"),
    ("duplicate", 50, "a second i line for RL1 2 in state 1"),
    ("wrong_max", 297, "max Q1 C is 2.000000e-08, the largest |i| is 1.000000e-03"),
    ("negative_max", 299, "max Q1 E is -1.005000e-03"),
    ("unknown_keyword", 51, "unknown keyword 'prt'"),
    ("index_out_of_range", 52, "state index 37 out of range 1..36"),
    # incomplete: every other line of the file agrees with what it holds
    ("missing_state", 8, f"1 of 6 points x 6 logic states missing: {POINTS[-1]} clk0_d0_q0"),
    ("missing_first_state", 8, f"1 of 6 points x 6 logic states missing: {POINTS[0]} clk1_d1_q1"),
    ("missing_point", 6, f"the points line differs from spec.yaml's DC proof points: missing {POINTS[-1]}"),
    ("missing_logic", 7, "the logic line differs from the logic states of cml_latch (benches/dcop.py): "
                         "missing clk0_d0_q0"),
    ("points_reordered", 6, "the points line differs from spec.yaml's DC proof points: another order"),
    ("state_twice", 44, f"state 36: {POINTS[-1]} clk0_d0_q1 is state 35 already"),
    ("state_unlisted", 44, "state 36: clk0_d0_q2 is not on the logic line"),
    ("other_cell", 7, "the logic line differs from the logic states of cml_dff (benches/dcop.py): "
                      "missing clk1_d1_qm1_q1"),
    ("unknown_cell", 304, "cannot tell which states cell cml_nand needs"),
])
def test_reader_rejects(name, line, why):
    path = CASES / f"{name}.txt"
    with pytest.raises(currents.CurrentsError) as e:
        currents.read(path)
    assert str(e.value).startswith(f"{path}:{line}: ") and why in str(e.value), str(e.value)


def test_kcl_miss_names_the_net(latch):
    _, d = latch
    cell = bench.Cell(LATCH)
    terms = currents.terminals(cell)
    cur = {key: amps[0] for key, amps in d["i"].items()}
    assert currents.kcl_misses(cur, terms, PORTS) == []
    del cur[("RE", "2")]
    misses = currents.kcl_misses(cur, terms, PORTS)
    assert len(misses) == 1 and "net ES" in misses[0], misses
    cur = {key: amps[0] for key, amps in d["i"].items()}
    cur[("Q5", "C")] *= 1.001                                  # 1e-3 off: past 1e-4
    misses = currents.kcl_misses(cur, terms, PORTS)
    assert len(misses) == 1 and "net ED" in misses[0], misses


def replayed(latch, fault_at=None, fault="scale"):
    """A stand-in for dcop.op_state: the operating point of the shared real
    run (its raw file), with Q7's emitter current left out (fault 'drop')
    or 1 % off ('scale') in state clk0_d0_q1 at the proof point fault_at."""
    out, _ = latch
    points = spec.section("2 corners")["dc_proof_points"]
    vec = "i(@q.x1.xq7.qnpn13g2[ie])"

    def op_state(cell, corner, clk, d, q, folder, name, **kw):
        j = points.index(corner)
        data = {k: v[-1] for k, v in spice.read_raw(out / f"point{j}" / f"{name}.raw").items()}
        if j == fault_at and name == "clk0_d0_q1":
            amps = data.pop(vec)
            if fault == "scale":
                data[vec] = amps * 1.01
        return data, ""
    return op_state


def test_replayed_run_writes_the_real_file(latch, tmp_path, monkeypatch):
    """The control of the replays below: no fault, the same file as the real run's."""
    monkeypatch.setattr(currents.dcop, "op_state", replayed(latch))
    assert currents.main(["--netlist", str(LATCH), "--out", str(tmp_path), "--jobs", "3"]) == 0
    got, want = currents.read(tmp_path / "currents.txt"), latch[1]
    assert got["states"] == want["states"] and got["i"] == want["i"] and got["ports"] == want["ports"]


@pytest.mark.parametrize("fault, why", [("drop", "no vector i(@q.x1.xq7.qnpn13g2[ie])"),
                                        ("scale", "KCL at net ES")])
@pytest.mark.parametrize("at", range(6))
def test_failed_run_leaves_no_file(latch, tmp_path, monkeypatch, capsys, fault, why, at):
    """One state at one proof point, each of the six and so the last one too,
    loses Q7's emitter current (or gets it 1 % off): exit 2, the reason
    named with its point and state, and no currents.txt, not even an older one."""
    monkeypatch.setattr(currents.dcop, "op_state", replayed(latch, at, fault))
    (tmp_path / "currents.txt").write_text("an older run's file\n")
    code = currents.main(["--netlist", str(LATCH), "--out", str(tmp_path), "--jobs", "3"])
    err = json.loads((tmp_path / "currents.json").read_text())["error"]
    assert code == 2 and why in err and f"{POINTS[at]} clk0_d0_q1" in err, err
    assert why in capsys.readouterr().err
    assert sorted(p.name for p in tmp_path.iterdir() if p.is_file()) == ["currents.json"]


def test_errors_of_the_last_point_lost_still_leave_no_file(latch, tmp_path, monkeypatch):
    """tests/faults/currents_last_point_errors_dropped.patch (the run forgets
    the last proof point's errors) on a copy of benches/currents.py: with Q7's
    emitter current 1 % off at the last point, the writer still refuses, naming
    the state it lacks; without that fault the copy writes the whole file."""
    src = built.patched_copy(tmp_path, ROOT / "tests" / "faults" / "currents_last_point_errors_dropped.patch",
                             "currents")
    spec_ = importlib.util.spec_from_file_location("currents_patched", src / "benches" / "currents.py")
    patched = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(patched)
    monkeypatch.setattr(currents.dcop, "op_state", replayed(latch, 5, "scale"))
    out = tmp_path / "run"
    out.mkdir()
    assert patched.main(["--netlist", str(LATCH), "--out", str(out), "--jobs", "3"]) == 2
    err = json.loads((out / "currents.json").read_text())["error"]
    assert f"1 of 6 points x 6 logic states missing: {POINTS[-1]} clk0_d0_q1" in err, err
    assert not (out / "currents.txt").exists()
    monkeypatch.setattr(currents.dcop, "op_state", replayed(latch))
    assert patched.main(["--netlist", str(LATCH), "--out", str(out), "--jobs", "3"]) == 0
    assert currents.read(out / "currents.txt")["states"] == PAIRS


def test_write_failing_at_rename_leaves_nothing(tmp_path, monkeypatch):
    def fail(self, target):
        raise OSError("disk full")
    monkeypatch.setattr(pathlib.Path, "replace", fail)
    with pytest.raises(OSError):
        currents.write(tmp_path / "currents.txt", "cml_latch", "n.spice", one_terminal_rows([1e-3]))
    assert list(tmp_path.iterdir()) == []


def test_extracted_netlist_through_its_device_map(latch, tmp_path):
    """The main build's klayout-pex netlist of the latch through its map: the
    schematic's devices, terminals on the same nets, the same currents."""
    pex = need(ROOT / "build" / "cml_latch" / "pex" / "cml_latch.pex.spice")
    names = need(ROOT / "build" / "cml_latch" / "pex" / "pex.json")
    mapped = bench.read_names(names)
    cell = bench.Cell(pex, "cml_latch", mapped)
    terms = currents.terminals(cell, mapped)
    sch = schematic_terminals()
    assert {(d, t) for d, t, _, _ in terms} == set(sch)
    # the same partition into nets (an extraction names inner nets its own way)
    group = lambda pairs: {frozenset(k for k, n in pairs if n == net) for _, net in pairs}
    assert group([((d, t), n.upper()) for d, t, n, _ in terms if n.upper() != "SUB!"]) == \
        group([(k, n.upper()) for k, n in sch.items() if n.upper() != "SUB!"])
    with pytest.raises(currents.CurrentsError, match=r"X\$7 is not in the device map"):
        currents.terminals(cell, {k: v for k, v in mapped.items() if k != "X$7"})
    code = currents.main(["--netlist", str(pex), "--names", str(names), "--out", str(tmp_path),
                          "--jobs", "3"])
    assert code == 0
    d, want = currents.read(tmp_path / "currents.txt"), latch[1]
    assert d["states"] == want["states"] and d["netlist"] == str(pex)
    # no parasitic resistance in a 2.5D extraction; its sub! is a port the bench
    # ties to VEE, so the ptap1 RT carries nothing there (the schematic's: up to 1 nA)
    for key, amps in want["i"].items():
        assert d["i"][key] == pytest.approx(amps, rel=1e-4, abs=2e-9 if key[0] == "RT" else 1e-12), key
    assert max(map(abs, d["i"][("RT", "1")])) < 1e-12 < max(map(abs, want["i"][("RT", "1")]))
