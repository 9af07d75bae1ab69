"""DC proof: the judge on synthetic records (each limit just past, at one of
six points while the other five pass; worst values in both orders;
undecided proofs fail), the record extraction on a garbled op, and one
real proof run on the schematic form."""
import json
import pathlib

import pytest

from benches import bench
from checks import dcproof, figures
from readers import spec
from tests.built import need

ROOT = pathlib.Path(__file__).resolve().parent.parent

LIM = spec.section("3 device limits")
VMAX, VMIN = LIM["vce_max"], LIM["vce_min_conducting"]
ICON, ICMAX = LIM["conducting_ic"], LIM["ic_max_per_nx"]
POINTS = [f"p{i}" for i in range(6)]
STATES = ["s0", "s1"]
DEVICES = {"Q1": 1, "Q7": 2}


def records(change=None):
    """Every device passing (V_CE 1.0 V, 1 mA), with change[(point, device)]
    = dict of overrides."""
    out = []
    for p in POINTS:
        for s in STATES:
            for d, nx in DEVICES.items():
                r = {"point": p, "state": s, "device": d, "nx": nx, "vce": 1.0, "ic": 1e-3}
                r.update((change or {}).get((p, s, d), {}))
                out.append(r)
    return out


def judge(recs, soa=None):
    return figures.judge_dc_proof(recs, POINTS, STATES, list(DEVICES), soa)


def test_all_pass():
    r = judge(records())
    assert r["pass"] and not r["misses"] and not r["undecided"]


def test_vce_1601_at_one_point_fails():
    assert VMAX == 1.6
    r = judge(records({("p3", "s1", "Q7"): {"vce": 1.601}}))
    assert not r["pass"] and len(r["misses"]) == 1 and "p3" in r["misses"][0]
    assert r["vce_max"] == {"device": "Q7", "point": "p3", "state": "s1", "value": 1.601}


def test_vce_exactly_max_fails_strictly_below_passes():
    assert not judge(records({("p0", "s0", "Q1"): {"vce": VMAX}}))["pass"]
    assert judge(records({("p0", "s0", "Q1"): {"vce": VMAX - 1e-6}}))["pass"]


def test_vce_0399_conducting_fails_and_off_passes():
    assert VMIN == 0.40 and ICON == 10e-6
    assert not judge(records({("p5", "s0", "Q1"): {"vce": 0.399}}))["pass"]
    assert not judge(records({("p5", "s0", "Q1"): {"vce": 0.399, "ic": ICON}}))["pass"]
    assert judge(records({("p5", "s0", "Q1"): {"vce": 0.399, "ic": 9.9e-6}}))["pass"]
    assert judge(records({("p5", "s0", "Q1"): {"vce": VMIN}}))["pass"]


def test_ic_just_past_3ma_times_nx():
    eps = 1 + 1e-6
    assert not judge(records({("p1", "s1", "Q1"): {"ic": ICMAX * 1 * eps}}))["pass"]
    assert judge(records({("p1", "s1", "Q1"): {"ic": ICMAX * 1}}))["pass"]
    assert not judge(records({("p1", "s1", "Q7"): {"ic": ICMAX * 2 * eps}}))["pass"]
    assert judge(records({("p1", "s1", "Q7"): {"ic": ICMAX * 2 / eps}}))["pass"]


@pytest.mark.parametrize("first", ["Q1", "Q7"])
def test_worst_values_both_orders(first):
    other = "Q7" if first == "Q1" else "Q1"
    r = judge(records({("p2", "s0", first): {"vce": 1.5, "ic": 2e-3},
                       ("p4", "s1", other): {"vce": 1.2},
                       ("p0", "s1", first): {"vce": 0.45, "ic": 0.5e-3},
                       ("p3", "s0", other): {"vce": 0.55, "ic": 0.5e-3},
                       ("p1", "s0", other): {"vce": 0.2, "ic": 1e-6}}))
    assert r["pass"]
    assert (r["vce_max"]["value"], r["vce_max"]["device"], r["vce_max"]["point"]) == (1.5, first, "p2")
    lo = r["vce_min_conducting"]
    assert (lo["value"], lo["device"], lo["point"]) == (0.45, first, "p0")   # not the 0.2 V off device
    hi_ic = r["ic_per_nx_max"]
    assert hi_ic["value"] == (2e-3 if first == "Q1" else 1e-3)


def test_missing_point_is_undecided():
    recs = [r for r in records() if r["point"] != "p4"]
    r = judge(recs)
    assert not r["pass"] and r["undecided"] and not r["misses"]


@pytest.mark.parametrize("bad", [{"vce": None}, {"ic": None}, {"vce": float("nan")},
                                 {"nx": None}, {"ic": "x"}])
def test_device_without_value_is_undecided(bad):
    r = judge(records({("p0", "s0", "Q1"): bad}))
    assert not r["pass"] and len(r["undecided"]) == 1


