"""The flip-flop cml_dff (specification cell C3) through the generalised
benches and judges: its facts against its schematic header, its stimulus
and Verilog reference, the C++ model judge, the divide-by-2 verdict and the
toggle figure, the tail and delay figures, the DC proof's states, and a
second, independently written simulation for each figure type the benches
report for it (CLK->Q, tail current, swing, divide-by-2), compared tightly
with the bench's figure. Limits are read from spec.yaml here too."""
import json
import math
import os
import pathlib
import re
import subprocess

import pytest

from benches import bench, delay, divider, function, netlist, stimulus, swing, tail
from benches.toggle import bisect
from checks import dcproof, dffmodel, figures
from readers import kit, spec
from tests.built import need

CASES = pathlib.Path(__file__).parent / "cases" / "dff"
DFF = bench.cell_dir("cml_dff") / "cml_dff.spice"
MODEL_V = bench.cell_dir("cml_dff") / "cml_dff.v"
EXTRACTED = CASES / "dff_extracted.spice"
EXTRACTED_MAP = CASES / "dff_extracted.pex.json"
FACTS = bench.FACTS["cml_dff"]
FIG = spec.section("4 figures")
PRBS = FIG["prbs"]
TYP = spec.section("2 corners")["figure_corners"]["typical"]
EPS = 1e-9


def bits127():
    return stimulus.prbs7(PRBS["bits"], PRBS["seed"])


def load(path, name):
    return json.loads((pathlib.Path(path) / f"{name}.json").read_text())


# ---- 1. cell facts and the netlist
def header_text(path):
    """The comment lines before .subckt, joined into one line."""
    lines = []
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            break
        lines.append(line.lstrip("*").strip())
    return " ".join(lines)


def test_cell_facts_match_the_schematic_header():
    head = header_text(DFF)
    c = FACTS
    assert c["kind"] == "dff" and c["name"] == "cml_dff"
    assert re.search(rf"D and Q high {c['d_high']:g} V, low {c['d_low']:g} V", head)
    assert re.search(rf"CLK high {c['clk_high']:g} V, low {c['clk_low']:g} V", head)
    assert f"{c['tail_nominal'] * 1e3:g} mA each" in head
    assert f"{c['tail_nominal'] * 1e3:g} mA mirror reference" in head
    assert f"diode-connected npn13G2 Nx={c['ref_nx']} over the same RE" in head
    assert "tail (" + ", ".join(c["tails"]) + ": npn13G2 Nx=2, base VB)" in head
    sub = netlist.parse(DFF.read_text(), "cml_dff")
    assert sub.ports == c["ports"]
    # the tails the facts name are the schematic's Nx=2 devices on VB; QM is
    # Q2M's (P) and Q1M's (N) collector, the nets the slave's input pair reads
    on_vb = sorted(h["name"] for h in sub.hbts() if h["b"] == "VB")
    assert on_vb == sorted(c["tails"]) and all(h["nx"] == c["ref_nx"] for h in sub.hbts() if h["b"] == "VB")
    assert c["outputs"] == [("QM", ("Q2M", "c"), ("Q1M", "c")), ("Q", "Q_P", "Q_N")]


def test_schematic_maps_every_device_by_its_name():
    cell = bench.Cell(DFF, "cml_dff")
    assert len(cell.hbts) == 14 and cell.form == "schematic, converted"
    assert cell.hbt("Q7M") == dict(name="XQ7M", model="npn13G2", c="ETM", b="VB", e="ESM", s="sub!", nx=2)
    assert cell.hbt("Q7S") == dict(name="XQ7S", model="npn13G2", c="ETS", b="VB", e="ESS", s="sub!", nx=2)
    assert (cell.hbt("Q1M")["c"], cell.hbt("Q1M")["b"]) == ("QM_N", "D_P")
    assert (cell.hbt("Q2M")["c"], cell.hbt("Q2M")["b"]) == ("QM_P", "D_N")
    assert cell.node(("Q2M", "c")) == "QM_P" and cell.node(("Q1M", "c")) == "QM_N"
    assert cell.ic_vector(cell.hbt("Q7S")) == "i(@q.x1.xq7s.qnpn13g2[ic])"
    with pytest.raises(netlist.NetlistError):
        cell.hbt("Q8M")                       # no such device


def test_extracted_without_device_map_fails_clearly():
    cell = bench.Cell(EXTRACTED, "cml_dff")
    assert len(cell.hbts) == 14 and cell.form == "as given"
    with pytest.raises(netlist.NetlistError, match=r"Q7M.*no device map"):
        cell.hbt("Q7M")
    mapped = bench.Cell(EXTRACTED, "cml_dff", bench.read_names(EXTRACTED_MAP))
    assert mapped.hbt("Q7M")["name"] == "X$5" and mapped.hbt("Q7S")["name"] == "X$4"
    assert mapped.node(("Q2M", "c")) == "\\$2" and mapped.node(("Q1M", "c")) == "\\$1"


def test_tail_bench_on_extracted_form_needs_the_map(tmp_path):
    """Without --names the bench can't find Q7M and exits 2 (never a pass);
    with the map its tails equal the schematic's (DC: the Cext don't count)."""
    args = ["--cell", "cml_dff", "--netlist", str(EXTRACTED), "--corner", "typical"]
    assert tail.main(args + ["--out", str(tmp_path / "nomap")]) == 2
    r = load(tmp_path / "nomap", "tail")
    assert r["pass"] is False and "NetlistError" in r["error"] and "device map" in r["error"]
    assert tail.main(args + ["--names", str(EXTRACTED_MAP), "--out", str(tmp_path / "map")]) == 0
    assert tail.main(["--cell", "cml_dff", "--corner", "typical", "--out", str(tmp_path / "sch")]) == 0
    got, want = load(tmp_path / "map", "tail")["tails_a"], load(tmp_path / "sch", "tail")["tails_a"]
    for t in ("Q7M", "Q7S"):
        for s in ("d0", "d1"):
            assert got["typical"][t][s] == pytest.approx(want["typical"][t][s], rel=1e-6)


# ---- 2. stimulus and the Verilog reference
def level_at(stim, t):
    """D (1/0) at time t from its events (each at its 50 % point)."""
    v = stim.d0
    for te, nv in stim.d:
        if te <= t:
            v = nv
    return v


