"""The Liberty files and their gates (issue 9; specification 6.1 to 6.3).

The main build (`make`) must have run: its regenerated Liberty files
(build/liberty), the characterisation (build/<cell>/char) and the second
bench's results (build/<cell>/resim) are what the checks compare with.
Faults are patches in tests/faults/ applied to copies: of the committed
Liberty files (F10 and the regeneration gate's planted cases) and of the
Liberty writer (the second bench's planted cases).
"""
import copy
import json
import os
import pathlib
import re
import subprocess
import sys

import pytest

from benches import char
from checks import unmet
from liberty import check, sta, verilog, write
from readers import liberty, spec
from tests import built
from tests.built import need

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
REGEN = BUILD / "liberty"
FAULTS = ROOT / "tests" / "faults"
CASES = ROOT / "tests" / "cases" / "liberty"
CELLS = ["cml_latch", "cml_dff"]
CORNERS = ["typical", "slow"]
PS, FF = 1e-12, 1e-15


def fault_copy(tmp_path, name, tag=None):
    return built.patched_copy(tmp_path, FAULTS / f"{name}.patch", tag or name)


def read_libs(folder):
    return {c: liberty.read(pathlib.Path(folder) / f"agil_{c}.lib") for c in CORNERS}


def resim(cell):
    return json.loads(need(BUILD / cell / "resim" / "resim.json").read_text())


# ---- the reader
def test_reader_reads_the_committed_files_and_their_tables():
    for c in CORNERS:
        lib = liberty.read(ROOT / "lib" / f"agil_{c}.lib")
        assert [g.args[0] for g in lib.sub("cell")] == CELLS
        t = liberty.timing(lib, "cml_dff", "Q_P", "CLK_P", "rising_edge")
        tab = liberty.table(lib, t, "cell_rise")
        for i, x in enumerate(tab.index[0]):
            for j, y in enumerate(tab.index[1]):
                assert tab.lookup(x, y) == pytest.approx(tab.values[i][j], abs=1e-12)


def test_table_lookup_is_bilinear_and_extrapolates_linearly():
    text = (CASES / "lookup.lib").read_text()
    lib = liberty.parse(text)
    tab = liberty.table(lib, liberty.timing(lib, "c", "Q", "A", "combinational"), "cell_rise")
    assert tab.lookup(2, 15) == pytest.approx((1 + 2 + 3 + 5) / 4)
    assert tab.lookup(1, 30) == pytest.approx(3)           # past index_2: linear
    assert tab.lookup(5, 10) == pytest.approx(5)           # past index_1: linear


@pytest.mark.parametrize("case, said", [
    ("unclosed_library", "ends inside library (t)"),
    ("unclosed_cell", "ends inside cell (c)"),
    ("stray_brace", "without its group"),
    ("no_colon", "neither an attribute nor a group"),
    ("index_not_increasing", "index_1 not increasing"),
    ("values_not_the_index", "the indices want 2 x 1"),
])
def test_reader_refuses_what_it_cannot_read(case, said):
    path = CASES / f"bad_{case}.lib"
    with pytest.raises(liberty.LibertyError, match=re.escape(said)):
        lib = liberty.parse(path.read_text(), str(path))
        liberty.table(lib, liberty.timing(lib, "c", "Q", "A", "combinational"), "cell_rise")


# ---- the characterisation's measure (synthetic waveforms)
def ramp(t0, t1, v0, v1):
    return lambda t: v0 if t <= t0 else v1 if t >= t1 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)


@pytest.mark.parametrize("rise", [True, False])
def test_edge_reads_delay_and_20_80_transition_on_the_differential(rise):
    ts = [k * 0.1e-12 for k in range(3001)]
    s = 1 if rise else -1
    vin = [ramp(90e-12, 110e-12, -0.3 * s, 0.3 * s)(t) for t in ts]
    vout = [ramp(105e-12, 125e-12, -0.3 * s, 0.3 * s)(t) for t in ts]
    m = char.edge(ts, vin, vout, 100e-12, 20e-12, 290e-12, "synthetic")
    assert m["delay"] == pytest.approx(15e-12, abs=1e-16)
    assert m["transition"] == pytest.approx(0.6 * 20e-12, abs=1e-16)
    assert m["rise"] is rise and m["input_rise"] is rise