def test_soa_message_fails():
    line = "Instance: q.x1.xq7.qnpn13g2 Model: x |Vce|=1.7 has exceeded Vce_max=1.6"
    r = judge(records(), soa=[line])
    assert not r["pass"] and "SOA" in r["misses"][0]


def test_nothing_to_prove_fails():
    assert not figures.judge_dc_proof([], [], [], [])["pass"]


def test_records_of_garbled_op_leave_values_missing():
    cell = bench.Cell(bench.DEFAULT_NETLIST)
    recs = dcproof.records_of(cell, {"v(qp)": 0.0}, "p", "s")
    assert len(recs) == len(cell.hbts) and all(r["vce"] is None or r["ic"] is None for r in recs)
    assert not figures.judge_dc_proof(recs, ["p"], ["s"], [h["name"] for h in cell.hbts])["pass"]


# Written out here from specification 2.3 and the latch's logic, not taken
# from the code: a state or point the proof loop dropped must be seen.
WANT_POINTS = [f"{h}/{r}/{c} {t} C VEE {v} V"
               for h, r, c, t in [("hbt_typ", "res_typ", "cap_typ", 27),
                                  ("hbt_wcs", "res_wcs", "cap_wcs", 125),
                                  ("hbt_bcs", "res_bcs", "cap_bcs", -40)]
               for v in (-2.5, -3.3)]
WANT_STATES = ["CLK high, D high, Q high", "CLK high, D low, Q low",     # transparent: Q = D
               "CLK low, D high, Q high", "CLK low, D high, Q low",      # holding either state
               "CLK low, D low, Q high", "CLK low, D low, Q low"]        # with D either way


def coverage(res, n_hbt=7):
    """Problems of a dcproof.json's coverage against the lists above."""
    seen = {}
    for r in res["records"]:
        seen.setdefault((r["point"], r["state"]), set()).add(r["device"])
    want = {(p, s) for p in WANT_POINTS for s in WANT_STATES}
    problems = [f"{k} missing" for k in sorted(want - set(seen))]
    problems += [f"{k}: {len(v)} HBTs" for k, v in seen.items() if len(v) != n_hbt]
    problems += [f"{k} not asked for" for k in sorted(set(seen) - want)]
    return problems


def test_coverage_counter_sees_a_dropped_state():
    recs = [{"point": p, "state": s, "device": f"Q{i}"} for p in WANT_POINTS
            for s in WANT_STATES if s != "CLK low, D low, Q high" for i in range(7)]
    assert coverage({"records": recs}) == [f"{(p, 'CLK low, D low, Q high')} missing"
                                           for p in sorted(WANT_POINTS)]


def test_real_proof_on_schematic(tmp_path):
    """Six points x six states on the schematic form, through the CLI."""
    code = dcproof.main(["--out", str(tmp_path)])
    res = json.loads((tmp_path / "dcproof.json").read_text())
    assert code == 0 and res["pass"], res.get("reason") or res.get("misses")
    assert coverage(res) == [] and len(res["records"]) == 6 * 6 * 7
    assert res["form"] == "schematic, converted"
    assert VMIN <= res["vce_min_conducting"]["value"] < res["vce_max"]["value"] < VMAX
    # the tail takes the extra rail voltage: the largest V_CE is the tail's at -3.3 V
    assert res["vce_max"]["device"] == "XQ7" and "VEE -3.3" in res["vce_max"]["point"]


def test_built_latchs_proof_covers_every_point_and_state():
    """The main build's proof on the extracted netlist (build/cml_latch)."""
    res = json.loads(need(ROOT / "build" / "cml_latch" / "benches" / "dcproof" / "dcproof.json").read_text())
    assert res["pass"] and coverage(res) == [], coverage(res)[:5]


def test_overstressed_point_fails_on_both_witnesses(tmp_path):
    """VEE -5.0 V (a test input, not a proof point): the tail's V_CE from the
    node voltages and ngspice's own SOA line agree, and both fail the proof."""
    cell = bench.Cell(bench.DEFAULT_NETLIST)
    p = {"hbt": "hbt_typ", "res": "res_typ", "cap": "cap_typ", "temp": 27, "vee": -5.0}
    recs, soa, errors = dcproof.prove_point(cell, p, tmp_path)
    assert not errors and soa
    st = dcproof.state_label(1, 1, 1)
    line = next(m for m in soa if st in m and "q.x1.xq7." in m)
    soa_vce = float(line.split("|Vce|=")[1].split()[0])
    rec = next(r for r in recs if r["device"] == "XQ7" and r["state"] == st)
    assert rec["vce"] == pytest.approx(soa_vce, abs=1e-3) and rec["vce"] > VMAX
    label, states = dcproof.point_label(p), [dcproof.state_label(*s) for s in dcproof.STATES]
    names = [h["name"] for h in cell.hbts]
    assert not figures.judge_dc_proof(recs, [label], states, names, soa)["pass"]
    assert not figures.judge_dc_proof(recs, [label], states, names, [])["pass"]