@pytest.mark.parametrize("freq", [10e9, 37e9])
def test_dff_stimulus_timeline(freq):
    bits = bits127()
    n, T = len(bits), 1.0 / freq
    stim = stimulus.prbs_stimulus_dff(freq, bits)
    fs = 1e-15 * 1.01
    rises = [t for t, v in stim.clk if v == 1]
    falls = [t for t, v in stim.clk if v == 0]
    assert len(rises) == n and all(abs(t - j * T) <= fs for j, t in zip(range(1, n + 1), rises))
    assert all(abs(t - (j + 0.5) * T) <= fs for j, t in zip(range(0, n + 1), falls))
    # sample i: in period periods[i], after that period's rising edge, before the next
    assert stim.periods == list(range(1, n + 1)) and len(stim.samples) == n
    for i, (ts, idx) in enumerate(stim.samples):
        j = stim.periods[i]
        assert idx == i and j * T < ts < (j + 1) * T
        last_rise = max(r for r in rises if r < ts)
        assert abs(last_rise - j * T) <= fs
    assert stim.tstop > stim.samples[-1][0]
    # D changes only a quarter period after a rising edge, and shows bit j-1
    # at the rising edge of period j (so the sample of period j shows it)
    assert stim.d and all(v in (0, 1) for _, v in stim.d)
    for t, _ in stim.d:
        last_rise = max(r for r in rises if r < t)
        assert abs(t - last_rise - T / 4) <= 2 * fs
    assert [level_at(stim, j * T) for j in range(1, n + 1)] == bits
    assert stim.d0 == bits[0]


def test_verilog_model_gives_the_prbs_one_period_late(tmp_path):
    bits = bits127()
    stim = stimulus.prbs_stimulus_dff(10e9, bits)
    ref = stimulus.reference_bits(stim, MODEL_V, tmp_path, "cml_dff")
    assert ref == bits                          # sample of period j = bit j - 1
    assert ref != [bits[0]] + bits[:-1] and ref != bits[1:] + [bits[-1]]
    assert function.model_of(bench.Cell(DFF, "cml_dff")) == MODEL_V


# ---- 3. the C++ model judge, on synthetic function results
def fn_result(measured, freq=10e9, late_times=0):
    """A function result as the bench writes it for the flip-flop: sample of
    period j at jT + 0.6T (late_times: sampled that many periods later)."""
    T = 1.0 / freq
    periods = list(range(1, len(measured) + 1))
    return {"freq": freq, "measured": list(measured), "periods": periods,
            "sample_times_s": [(j + late_times + stimulus.DFF_SAMPLE_PHASE) * T for j in periods],
            "latency": 1, "sample_phase": stimulus.DFF_SAMPLE_PHASE}


def cpp_rows(per, tmp_path, agil=None):
    rows = dffmodel.judge({"corners": per}, ["typical", "slow"], tmp_path,
                          agil or need(dffmodel.AGIL))
    return [(r["name"], r["verdict"]) for r in rows], rows


def test_cpp_model_equal_samples_pass(tmp_path):
    got, _ = cpp_rows({"typical": fn_result(bits127()), "slow": fn_result(bits127())}, tmp_path)
    assert got == [("C++ model (typical)", "pass"), ("C++ model (slow)", "pass")]


def test_cpp_model_bench_one_period_late_fails(tmp_path):
    """The bench sampling one period late: each sample shows the next bit but
    carries the period and time the bench writes."""
    late = stimulus.prbs7(PRBS["bits"] + 1, PRBS["seed"])[1:]
    got, rows = cpp_rows({"typical": fn_result(late), "slow": fn_result(late)}, tmp_path)
    assert got == [("C++ model (typical)", "fail"), ("C++ model (slow)", "fail")]
    assert all("C++ model differs" in r["reason"] for r in rows)
    early = [bits127()[0]] + bits127()[:-1]
    got, _ = cpp_rows({"typical": fn_result(early), "slow": fn_result(bits127())}, tmp_path)
    assert got == [("C++ model (typical)", "fail"), ("C++ model (slow)", "pass")]


def test_cpp_model_inverted_output_fails(tmp_path):
    inv = [1 - b for b in bits127()]
    got, rows = cpp_rows({"typical": fn_result(inv), "slow": fn_result(inv)}, tmp_path)
    assert got == [("C++ model (typical)", "fail"), ("C++ model (slow)", "fail")]
    assert f"{PRBS['bits']} differ" in rows[0]["reason"]


def test_cpp_model_one_bit_wrong_at_slow_only(tmp_path):
    bad = bits127()
    bad[64] ^= 1
    got, rows = cpp_rows({"typical": fn_result(bits127()), "slow": fn_result(bad)}, tmp_path)
    assert got == [("C++ model (typical)", "pass"), ("C++ model (slow)", "fail")]
    assert "1 differ, first at 65" in rows[1]["reason"]


@pytest.mark.parametrize("shift", [1, -1, 0.45, -0.65])
def test_cpp_model_samples_outside_their_period_fail(tmp_path, shift):
    """Right bits, but their times lie outside the labelled period (a whole
    period late or early, or just past either end of the period)."""
    got, rows = cpp_rows({"typical": fn_result(bits127()),
                          "slow": fn_result(bits127(), late_times=shift)}, tmp_path)
    assert got == [("C++ model (typical)", "pass"), ("C++ model (slow)", "fail")]
    assert "outside the period" in rows[1]["reason"]


def test_cpp_model_one_sample_outside_its_period_fails(tmp_path):
    r = fn_result(bits127())
    r["sample_times_s"][40] += 1.0 / r["freq"]
    got, _ = cpp_rows({"typical": fn_result(bits127()), "slow": r}, tmp_path)
    assert got == [("C++ model (typical)", "pass"), ("C++ model (slow)", "fail")]