def test_edge_refuses_a_glitch_an_unsettled_end_and_no_switch():
    ts = [k * 0.1e-12 for k in range(3001)]
    vin = [ramp(90e-12, 110e-12, -0.3, 0.3)(t) for t in ts]
    glitch = [ramp(105e-12, 125e-12, -0.3, 0.3)(t) - (0.6 if 150e-12 < t < 160e-12 else 0) for t in ts]
    with pytest.raises(char.CharError, match="crossings"):
        char.edge(ts, vin, glitch, 100e-12, 20e-12, 290e-12, "synthetic")
    slow = [ramp(105e-12, 400e-12, -0.3, 0.3)(t) for t in ts]
    with pytest.raises(char.CharError, match="not settled"):
        char.edge(ts, vin, slow, 100e-12, 20e-12, 290e-12, "synthetic")
    with pytest.raises(char.CharError, match="did not switch"):
        char.edge(ts, vin, [-0.3] * len(ts), 100e-12, 20e-12, 290e-12, "synthetic")


def test_index_values_come_from_the_block_limits():
    lim = spec.section("6 views and block")["6.3 block"]["limits"]
    slews, loads = char.indices()
    assert slews[-1] == lim["max_transition"] and loads[-1] == lim["max_capacitance"]
    assert slews == sorted(set(slews)) and loads == sorted(set(loads))
    lib = liberty.read(ROOT / "lib" / "agil_typical.lib")
    t = liberty.templates(lib)["delay_template"]
    assert t.values("index_1")[0] == pytest.approx([s / PS for s in slews])
    assert t.values("index_2")[0] == pytest.approx([c / FF for c in loads])


# ---- the worst values written
@pytest.mark.parametrize("values", [[5.1e-15, 7.8e-15], [7.8e-15, 5.1e-15]])
def test_greatest_takes_the_greatest_in_either_order(values):
    assert write.greatest(values, "x") == 7.8e-15


def test_writer_writes_the_greatest_capacitance_and_power_in_either_order(tmp_path):
    """The latch's D_P (transparent about 7.8 fF, holding about 5.1 fF) and
    its power over the states: the written values are the greatest, with
    the measured lists as they are and reversed."""
    data = json.loads(need(BUILD / "cml_latch" / "char" / "char.json").read_text())
    data["area_um2"] = 1.0
    edges = [e["c"] for e in data["corners"]["typical"]["edges"]["D_P"]]
    power = data["corners"]["typical"]["power_states_w"]
    assert max(edges) > 1.2 * min(edges) and max(power) > min(power)
    for order in (1, -1):
        d = copy.deepcopy(data)
        d["corners"]["typical"]["edges"]["D_P"] = d["corners"]["typical"]["edges"]["D_P"][::order]
        d["corners"]["typical"]["power_states_w"] = power[::order]
        text = "\n".join(write.cell_lines("cml_latch", d, "typical"))
        lib = liberty.parse("library (t) {\n" + text + "\n}")
        cl = lib.one("cell", "cml_latch")
        assert liberty.number(cl.one("pin", "D_P"), "capacitance") == pytest.approx(max(edges) / FF, abs=1e-4)
        assert liberty.number(cl, "cell_leakage_power") == pytest.approx(max(power) * 1e6, abs=0.01)


# ---- 6.1: committed against regenerated
def test_committed_files_match_the_regenerated_ones():
    for c in CORNERS:
        assert check.compare(ROOT / "lib" / f"agil_{c}.lib", need(REGEN / f"agil_{c}.lib")) == []


def test_F10_a_halved_delay_is_caught_naming_cell_arc_and_entry(tmp_path):
    src = fault_copy(tmp_path, "F10_liberty_delay_halved", "F10")
    p = check.compare(src / "lib" / "agil_typical.lib", need(REGEN / "agil_typical.lib"))
    assert len(p) == 1, p
    assert "cell cml_dff" in p[0] and "arc CLK_P->Q_P (rising_edge)" in p[0] and "cell_rise" in p[0], p