# ---- resolved states only: the operating point must hold the wanted state
# (benches/dcop.py "Held"): P - N (N - P for low) at least the least swing of 4.1
LEAST = spec.section("4 figures")["swing_se"][0]
LAST = spec.section("2 corners")["dc_proof_points"][-1]


def test_least_swing_is_the_specifications():
    assert LEAST == 0.250     # specification 4.1: single-ended swing 250 to 450 mV


def planted(monkeypatch, values):
    """dcop's sweep returns values as its last point, no ngspice run."""
    monkeypatch.setattr(dcproof.dcop, "sweep",
                        lambda *a, **kw: (dict(values), "", pathlib.Path("planted.raw")))


@pytest.mark.parametrize("q, qp, qn, held", [
    (1, 0.0, -LEAST, True), (1, 0.0, -LEAST + 1e-6, False),     # just at and just past the least swing
    (0, -LEAST, 0.0, True), (0, -LEAST + 1e-6, 0.0, False),
    (1, 0.0, -0.3, True), (0, -0.3, 0.0, True),                  # the stated levels
    (1, -0.15, -0.15, False), (0, -0.15, -0.15, False),          # metastable: outputs equal
    (1, -0.3, 0.0, False), (0, 0.0, -0.3, False),                # the wrong way
    (1, float("nan"), -0.3, False), (1, 0.0, None, False),       # no number, no vector
])
def test_latch_state_check_threshold(monkeypatch, tmp_path, q, qp, qn, held):
    cell = bench.Cell(bench.DEFAULT_NETLIST)
    planted(monkeypatch, {k: v for k, v in (("v(qp)", qp), ("v(qn)", qn)) if v is not None})
    if held:
        dcproof.dcop.op_state(cell, LAST, 0, 1, q, tmp_path, "s")
    else:
        with pytest.raises(dcproof.spice.SimError, match=f"not in state Q={q}"):
            dcproof.dcop.op_state(cell, LAST, 0, 1, q, tmp_path, "s")


def plant_in_real_sweep(monkeypatch, target, vectors, how):
    """The real sweeps, but in the run named target at the last proof point
    the two vectors (P, N) are made equal (how 'metastable', both at their
    mean) or swapped ('wrong')."""
    real = dcproof.dcop.sweep

    def sweep(cell, corner, sources, extra, folder, name, end, steps):
        last, log, raw = real(cell, corner, sources, extra, folder, name, end, steps)
        if name == target and corner == LAST:
            p, n = (last[v] for v in vectors)
            last = dict(last)
            last[vectors[0]], last[vectors[1]] = ((p + n) / 2, (p + n) / 2) if how == "metastable" else (n, p)
        return last, log, raw
    monkeypatch.setattr(dcproof.dcop, "sweep", sweep)


@pytest.mark.parametrize("how", ["metastable", "wrong"])
def test_latch_unresolved_state_fails_the_dc_proof(monkeypatch, tmp_path, how):
    """The latch holding Q low against D high at the last proof point, its
    outputs planted equal or swapped: the DC proof fails naming that point
    and state; every other state and every device value passes."""
    cell = bench.Cell(bench.DEFAULT_NETLIST)
    state = (0, 1, 0)
    plant_in_real_sweep(monkeypatch, dcproof.state_name(state), ("v(qp)", "v(qn)"), how)
    recs, soa, errors = dcproof.prove_point(cell, LAST, tmp_path)
    label, st = dcproof.point_label(LAST), dcproof.state_label(*state)
    assert len(errors) == 1 and errors[0].startswith(f"{label}, {st}: ") and "not in state Q=0" in errors[0], errors
    others = [dcproof.state_label(*s) for s in dcproof.STATES if s != state]
    names = [h["name"] for h in cell.hbts]
    assert figures.judge_dc_proof(recs, [label], others, names, soa)["pass"]
    assert not figures.judge_dc_proof(recs, [label], others + [st], names, soa)["pass"]


def test_latch_metastable_state_fails_the_gate(monkeypatch, tmp_path):
    """The same through the command: exit 1 and the gate's reason names it."""
    plant_in_real_sweep(monkeypatch, "clk0_d1_q0", ("v(qp)", "v(qn)"), "metastable")
    assert dcproof.main(["--out", str(tmp_path)]) == dcproof.EXIT_MISS
    res = json.loads((tmp_path / "dcproof.json").read_text())
    gate = res["gates"][0]
    assert gate["verdict"] == "fail" and len(res["errors"]) == 1 and not res["misses"]
    assert f"{dcproof.point_label(LAST)}, CLK low, D high, Q low: " in gate["reason"], gate["reason"]
    assert "not in state Q=0" in gate["reason"]