def test_cpp_model_missing_agil_could_not_run(tmp_path):
    per = {"typical": fn_result(bits127()), "slow": fn_result(bits127())}
    got, rows = cpp_rows(per, tmp_path / "w", tmp_path / "no" / "agil")
    assert [v for _, v in got] == ["fail", "fail"]
    assert all(r["reason"].startswith("could not run") for r in rows)
    silent = tmp_path / "silent_agil"            # runs, says nothing: not a pass
    silent.write_text("#!/bin/sh\nexit 0\n")
    silent.chmod(0o755)
    got, rows = cpp_rows(per, tmp_path / "s", silent)
    assert [v for _, v in got] == ["fail", "fail"] and "could not run" in rows[0]["reason"]


def test_cpp_model_missing_corner_or_garbled_result_fails(tmp_path):
    got, rows = cpp_rows({"typical": fn_result(bits127())}, tmp_path)
    assert got == [("C++ model (typical)", "pass"), ("C++ model (slow)", "fail")]
    assert "no function result" in rows[1]["reason"]
    for garble in ({"measured": bits127()[:-1]}, {"periods": None}, {"freq": None},
                   {"measured": [2] + bits127()[1:]}, {"sample_times_s": []}):
        r = dict(fn_result(bits127()), **garble)
        got, _ = cpp_rows({"typical": r, "slow": fn_result(bits127())}, tmp_path)
        assert got[0] == ("C++ model (typical)", "fail"), garble
    assert [v for _, v in cpp_rows({}, tmp_path)[0]] == ["fail", "fail"]


# ---- 4. the divide-by-2 verdict and the toggle figure
LEAST = FIG["swing_se"][0]
N_SAMPLES = divider.COUNT_CYCLES