@pytest.mark.parametrize("name, corner, said", [
    ("liberty_rise_fall_swapped", "typical", ["cell cml_latch", "arc D_P->Q_P (combinational)",
                                              "cell_rise", "cell_fall"]),
    ("liberty_index_order_swapped", "typical", ["lu_table_template delay_template", "index_1", "index_2"]),
    ("liberty_truncated", "slow", ["could not read", "ends inside"]),
    ("liberty_table_missing", "slow", ["cell cml_dff", "arc CLK_P->Q_P (rising_edge)",
                                       "fall_transition", "missing from the committed file"]),
])
def test_planted_liberty_faults_are_caught(tmp_path, name, corner, said):
    src = fault_copy(tmp_path, name)
    p = " | ".join(check.compare(src / "lib" / f"agil_{corner}.lib", need(REGEN / f"agil_{corner}.lib")))
    assert all(s in p for s in said), p


def shift_first(text, pattern, delta):
    """The first number matched by pattern (group 1) moved by delta."""
    m = re.search(pattern, text)
    v = float(m.group(1))
    return text[:m.start(1)] + repr(v + delta) + text[m.end(1):], v


def test_regeneration_limit_on_a_delay_both_sides(tmp_path):
    """A delay below 50 ps: 0.5 ps is the larger; exactly 0.5 ps off passes,
    0.501 ps fails (liberty_regen of spec.yaml)."""
    rel, ab = check.regen_tolerance()
    pat = r'cell_rise \(delay_template\) \{\s*values \( \\\s*"([\d.]+)'
    for delta, ok in ((ab, True), (-ab, True), (ab * 1.002, False), (-ab * 1.002, False)):
        text, v = shift_first(need(REGEN / "agil_typical.lib").read_text(), pat, delta)
        assert v < ab / rel
        path = tmp_path / "t.lib"
        path.write_text(text)
        assert (check.compare(path, REGEN / "agil_typical.lib") == []) is ok, delta


def test_regeneration_limit_on_a_capacitance_both_sides(tmp_path):
    """Not a time: 1 % alone; exactly 1 % off passes, 1.01 % fails."""
    rel, _ = check.regen_tolerance()
    pat = r"pin \(CLK_P\) \{\s*direction : input;\s*clock : true;\s*capacitance : ([\d.]+)"
    base = need(REGEN / "agil_slow.lib").read_text()
    v = float(re.search(pat, base).group(1))
    for f, ok in ((1 + rel, True), (1 - rel, True), (1 + 1.01 * rel, False), (1 - 1.01 * rel, False)):
        text, _ = shift_first(base, pat, v * f - v)
        path = tmp_path / "s.lib"
        path.write_text(text)
        assert (check.compare(path, REGEN / "agil_slow.lib") == []) is ok, f


def test_within_takes_the_larger_of_relative_and_absolute():
    assert check.within(101.0, 100.0, 0.01, 0.5) and not check.within(101.01, 100.0, 0.01, 0.5)
    assert check.within(10.5, 10.0, 0.01, 0.5) and not check.within(10.51, 10.0, 0.01, 0.5)


# ---- 6.1: the second bench
def test_second_bench_agrees_with_the_liberty_files():
    regen, com = read_libs(need(REGEN / "agil_typical.lib").parent), read_libs(ROOT / "lib")
    for cell in CELLS:
        problems, notes = check.resim_problems(cell, resim(cell), regen, com)
        assert problems == [], problems
        assert any("6.1 arc" in n for n in notes)


def resim_with(cell, fn):
    data = copy.deepcopy(resim(cell))
    fn(data)
    return check.resim_problems(cell, data, read_libs(REGEN), read_libs(ROOT / "lib"))[0]


def test_entry_limit_on_a_grid_delay_both_sides():
    """ENTRY_TIME on the latch's D->Q cell_rise at its first grid point
    (about 4.5 ps: the absolute 0.01 ps is the larger)."""
    lib = read_libs(REGEN)["typical"]
    t = liberty.timing(lib, "cml_latch", "Q_P", "D_P", "combinational")
    g0 = resim("cml_latch")["corners"]["typical"]["grid"][0]
    i, j = g0["point"]
    want = liberty.table(lib, t, "cell_rise").values[i][j]
    rel, ab = check.ENTRY_TIME
    assert want * rel < ab
    for delta, ok in ((ab, True), (-ab, True), (1.02 * ab, False), (-1.02 * ab, False)):
        def put(d):
            d["corners"]["typical"]["grid"][0]["arcs"]["d_to_q"]["rise"]["delay"] = (want + delta) * PS
        p = resim_with("cml_latch", put)
        assert (p == []) is ok, (delta, p)
        if not ok:
            assert "D_P->Q_P cell_rise" in p[0]


def test_entry_limit_on_capacitance_power_and_the_61_arc_both_sides():
    lib = read_libs(REGEN)["typical"]
    cl = lib.one("cell", "cml_dff")
    cap = liberty.number(cl.one("pin", "CLK_P"), "capacitance")
    power = liberty.number(cl, "cell_leakage_power")
    rel_c, _ = check.ENTRY_CAP
    for f, ok in ((1 + rel_c, True), (1 + 1.02 * rel_c, False), (1 - 1.02 * rel_c, False)):
        def put(d):
            d["corners"]["typical"]["pins"]["capacitance"]["CLK_P"] = cap * f * FF
        assert (resim_with("cml_dff", put) == []) is ok, f
    for f, ok in ((1 + check.ENTRY_POWER, True), (1 - 1.05 * check.ENTRY_POWER, False)):
        def put(d):
            d["corners"]["typical"]["pins"]["power_w"] = power * f * 1e-6
        assert (resim_with("cml_dff", put) == []) is ok, f
    # the 6.1 arc: 2 ps is the larger of 5 % and 2 ps for these delays
    com = read_libs(ROOT / "lib")["typical"]
    arc = resim("cml_dff")["corners"]["typical"]["arc"]
    t = liberty.timing(com, "cml_dff", "Q_P", "CLK_P", "rising_edge")
    want = liberty.table(com, t, "cell_rise").lookup(arc["transition_s"] / PS, arc["load_f"] / FF)
    ab = spec.section("6 views and block")["arc_resim"]["absolute"] / PS
    for delta, ok in ((ab, True), (1.01 * ab, False)):
        def put(d):
            d["corners"]["typical"]["arc"]["edges"]["rise"]["delay"] = (want + delta) * PS
        p = resim_with("cml_dff", put)
        assert (p == []) is ok, (delta, p)