def measures(swing=0.3):
    return {"samples": [1 if k % 2 else -1 for k in range(N_SAMPLES)],
            "swing_p": [swing] * (N_SAMPLES // 2), "swing_n": [swing] * (N_SAMPLES // 2)}


def test_divider_least_swing_is_the_specs():
    assert divider.least_swing() == LEAST == 0.250
    assert divides_ok(measures())


def divides_ok(m):
    return divider.divides(m, divider.least_swing())


@pytest.mark.parametrize("leg", ["swing_p", "swing_n"])
@pytest.mark.parametrize("where", [0, 7, -1])
def test_divider_swing_exactly_at_least_passes_just_below_fails(leg, where):
    """One output period at the least swing, the others well above it (the
    least one first, in the middle, last: a max in place of min is seen)."""
    m = measures(0.4)
    m[leg][where] = LEAST
    assert divides_ok(m)
    m[leg][where] = LEAST * (1 - EPS)
    assert not divides_ok(m)


@pytest.mark.parametrize("where", [0, 13, N_SAMPLES - 2])
def test_divider_one_missed_toggle_fails(where):
    m = measures()
    m["samples"][where + 1] = m["samples"][where]
    assert not divides_ok(m)


@pytest.mark.parametrize("m", [
    {}, {"samples": [], "swing_p": [], "swing_n": []},
    {"samples": [1], "swing_p": [0.3], "swing_n": [0.3]},
    dict(measures(), swing_p=[], swing_n=[]),
    dict(measures(), swing_n=[]),                      # Q_N not measured
    dict(measures(), swing_p=[]),                      # Q_P not measured
    dict(measures(), samples=None)])
def test_divider_empty_measures_fail(m):
    assert not divides_ok(m)


def test_divider_nonsense_swing_never_passes():
    for bad in (float("nan"), None, "x"):
        for where in (0, -1):
            m = measures()
            m["swing_n"][where] = bad
            try:
                ok = divides_ok(m)
            except (TypeError, ValueError):
                ok = False                              # raising is not passing
            assert not ok, (bad, where)


def toggle_floor(corner):
    return FIG["dff"][f"toggle_min_{corner}"]


@pytest.mark.parametrize("corner,floor_ghz", [("typical", 35), ("slow", 25)])
@pytest.mark.parametrize("side", ["above", "below"])
def test_bisection_around_the_floor(corner, floor_ghz, side):
    """A divider dividing up to a true limit just above / below the floor:
    the bisection's figure is met / unmet. The bracket puts its first
    midpoint on the floor, so a limit a part in 1e9 above it is found."""
    floor = toggle_floor(corner)
    assert floor == floor_ghz * 1e9
    limit = floor * (1 + EPS) if side == "above" else floor * (1 - EPS)
    lo = bench.FACTS["cml_dff"]["test_rate"]
    hi = 2 * floor - lo
    fmax, trials = bisect(lambda f: f <= limit, lo, hi, 7)
    assert fmax <= limit and all(ok == (f <= limit) for f, ok in trials)
    row = figures.judge_toggle_dff(fmax, corner)
    assert row["limit"] == floor
    if side == "above":
        assert fmax == floor and row["verdict"] == "met"
    else:
        assert floor - (hi - lo) / 2 ** 7 <= fmax < floor and row["verdict"] == "unmet"


@pytest.mark.parametrize("corner", ["typical", "slow"])
def test_bisection_with_the_benchs_bracket(corner):
    """The bench's own bracket (test rate to 200 GHz, 7 steps): a limit one
    step above the floor is met, one a part in 1e9 below it is not."""
    floor, lo, hi, steps = toggle_floor(corner), 10e9, 200e9, 7
    step = (hi - lo) / 2 ** steps
    for limit, verdict in ((floor + 1.01 * step, "met"), (floor * (1 - EPS), "unmet")):
        fmax, _ = bisect(lambda f: f <= limit, lo, hi, steps)
        assert limit - step < fmax <= limit
        assert figures.judge_toggle_dff(fmax, corner)["verdict"] == verdict


@pytest.mark.parametrize("order", [0, 1])
def test_toggle_one_corner_unmet(order):
    """Typical met and slow missed, then the reverse: one unmet row each."""
    good = {"typical": 40e9, "slow": 30e9}
    bad = {"typical": 34e9, "slow": 24e9}
    fmax = {"typical": good["typical"], "slow": bad["slow"]} if order == 0 else \
        {"typical": bad["typical"], "slow": good["slow"]}
    data = {"toggle": {"corners": {c: {"fmax_hz": f, "bracketed": True} for c, f in fmax.items()}}}
    _, rows, _ = figures.judge_benches(data, ["typical", "slow"], kind="dff")
    tg = [(r["corner"], r["verdict"], r["limit"]) for r in rows if r["name"].startswith("maximum toggle")]
    want = [("typical", "met", toggle_floor("typical")), ("slow", "unmet", toggle_floor("slow"))]
    if order:
        want = [("typical", "unmet", toggle_floor("typical")), ("slow", "met", toggle_floor("slow"))]
    assert tg == want


def test_toggle_floor_exactly_met_and_unknown_corner_undecided():
    for c in ("typical", "slow"):
        assert figures.judge_toggle_dff(toggle_floor(c), c)["verdict"] == "met"
        assert figures.judge_toggle_dff(toggle_floor(c) * (1 - EPS), c)["verdict"] == "unmet"
        assert figures.judge_toggle_dff(None, c)["verdict"] == "undecided"
    assert figures.toggle_floor_dff("fast") is None
    assert figures.judge_toggle_dff(100e9, "fast")["verdict"] == "undecided"


# ---- 5. tail and delay figures
NOM = FACTS["tail_nominal"]
TOL = FIG["tail_tolerance"]


def tails(q7m, q7s, corner="typical"):
    return {corner: {"Q7M": dict(zip(("d1", "d0"), q7m)), "Q7S": dict(zip(("d1", "d0"), q7s))}}


def tail_rows(t, corners=("typical",)):
    return {(r["name"], r["corner"]): (r["value"], r["verdict"])
            for r in figures.judge_tails(t, NOM, list(corners))}


@pytest.mark.parametrize("worse", ["Q7M", "Q7S"])
@pytest.mark.parametrize("state_order", [0, 1])
def test_tails_each_on_its_own_worst_state(worse, state_order):
    bad, fine = [1.05e-3, 0.80e-3], [1.10e-3, 0.97e-3]   # worst: 0.80 (unmet), 1.10 (met)
    if state_order:
        bad, fine = bad[::-1], fine[::-1]
    t = tails(bad, fine) if worse == "Q7M" else tails(fine, bad)
    other = "Q7S" if worse == "Q7M" else "Q7M"
    assert tail_rows(t) == {(f"tail current ({worse})", "typical"): (0.80e-3, "unmet"),
                            (f"tail current ({other})", "typical"): (1.10e-3, "met")}


def test_tails_exactly_at_the_tolerance_met():
    assert TOL == 0.15     # the cases are written for the specification's 15 %
    r = tail_rows(tails([1.15e-3, 1.0e-3], [0.85e-3, 1.0e-3]))
    assert {v for _, v in r.values()} == {"met"}


@pytest.mark.parametrize("which", ["Q7M", "Q7S"])
@pytest.mark.parametrize("sign", [1, -1])
def test_tails_one_just_past_the_tolerance(which, sign):
    off = NOM * (1 + sign * (TOL + EPS))
    ok = [NOM * (1 - sign * TOL), NOM]                 # exactly 15 % the other way
    t = tails([NOM, off], ok) if which == "Q7M" else tails(ok, [NOM, off])
    r = tail_rows(t)
    other = "Q7S" if which == "Q7M" else "Q7M"
    assert r[(f"tail current ({which})", "typical")] == (off, "unmet")
    assert r[(f"tail current ({other})", "typical")][1] == "met"


def test_tails_missing_value_undecided():
    r = tail_rows(tails([NOM, NOM], [None, NOM]))
    assert r == {("tail current (Q7M)", "typical"): (NOM, "met"),
                 ("tail current (Q7S)", "typical"): (None, "undecided")}
    t = {"typical": {"Q7M": {"d0": NOM, "d1": NOM}, "Q7S": {"d0": NOM, "d1": NOM}},
         "slow": {"Q7M": {"d0": NOM, "d1": NOM}}}
    r = tail_rows(t, ("typical", "slow"))
    assert r[("tail current (Q7S)", "slow")] == (None, "undecided")
    assert [v for (_, c), (_, v) in sorted(r.items()) if v != "met"] == ["undecided"]
    assert {v for _, v in tail_rows({}, ("typical",)).values()} == {"undecided"}


def test_tails_through_judge_benches():
    t = {"bench": "tail", "nominal": NOM,
         "tails_a": {"typical": {"Q7M": {"d0": NOM, "d1": NOM}, "Q7S": {"d0": 1.2e-3, "d1": NOM}},
                     "slow": {"Q7M": {"d0": NOM, "d1": NOM}, "Q7S": {"d0": NOM, "d1": NOM}}}}
    _, rows, _ = figures.judge_benches({"tail": t}, ["typical", "slow"], kind="dff")
    got = [(r["name"], r["corner"], r["verdict"]) for r in rows if r["name"].startswith("tail")]
    assert got == [("tail current (Q7M)", "typical", "met"), ("tail current (Q7M)", "slow", "met"),
                   ("tail current (Q7S)", "typical", "unmet"), ("tail current (Q7S)", "slow", "met")]


CK = FIG["dff"]["clk_to_q_max_slow"]


def dff_delays(rise, fall, corner="slow"):
    return {corner: {"clk_to_q": {"rise": rise, "fall": fall}}}


def delay_rows(d, corners=("slow",), limits=None):
    rows, largest = figures.judge_delays(d, list(corners), limits, kind_of_cell="dff")
    return [(r["name"], r["corner"], r["value"], r["verdict"]) for r in rows], largest


def test_dff_delay_limit_each_side():
    assert delay_rows(dff_delays(CK, 0.5 * CK))[0] == [("clk to q", "slow", CK, "met")]
    assert delay_rows(dff_delays(0.5 * CK, CK * (1 + EPS)))[0] == \
        [("clk to q", "slow", CK * (1 + EPS), "unmet")]


def test_dff_delay_limit_is_the_flip_flops():
    """With the latch's and the flip-flop's limits made different, the
    flip-flop is judged on its own (dff.clk_to_q_max_slow)."""
    lim = json.loads(json.dumps(FIG))
    lim["dff"]["clk_to_q_max_slow"], lim["latch"]["clk_to_q_max_slow"] = 30e-12, 20e-12
    rows, _ = delay_rows(dff_delays(28e-12, 1e-12), limits=lim)
    assert rows == [("clk to q", "slow", 28e-12, "met")]
    lim["dff"]["clk_to_q_max_slow"], lim["latch"]["clk_to_q_max_slow"] = 20e-12, 30e-12
    rows, _ = delay_rows(dff_delays(28e-12, 1e-12), limits=lim)
    assert rows == [("clk to q", "slow", 28e-12, "unmet")]


@pytest.mark.parametrize("rise_larger", [True, False])
def test_dff_delay_largest_edge_both_orders(rise_larger):
    small, big = 0.5 * CK, CK * (1 + 1e-3)     # only the larger one misses
    d = dff_delays(big, small) if rise_larger else dff_delays(small, big)
    d.update(dff_delays(*((3e-12, 2e-12) if rise_larger else (2e-12, 3e-12)), corner="typical"))
    rows, largest = delay_rows(d, ("typical", "slow"))
    assert rows == [("clk to q", "slow", big, "unmet")]   # judged at slow only
    assert largest == {"typical": {"clk_to_q": 3e-12}, "slow": {"clk_to_q": big}}


def test_dff_delay_has_no_d_to_q_and_missing_edge_undecided():
    d = {"slow": {"clk_to_q": {"rise": 1e-11, "fall": 1e-11}, "d_to_q": {"rise": 1.0, "fall": 1.0}}}
    rows, largest = delay_rows(d)
    assert rows == [("clk to q", "slow", 1e-11, "met")] and largest == {"slow": {"clk_to_q": 1e-11}}
    assert delay_rows(dff_delays(None, 1e-11))[0][0][3] == "undecided"
    assert delay_rows({})[0][0][3] == "undecided"
    _, rows, _ = figures.judge_benches({"delay": {"delays_s": d}}, ["typical", "slow"], kind="dff")
    assert not [r for r in rows if r["name"] == "d to q"]
    assert [r["verdict"] for r in rows if r["name"] == "clk to q"] == ["met"]


# ---- 6. the DC proof's states
# Written out here from the flip-flop's logic, not taken from the code.
WANT_STATES = [
    # CLK high: the slave transparent (Q = QM), the master holding QM either way, D either way
    (1, 1, 1, 1), (1, 1, 0, 0), (1, 0, 1, 1), (1, 0, 0, 0),
    # CLK low: the master transparent (QM = D), the slave holding Q either way
    (0, 1, 1, 1), (0, 1, 1, 0), (0, 0, 0, 1), (0, 0, 0, 0)]
WANT_LABELS = ["CLK high, D high, QM high, Q high", "CLK high, D high, QM low, Q low",
               "CLK high, D low, QM high, Q high", "CLK high, D low, QM low, Q low",
               "CLK low, D high, QM high, Q high", "CLK low, D high, QM high, Q low",
               "CLK low, D low, QM low, Q high", "CLK low, D low, QM low, Q low"]


def test_dcproof_states_are_the_eight():
    assert len(set(WANT_STATES)) == 8
    assert sorted(dcproof.DFF_STATES) == sorted(WANT_STATES) and len(dcproof.DFF_STATES) == 8
    assert dcproof.states_of(bench.Cell(DFF, "cml_dff")) == dcproof.DFF_STATES
    assert [dcproof.state_label(*s) for s in WANT_STATES] == WANT_LABELS


@pytest.mark.parametrize("dropped", WANT_LABELS)
def test_dcproof_with_one_state_missing_is_undecided(dropped):
    devices = [h["name"] for h in bench.Cell(DFF, "cml_dff").hbts]
    recs = [{"point": "p", "state": s, "device": d, "nx": 1, "vce": 1.0, "ic": 1e-3}
            for s in WANT_LABELS for d in devices]
    assert figures.judge_dc_proof(recs, ["p"], WANT_LABELS, devices)["pass"]
    r = figures.judge_dc_proof([x for x in recs if x["state"] != dropped], ["p"], WANT_LABELS, devices)
    assert not r["pass"] and not r["misses"] and len(r["undecided"]) == 14
    assert all(dropped in u for u in r["undecided"])


def test_dcproof_point_runs_the_eight_states(tmp_path):
    """One proof point on the schematic: every state written out above, each
    with all 14 HBTs, and nothing else."""
    cell = bench.Cell(DFF, "cml_dff")
    point = next(p for p in spec.section("2 corners")["dc_proof_points"]
                 if p["hbt"] == "hbt_typ" and p["vee"] == -3.3)
    recs, soa, errors = dcproof.prove_point(cell, point, tmp_path)
    assert not errors and not soa
    seen = {}
    for r in recs:
        seen.setdefault(r["state"], set()).add(r["device"])
    assert sorted(seen) == sorted(WANT_LABELS)
    assert all(len(v) == 14 for v in seen.values())
    verdict = figures.judge_dc_proof(recs, [dcproof.point_label(point)], WANT_LABELS,
                                     [h["name"] for h in cell.hbts], soa)
    assert verdict["pass"], verdict["misses"] + verdict["undecided"]


# ---- 7. independent simulations on the hand schematic, typical corner
def independent_cell():
    """The flip-flop's schematic in ngspice's form, by the tests' own rules."""
    from tests.test_benches import independent_cell as convert
    return convert(DFF)


def ngspice(folder, instances, body):
    """Runs a deck written here (one thread); returns stdout."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = kit.ngspice_models()
    (folder / "dff.spice").write_text(independent_cell())
    (folder / ".spiceinit").write_text(
        (kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text() + "\nset num_threads=1\n")
    deck = f"""* independent deck
.lib {models}/cornerHBT.lib {TYP['hbt']}
.lib {models}/cornerRES.lib {TYP['res']}
.lib {models}/cornerCAP.lib {TYP['cap']}
.temp {TYP['temp']}
.include dff.spice
Vrail rail 0 {TYP['vee']}
Vtop top 0 0
Vpin pin rail 0
Iref top bias 1m
XQR bias bias rbot rail npn13G2 le=0.9u we=0.07u Nx=2
XRR rbot rail rail rppd w=1u l=0.5u b=0 m=1
{instances}
{body}
.end
"""
    (folder / "ind.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "ind.sp"], cwd=folder, env=env, text=True,
                       stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    assert p.returncode == 0, p.stderr
    assert not re.search(r"error|no convergence|timestep too small", p.stdout + p.stderr, re.I), \
        (p.stdout + p.stderr)[-2000:]
    return p.stdout


# X1 of the bench; its load a second flip-flop on the same clock
PAIR = """XA in_p in_n ck_p ck_n out_p out_n bias top pin cml_dff
XB out_p out_n ck_p ck_n o2_p o2_n bias top rail cml_dff"""


def printed(out, name):
    m = re.search(re.escape(name) + r"\s*=\s*([-+0-9.eE]+)", out, re.I)
    assert m, f"{name} not printed"
    return float(m.group(1))


def test_clk_to_q_against_meas(tmp_path):
    """CLK->Q of both output edges with .meas on a transient written here:
    Q set low on the clock rise at 100 ps, D up at 175 ps -> Q rises on the
    clock rise at 200 ps; D down at 275 ps -> Q falls on the rise at 300 ps.
    Edges 10 ps (0-100 %), as the bench states."""
    hi, lo, ch, cl = FACTS["d_high"], FACTS["d_low"], FACTS["clk_high"], FACTS["clk_low"]

    def pwl(start_high, times, up, down):
        pts, v = [(0, up if start_high else down)], start_high
        for t in times:
            a, b = (up, down) if v else (down, up)
            pts += [(t - 5, a), (t + 5, b)]
            v = not v
        return "PWL(" + " ".join(f"{t}p {x}" for t, x in pts) + ")"
    clk_times = [50, 100, 150, 200, 250, 300, 350]
    body = f"""Vip in_p 0 {pwl(False, [175, 275], hi, lo)}
Vin in_n 0 {pwl(True, [175, 275], hi, lo)}
Vcp ck_p 0 {pwl(True, clk_times, ch, cl)}
Vcn ck_n 0 {pwl(False, clk_times, ch, cl)}
.nodeset v(xa.qm_p)={lo} v(xa.qm_n)={hi} v(out_p)={lo} v(out_n)={hi}
Bck ck 0 V = v(ck_p) - v(ck_n)
Bq q 0 V = v(out_p) - v(out_n)
.tran 0.05p 400p 0 0.05p
.meas tran trise TRIG v(ck) VAL=0 RISE=1 TD=150p TARG v(q) VAL=0 RISE=1 TD=150p
.meas tran tfall TRIG v(ck) VAL=0 RISE=1 TD=250p TARG v(q) VAL=0 FALL=1 TD=250p
.meas tran qrises WHEN v(q)=0 RISE=1 TD=150p
.meas tran qfalls WHEN v(q)=0 FALL=1 TD=250p"""
    out = ngspice(tmp_path / "ind", PAIR, body)
    rise, fall = printed(out, "trise"), printed(out, "tfall")
    # the output edges lie after their clock edges, not anywhere else
    assert 200e-12 < printed(out, "qrises") < 230e-12 and 300e-12 < printed(out, "qfalls") < 330e-12
    assert 2e-12 < rise < 20e-12 and 2e-12 < fall < 20e-12
    assert delay.main(["--cell", "cml_dff", "--out", str(tmp_path / "bench"), "--corner", "typical"]) == 0
    r = load(tmp_path / "bench", "delay")
    got = r["delays_s"]["typical"]["clk_to_q"]
    assert set(r["delays_s"]["typical"]) == {"clk_to_q"} and r["notes"]["typical"] == []
    assert got["rise"] == pytest.approx(rise, abs=0.05e-12)
    assert got["fall"] == pytest.approx(fall, abs=0.05e-12)
    # the two edges differ by less than 0.05 ps here (a symmetric cell): each
    # of the bench's edges must also be nearer its own edge than the other one,
    # so a swap of rise and fall is seen
    assert abs(got["rise"] - rise) < abs(got["rise"] - fall)
    assert abs(got["fall"] - fall) < abs(got["fall"] - rise)
    _, largest = figures.judge_delays(r["delays_s"], ["typical"], kind_of_cell="dff")
    big = largest["typical"]["clk_to_q"]
    assert big == pytest.approx(max(rise, fall), abs=0.05e-12)
    assert abs(big - max(rise, fall)) < abs(big - min(rise, fall))     # not the smaller edge


def dc_state(v):
    """CLK high (slave transparent, master holding), D = QM = Q = v.
    The held masters (XA's and the load XB's) take the state from .nodeset:
    ngspice starts the op from those levels and releases them once it has
    converged; the printed QM is checked afterwards, so a metastable op fails."""
    hi, lo = FACTS["d_high"], FACTS["d_low"]
    p, n = (hi, lo) if v else (lo, hi)
    nodes = ("xa.qm", "out", "xb.qm", "o2")
    ns = " ".join(f"v({x}_p)={p} v({x}_n)={n}" for x in nodes)
    return f"""Vip in_p 0 {p}
Vin in_n 0 {n}
Vcp ck_p 0 {FACTS['clk_high']}
Vcn ck_n 0 {FACTS['clk_low']}
.nodeset {ns}
.control
op
print @q.xa.xq7m.qnpn13g2[ic] @q.xa.xq7s.qnpn13g2[ic]
print v(out_p) v(out_n) v(xa.qm_p) v(xa.qm_n) v(xb.qm_p) v(xb.qm_n)
.endc"""


@pytest.fixture(scope="module")
def independent_dc(tmp_path_factory):
    out = {}
    for v in (1, 0):
        text = ngspice(tmp_path_factory.mktemp(f"dc{v}"), PAIR, dc_state(v))
        names = ["@q.xa.xq7m.qnpn13g2[ic]", "@q.xa.xq7s.qnpn13g2[ic]", "v(out_p)", "v(out_n)",
                 "v(xa.qm_p)", "v(xa.qm_n)", "v(xb.qm_p)", "v(xb.qm_n)"]
        out[v] = {k: printed(text, k) for k in names}
        sign = 1 if v else -1
        for x in ("out", "xa.qm", "xb.qm"):      # in the state asked for, not metastable
            assert sign * (out[v][f"v({x}_p)"] - out[v][f"v({x}_n)"]) > 0.2, (v, x, out[v])
    return out


def test_tails_against_plain_op(tmp_path, independent_dc):
    assert tail.main(["--cell", "cml_dff", "--out", str(tmp_path), "--corner", "typical"]) == 0
    r = load(tmp_path, "tail")
    assert r["nominal"] == NOM and set(r["tails_a"]["typical"]) == {"Q7M", "Q7S"}
    for t in ("Q7M", "Q7S"):
        for v in (1, 0):
            want = independent_dc[v][f"@q.xa.x{t.lower()}.qnpn13g2[ic]"]
            assert r["tails_a"]["typical"][t][f"d{v}"] == pytest.approx(want, rel=2e-3), (t, v)
    rows = figures.judge_tails(r["tails_a"], r["nominal"], ["typical"])
    for row, t in zip(rows, ("Q7M", "Q7S")):
        vals = [independent_dc[v][f"@q.xa.x{t.lower()}.qnpn13g2[ic]"] for v in (1, 0)]
        assert row["name"] == f"tail current ({t})"
        assert row["value"] == pytest.approx(max(vals, key=lambda x: abs(x - NOM)), rel=2e-3)


def test_swing_against_plain_op(tmp_path, independent_dc):
    hi, lo = independent_dc[1], independent_dc[0]
    want = {"Q_P": hi["v(out_p)"] - lo["v(out_p)"], "Q_N": lo["v(out_n)"] - hi["v(out_n)"],
            "QM_P": hi["v(xa.qm_p)"] - lo["v(xa.qm_p)"], "QM_N": lo["v(xa.qm_n)"] - hi["v(xa.qm_n)"]}
    assert swing.main(["--cell", "cml_dff", "--out", str(tmp_path), "--corner", "typical"]) == 0
    got = load(tmp_path, "swing")["swing_v"]["typical"]
    assert set(got) == set(want)
    for k in want:
        assert got[k] == pytest.approx(want[k], abs=1e-3), k
        # QM's and Q's swings differ by about 1 mV: each must be nearer its
        # own output's than the other latch's, so QM and Q swapped is seen
        other = "Q" + k[2:] if k.startswith("QM") else "QM" + k[1:]
        assert abs(got[k] - want[k]) < abs(got[k] - want[other]), k


# divide-by-2: the flip-flop with Q_N on D, a differential cosine clock
# written here (CLK_P at its low peak at time 0), its own measurement
SETTLE, COUNT = 8, 32


def divider_body(freq, folder):
    mid = (FACTS["clk_high"] + FACTS["clk_low"]) / 2
    amp = (FACTS["clk_high"] - FACTS["clk_low"]) / 2
    T = 1.0 / freq
    hi, lo = FACTS["d_high"], FACTS["d_low"]
    w = 2 * math.pi * freq
    return f"""Bcp ck_p 0 V = {mid} - {amp}*cos({w:.12g}*time)
Bcn ck_n 0 V = {mid} + {amp}*cos({w:.12g}*time)
.nodeset v(out_p)={hi} v(out_n)={lo} v(xa.qm_p)={lo} v(xa.qm_n)={hi} v(o2_p)={hi} v(o2_n)={lo}
.control
tran {T / 400:.5g} {(SETTLE + COUNT + 1) * T:.6g} 0 {T / 400:.5g}
set wr_singlescale
wrdata div.txt v(out_p) v(out_n) v(ck_p) v(ck_n)
.endc"""


def zero_crossings(t, y, rising):
    out = []
    for i in range(1, len(t)):
        a, b = y[i - 1], y[i]
        if (a < 0 <= b) if rising else (a > 0 >= b):
            out.append(t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a))
    return out


def own_divider(tmp_path, freq):
    """(divides, output frequency, least single-ended swing) from a transient
    written and measured here: the output frequency from the rising zero
    crossings of Q_P - Q_N after SETTLE clock periods; the swing of each leg
    in each output period, between every second rising crossing of the clock."""
    folder = tmp_path / f"own{freq / 1e9:g}"
    instances = """XA out_n out_p ck_p ck_n out_p out_n bias top pin cml_dff
XB out_p out_n ck_p ck_n o2_p o2_n bias top rail cml_dff"""
    ngspice(folder, instances, divider_body(freq, folder))
    rows = [list(map(float, line.split())) for line in (folder / "div.txt").read_text().splitlines()
            if line.strip() and not line.lstrip()[0].isalpha()]
    t, qp, qn, cp, cn = (list(c) for c in zip(*rows))
    T = 1.0 / freq
    assert t[-1] > (SETTLE + COUNT) * T
    q = [a - b for a, b in zip(qp, qn)]
    start, end = SETTLE * T, (SETTLE + COUNT) * T
    ups = [x for x in zero_crossings(t, q, True) if start <= x <= end]
    clk_ups = [x for x in zero_crossings(t, [a - b for a, b in zip(cp, cn)], True) if x >= start]
    swings = []
    for a, b in zip(clk_ups[0:COUNT:2], clk_ups[2:COUNT + 1:2]):
        idx = [i for i, x in enumerate(t) if a <= x <= b]
        for leg in (qp, qn):
            swings.append(max(leg[i] for i in idx) - min(leg[i] for i in idx))
    if len(ups) < 2:
        return False, 0.0, min(swings)
    f_out = (len(ups) - 1) / (ups[-1] - ups[0])
    regular = all(abs((b - a) - 2 * T) < 0.1 * T for a, b in zip(ups, ups[1:]))
    ok = regular and abs(f_out / (freq / 2) - 1) < 0.01 and len(ups) >= COUNT // 2 - 1 \
        and min(swings) >= FIG["swing_se"][0]
    return ok, f_out, min(swings)


@pytest.mark.parametrize("freq,want", [(40e9, True), (150e9, False)])
def test_divide_by_two_against_own_transient(tmp_path, freq, want):
    ok, f_out, least = own_divider(tmp_path, freq)
    assert ok is want, (f_out, least)
    if want:
        assert f_out == pytest.approx(freq / 2, rel=1e-3)
    r = divider.check(bench.Cell(DFF, "cml_dff"), TYP, freq, tmp_path / "bench")
    assert r["pass"] is ok
    if want:
        assert r["toggles"] == COUNT - 1 and r["least_swing_v"] >= FIG["swing_se"][0]
        assert r["least_swing_v"] == pytest.approx(least, abs=3e-3)


def test_a_tail_never_measured_is_undecided_when_the_cell_names_it():
    """The cell's facts name Q7M and Q7S: a run that wrote Q7M only leaves
    Q7S undecided at both corners, never absent."""
    tails = {c: {"Q7M": {"d1": 1e-3, "d0": 1e-3}} for c in ("typical", "slow")}
    rows = figures.judge_tails(tails, 1e-3, ["typical", "slow"], names=["Q7M", "Q7S"])
    got = {(r["name"], r["corner"]): r["verdict"] for r in rows}
    assert got == {("tail current (Q7M)", "typical"): "met", ("tail current (Q7M)", "slow"): "met",
                   ("tail current (Q7S)", "typical"): "undecided", ("tail current (Q7S)", "slow"): "undecided"}
    _, figs, _ = figures.judge_benches({"tail": {"tails_a": tails, "nominal": 1e-3}}, ["typical", "slow"],
                                       "dff", bench.FACTS["cml_dff"]["tails"])
    assert sum(f["verdict"] == "undecided" for f in figs if f["name"] == "tail current (Q7S)") == 2


@pytest.mark.parametrize("order", [0, 1])
def test_toggle_target_of_4_13_each_side_and_one_corner_missed(order):
    """4.13's divide-by-2 targets (60 GHz typical, 45 GHz slow, read from
    spec.yaml): exactly the target is met, a part in 1e9 below it is not;
    with one corner above its target and the other below (both orders),
    exactly that corner's target row is unmet, beside 4.6's rows."""
    targets = spec.section("4 figures")["targets"]
    assert (targets["dff_toggle_typical"], targets["dff_toggle_slow"]) == (60e9, 45e9)
    for c in ("typical", "slow"):
        tg = targets[f"dff_toggle_{c}"]
        assert figures.judge_toggle_target_dff(tg, c)["verdict"] == "met"
        assert figures.judge_toggle_target_dff(tg * (1 - EPS), c)["verdict"] == "unmet"
        assert figures.judge_toggle_target_dff(None, c)["verdict"] == "undecided"
    assert figures.judge_toggle_target_dff(100e9, "fast")["verdict"] == "undecided"
    above = {"typical": 61e9, "slow": 46e9}
    below = {"typical": 59e9, "slow": 44e9}
    fmax = {"typical": above["typical"], "slow": below["slow"]} if order == 0 else \
        {"typical": below["typical"], "slow": above["slow"]}
    data = {"toggle": {"corners": {c: {"fmax_hz": f, "bracketed": True} for c, f in fmax.items()}}}
    _, rows, _ = figures.judge_benches(data, ["typical", "slow"], kind="dff")
    got = [(r["corner"], r["verdict"]) for r in rows if r["name"] == figures.TOGGLE_TARGET]
    missed = "slow" if order == 0 else "typical"
    assert got == [(c, "unmet" if c == missed else "met") for c in ("typical", "slow")]
    assert all(r["verdict"] == "met" for r in rows if r["name"].startswith("maximum toggle"))
    _, latch_rows, _ = figures.judge_benches(data, ["typical", "slow"], kind="latch")
    assert not [r for r in latch_rows if r["name"] == figures.TOGGLE_TARGET]


# ---- the DC proof judges resolved states only: the master's output QM, the
# inner pair, must hold its state as Q must (benches/dcop.py "Held")
LAST = spec.section("2 corners")["dc_proof_points"][-1]


def qm_vectors(cell):
    """The raw vectors of QM_P and QM_N (Q2M's and Q1M's collectors), as dcop finds them."""
    return tuple(cell.node_vector(cell.node((d, "c")), "x1", bench.DUT_NODES).lower() for d in ("Q2M", "Q1M"))


@pytest.mark.parametrize("qm, qmp, qmn, held", [
    (1, 0.0, -LEAST, True), (1, 0.0, -LEAST + 1e-6, False),     # just at and just past the least swing
    (0, -LEAST, 0.0, True), (0, -LEAST + 1e-6, 0.0, False),
    (1, -0.15, -0.15, False), (1, -0.3, 0.0, False),             # metastable, the wrong way
    (1, float("nan"), -0.3, False),
])
def test_inner_pair_state_check_threshold(monkeypatch, tmp_path, qm, qmp, qmn, held):
    """CLK high, D low, the slave transparent (Q = QM): Q at its stated levels,
    QM planted; the check of QM alone decides."""
    cell = bench.Cell(DFF, "cml_dff")
    p, n = qm_vectors(cell)
    qp, qn = (0.0, -0.3) if qm else (-0.3, 0.0)
    values = {"v(qp)": qp, "v(qn)": qn, p: qmp, n: qmn}
    monkeypatch.setattr(dcproof.dcop, "sweep", lambda *a, **kw: (values, "", pathlib.Path("planted.raw")))
    if held:
        dcproof.dcop.op_state_dff(cell, LAST, 1, 0, qm, qm, tmp_path, "s")
    else:
        with pytest.raises(dcproof.spice.SimError, match=f"not in state QM={qm}"):
            dcproof.dcop.op_state_dff(cell, LAST, 1, 0, qm, qm, tmp_path, "s")


@pytest.mark.parametrize("how", ["metastable", "wrong"])
def test_inner_pair_unresolved_fails_the_dc_proof(monkeypatch, tmp_path, how):
    """CLK high with D low and QM = Q high (the master holding against D) at the
    last proof point, the real operating point with QM planted equal or
    swapped: the DC proof fails naming that point and state, the rest passes."""
    from tests.test_dcproof import plant_in_real_sweep
    cell = bench.Cell(DFF, "cml_dff")
    state = (1, 0, 1, 1)
    plant_in_real_sweep(monkeypatch, dcproof.state_name(state), qm_vectors(cell), how)
    recs, soa, errors = dcproof.prove_point(cell, LAST, tmp_path)
    label, st = dcproof.point_label(LAST), dcproof.state_label(*state)
    assert st == "CLK high, D low, QM high, Q high"
    assert len(errors) == 1 and errors[0].startswith(f"{label}, {st}: ") and "not in state QM=1" in errors[0], errors
    others = [l for l in WANT_LABELS if l != st]
    names = [h["name"] for h in cell.hbts]
    assert figures.judge_dc_proof(recs, [label], others, names, soa)["pass"]
    assert not figures.judge_dc_proof(recs, [label], WANT_LABELS, names, soa)["pass"]