def patched_libs(tmp_path, name):
    """The Liberty files a patched copy of the writer makes from the build's characterisation."""
    src = fault_copy(tmp_path, name)
    out = tmp_path / "lib"
    p = subprocess.run([sys.executable, "-m", "liberty.write", "--build", str(BUILD), "--out", str(out)],
                       cwd=src, env=dict(os.environ, PYTHONPATH=str(src)), capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    return out


@pytest.mark.parametrize("name, cell, said", [
    ("liberty_writer_delay_doubled", "cml_dff", ["arc CLK_P->Q_P cell_rise", "arc CLK_P->Q_P cell_fall"]),
    ("liberty_writer_rise_fall_swapped", "cml_latch", ["arc D_P->Q_P cell_rise", "arc D_P->Q_P cell_fall"]),
    ("liberty_writer_rise_fall_swapped", "cml_dff", ["arc CLK_P->Q_P cell_rise", "arc CLK_P->Q_P cell_fall"]),
    ("liberty_writer_sense_wrong", "cml_latch", ["timing_type/timing_sense combinational/negative_unate",
                                                 "shows combinational/positive_unate"]),
    ("liberty_writer_min_for_max", "cml_latch", ["pin D_P capacitance", "cell_leakage_power"]),
    ("liberty_writer_min_for_max", "cml_dff", ["pin CLK_P capacitance", "cell_leakage_power"]),
])
def test_planted_writer_faults_fail_the_second_bench(tmp_path, name, cell, said):
    out = patched_libs(tmp_path, name)
    p = " | ".join(check.resim_problems(cell, resim(cell), read_libs(out), read_libs(ROOT / "lib"))[0])
    assert all(s in p for s in said), p


def test_planted_setup_written_as_hold_fails_in_the_second_bench(tmp_path):
    """The second bench re-run (the latch, typical) on the patched file: the
    setup values fail just above themselves, the hold values still pass
    below themselves."""
    out = patched_libs(tmp_path, "liberty_writer_setup_as_hold")
    runs = tmp_path / "resim"
    p = subprocess.run([sys.executable, "-m", "benches.resim", "--cell", "cml_latch", "--pex",
                        str(need(BUILD / "cml_latch" / "pex" / "pex.json")), "--liberty", str(out),
                        "--corner", "typical", "--out", str(runs), "--jobs", "2"],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    data = json.loads((runs / "resim.json").read_text())
    cons = data["corners"]["typical"]["constraints"]
    assert not any(r["ok"] for e in cons.values() for r in e.values()), cons
    libs = read_libs(out)
    problems = check.resim_problems("cml_latch", data, libs, read_libs(ROOT / "lib"))[0]
    said = " | ".join(problems)
    assert "setup (rise D)" in said and "hold (rise D)" in said, said


# ---- Verilog delays from Liberty
def test_verilog_blocks_are_what_the_liberty_files_give():
    libs = verilog.read_libs(ROOT / "lib")
    for cell in CELLS:
        assert verilog.check(cell, libs, ROOT / "cells" / cell / f"{cell}.v") == []


def test_a_changed_liberty_entry_moves_the_verilog_delay(tmp_path):
    """cml_dff's typical CLK->Q cell_rise at the Verilog point set to 33.3 ps:
    the block follows, the committed model no longer matches it, and Icarus
    (-gspecify) makes Q_P rise 33.3 ps after the clock."""
    libdir = tmp_path / "lib"
    libdir.mkdir()
    for c in CORNERS:
        text = (ROOT / "lib" / f"agil_{c}.lib").read_text()
        if c == "typical":
            lib = liberty.parse(text)
            t = liberty.timing(lib, "cml_dff", "Q_P", "CLK_P", "rising_edge")
            old = liberty.table(lib, t, "cell_rise").values[verilog.POINT[0]][verilog.POINT[1]]
            start = text.index("cell (cml_dff)")
            k = text.index("cell_rise (delay_template)", start)
            rows = text[k:].split("\n")
            row = rows[2 + verilog.POINT[0]]
            assert f"{old:.4f}" in row
            text = text[:k] + "\n".join(rows[:2 + verilog.POINT[0]] + [row.replace(f"{old:.4f}", "33.3000", 1)]
                                        + rows[3 + verilog.POINT[0]:])
        (libdir / f"agil_{c}.lib").write_text(text)
    libs = verilog.read_libs(libdir)
    model = ROOT / "cells" / "cml_dff" / "cml_dff.v"
    block = verilog.block("cml_dff", libs)
    assert any(l.startswith("    (posedge CLK_P => (Q_P +: D_P)) = (33.3000, ") for l in block), block
    assert any("33.3000" in p for p in verilog.check("cml_dff", libs, model))
    new = tmp_path / "cml_dff.v"
    new.write_text(model.read_text())
    verilog.update(new, block)
    tb = CASES / "tb_dff_clk_to_q.v"
    exe = tmp_path / "a.vvp"
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(exe), str(new), str(tb)], check=True)
    out = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, check=True).stdout
    assert "RISE 133.3000" in out, out


# ---- OpenSTA
def sdc_numbers(text):
    """{command: [numbers]} of the SDC's lines."""
    out = {}
    for line in text.splitlines():
        if line.startswith("#") or not line.strip():
            continue
        w = line.split()
        key = w[0] + ("".join(x for x in w if x in ("-early", "-late")))
        out[key] = [float(x) for x in w[1:] if re.fullmatch(r"-?[\d.]+(e-?\d+)?", x)]
    return out


def test_sdc_and_corner_rc_pairs_are_spec_6_3(tmp_path):
    b = spec.section("6 views and block")["6.3 block"]
    s = sdc_numbers(sta.sdc(10.0))
    assert s["create_clock"] == [b["clock"]["period"] / PS]
    assert s["set_clock_uncertainty"] == [b["clock"]["uncertainty"] / PS]
    assert s["set_input_delay"] == [b["io_delay"]["input"] / PS]
    assert s["set_output_delay"] == [b["io_delay"]["output"] / PS]
    assert s["set_timing_derate-early"] == [b["derates"]["early"]]
    assert s["set_timing_derate-late"] == [b["derates"]["late"]]
    assert s["set_max_transition"] == [b["limits"]["max_transition"] / PS]
    assert s["set_max_capacitance"] == [b["limits"]["max_capacitance"] / FF]
    assert s["set_max_fanout"] == [b["limits"]["max_fanout"]]
    assert f"-name {b['clock']['name']} " in sta.sdc(10.0)
    pairs = sta.corners_with_liberty(ROOT / "lib")
    assert pairs == {c: rc for c, rc in b["corner_rc_pairs"].items() if c in CORNERS}
    tcl = sta.script(ROOT / "lib", pairs, tmp_path / "x.sdc")
    assert re.findall(r"^set agil_rc\((\w+)\) (\w+)$", tcl, re.M) == list(pairs.items())
    assert re.findall(r"^read_liberty -corner (\w+) \S+agil_(\w+)\.lib$", tcl, re.M) == [(c, c) for c in pairs]


def test_opensta_arrival_equals_the_tables(tmp_path):
    """The path u1/CLK_P -> u1/Q_P -> u2/D_P of liberty/block.v: its arrival
    from the committed tables (bilinear, at the SDC's clock transition and
    the latch's D_P capacitance, times the late derate; the worse of rise
    and fall) against OpenSTA's report, at both corners."""
    r = sta.run(ROOT / "lib", tmp_path)
    assert r["verdict"] == "pass", r["problems"]
    log = (tmp_path / "sta.log").read_text()
    tr = float(re.search(r"set_clock_transition ([\d.]+)", (tmp_path / "block.sdc").read_text()).group(1))
    late = spec.section("6 views and block")["6.3 block"]["derates"]["late"]
    for c in CORNERS:
        lib = liberty.read(ROOT / "lib" / f"agil_{c}.lib")
        load = liberty.number(lib.one("cell", "cml_latch").one("pin", "D_P"), "capacitance")
        t = liberty.timing(lib, "cml_dff", "Q_P", "CLK_P", "rising_edge")
        arrival = late * max(liberty.table(lib, t, e).lookup(tr, load) for e in ("cell_rise", "cell_fall"))
        body = log.split(f"AGIL report {c} max")[1].split("AGIL report")[0]
        path = [p for p in body.split("Startpoint:") if p.startswith(" u1 ") and "Endpoint: u2 " in p]
        assert len(path) == 1, body
        got = float(re.search(r"^\s*([\d.]+)\s+data arrival time", path[0], re.M).group(1))
        assert got == pytest.approx(arrival, abs=2e-4), (c, got, arrival)


# ---- the unmet list
def test_unmet_keeps_the_liberty_rows_until_every_gate_passes(tmp_path):
    names = [w for _, w, _ in unmet.LIBERTY_ROWS]
    assert [w for _, w, _ in unmet.liberty_rows(tmp_path)] == names        # nothing built
    rows = [{"name": n, "verdict": "pass", "reason": ""} for n in
            ["Liberty regenerated (typical)", "Liberty regenerated (slow)", "Verilog specify (cml_latch)",
             "Verilog specify (cml_dff)", "OpenSTA", "re-simulation (cml_latch)", "re-simulation (cml_dff)"]]
    (tmp_path / "liberty").mkdir()
    (tmp_path / "liberty" / "liberty.json").write_text(json.dumps({"gates": rows}))
    assert unmet.liberty_rows(tmp_path) == []
    rows[-1]["verdict"] = "fail"
    (tmp_path / "liberty" / "liberty.json").write_text(json.dumps({"gates": rows}))
    left = unmet.liberty_rows(tmp_path)
    assert [w for _, w, _ in left] == [names[2]] and "re-simulation (cml_dff): fail" in left[0][2]
    rows[-1]["verdict"] = "pass"
    (tmp_path / "liberty" / "liberty.json").write_text(json.dumps({"gates": rows[1:]}))
    left = unmet.liberty_rows(tmp_path)   # one corner's regeneration row missing: all three stay
    assert [w for _, w, _ in left] == names and all("Liberty regenerated (typical): no row" in y for *_, y in left)


def test_the_build_has_every_liberty_gate_passing():
    data = json.loads(need(REGEN / "liberty.json").read_text())
    names = [g["name"] for g in data["gates"]]
    for n in ["Liberty regenerated (typical)", "Liberty regenerated (slow)", "OpenSTA",
              "corners applied (characterisation)"] + \
             [f"{k} ({c})" for c in CELLS for k in ("Verilog specify", "re-simulation")]:
        assert n in names
    assert all(g["verdict"] == "pass" for g in data["gates"]), data["gates"]
    assert not [r for r in unmet.liberty_rows(BUILD) if r[0] in ("fault", "view")]
