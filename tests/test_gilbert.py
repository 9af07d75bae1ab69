"""The Gilbert gain cell C1 (cells/gilbert_gain): its stated facts, its logic
states, the judges of 4.7 on each side of every limit, and its figures
beside independently written simulations of the hand schematic (typical
corner): the gain at 1 GHz and at the 3 dB bandwidth from a transient with
a small sine, the resistors as drawn from the kit's resistor formula, the
tail currents from the cell's VEE pin, the DC states from plain operating
points."""
import math
import pathlib
import re

import pytest

from benches import bench, dcop, gain, netlist, spice, stimulus
from checks import figures
from readers import kit, spec

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = "gilbert_gain"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.spice"
TYP = spec.section("2 corners")["figure_corners"]["typical"]
LIM = spec.section("4 figures")["gilbert"]


def facts():
    return bench.facts(CELL)


def test_facts_match_the_schematic_header():
    head, c = SCHEMATIC.read_text(), facts()
    assert re.search(rf"IN high {c['in_high']:g} V, low {c['in_low']:g} V", head)
    assert f"I_E = I_B = {c['tail_nominal'] * 1e3:g} mA" in head
    assert f"half of the {c['ref_current'] * 1e3:g} mA" in head and f"npn13G2 Nx={c['ref_nx']} over" in head
    sub = netlist.parse(head, CELL)
    assert sub.ports == c["ports"]
    names = {h["name"] for h in sub.hbts()}
    assert {c["outer_tail"], c["inner_tail"], *c["inputs"]} <= names
    assert "A SiGe 8-Channel Comparator for Application" in head and "Sec. II" in head


def test_the_logic_states_are_in_high_and_low():
    assert dcop.states_of_kind("gain") == [(1,), (0,)]
    assert [dcop.state_name(s) for s in dcop.GAIN_STATES] == ["in1", "in0"]
    assert [dcop.state_label(*s) for s in dcop.GAIN_STATES] == ["IN high", "IN low"]
    assert bench.figure_benches("gain") == ["function", "swing", "tail", "gain"]


def test_each_state_holds_the_sign_of_its_input(tmp_path):
    """A buffer on the sign: OUT_P above OUT_N by the least swing with IN high,
    below with IN low (dcop's check), and the plain operating point of the
    same levels (no sweep) agrees within 1 mV."""
    cell = bench.Cell(SCHEMATIC, CELL)
    for inp in (1, 0):
        v, _ = dcop.op_state_gain(cell, TYP, inp, tmp_path / f"s{inp}", "sweep")
        control = "op\nwrite plain.raw"
        bench.run_deck(cell, bench.deck(cell, TYP, bench.gain_sources(inp, cell.facts), control),
                       tmp_path / f"p{inp}", "plain")
        p = spice.read_raw(tmp_path / f"p{inp}" / "plain.raw")
        diff = v["v(qp)"] - v["v(qn)"]
        assert (diff if inp else -diff) >= spec.section("4 figures")["swing_se"][0]
        assert v["v(qp)"] == pytest.approx(p["v(qp)"][0], abs=1e-3)
        assert v["v(qn)"] == pytest.approx(p["v(qn)"][0], abs=1e-3)


def test_the_function_reference_is_the_input_itself(tmp_path):
    bits = stimulus.prbs7(127, 1)
    stim = stimulus.prbs_stimulus_gain(10e9, bits)
    ref = stimulus.reference_bits(stim, ROOT / "cells" / CELL / f"{CELL}.v", tmp_path, CELL)
    assert ref == bits
    assert [k for _t, k in stim.samples] == list(range(127))


# ---- the judges of 4.7
def corner(**kw):
    c = {"gain": 4.0, "gain_db": 20 * math.log10(4.0), "bw_hz": 20e9, "bracketed": True,
         "i_b": 5e-4, "i_e": 5e-4, "ie_inputs": {"Q1": 2.5e-4, "Q2": 2.5e-4}, "v_t": 0.025,
         "re_model": {"Q1": 28.0, "Q2": 28.0}, "r_load": {"RL1": 300.0, "RL2": 300.0},
         "r_emitter": {"RE1": 2.0, "RE2": 2.0}}
    c.update(kw)
    return c


def judged(**kw):
    data = {"f_gain_hz": LIM["gain_freq"], "corners": {"typical": corner(**kw), "slow": corner(**kw)}}
    return {(r["name"], r["corner"]): r for r in figures.judge_gain(data, ["typical", "slow"])}


def test_the_formulas():
    f = figures.gain_formulas(corner(i_e=5.5e-4, r_load={"RL1": 290.0, "RL2": 310.0}))
    assert f["a_i"] == pytest.approx(2.1)
    assert f["r_l"] == pytest.approx(300) and f["r_e"] == pytest.approx(2)
    assert f["a_v"] == pytest.approx(300 / 2 * 2.1)
    # R_E + V_T/I_E + re: 2 + 0.025/2.5e-4 + 28 = 130
    assert f["r_e_corrected"] == pytest.approx(130)
    assert f["a_v_corrected"] == pytest.approx(300 / 130 * 2.1)
    assert figures.gain_formulas(corner(i_b=0))["a_i"] is None


@pytest.mark.parametrize("ratio, verdict", [(1.05, "met"), (1.0501, "unmet"), (0.95, "met"), (0.9499, "unmet")])
def test_i_e_equals_i_b_within_five_percent(ratio, verdict):
    r = judged(i_e=5e-4 * ratio)
    assert r[("I_E / I_B", "typical")]["verdict"] == verdict
    assert r[("I_E / I_B", "slow")]["verdict"] == verdict


@pytest.mark.parametrize("ratio, verdict", [(1.2, "met"), (1.2001, "unmet"), (0.8, "met"), (0.7999, "unmet")])
def test_the_gain_within_twenty_percent_of_the_corrected_formula(ratio, verdict):
    want = figures.gain_formulas(corner())["a_v_corrected"] * ratio
    r = judged(gain=want)
    assert r[("gain / corrected formula", "typical")]["value"] == pytest.approx(ratio)
    assert r[("gain / corrected formula", "typical")]["verdict"] == verdict


@pytest.mark.parametrize("db, verdict", [(12.0, "met"), (11.999, "unmet")])
def test_gain_at_least_twelve_db_typical(db, verdict):
    r = judged(gain_db=db)
    assert r[("gain at 1 GHz", "typical")]["verdict"] == verdict
    assert ("gain at 1 GHz", "slow") not in r


@pytest.mark.parametrize("bw, verdict", [(15e9, "met"), (14.999e9, "unmet")])
def test_bandwidth_at_least_fifteen_ghz_slow(bw, verdict):
    r = judged(bw_hz=bw)
    assert r[("3 dB bandwidth", "slow")]["verdict"] == verdict
    assert ("3 dB bandwidth", "typical") not in r


def test_missing_or_off_frequency_values_are_undecided():
    r = judged(bw_hz=None, bracketed=False, i_b=None)
    assert r[("3 dB bandwidth", "slow")]["verdict"] == "undecided"
    assert r[("I_E / I_B", "typical")]["verdict"] == "undecided"
    assert r[("gain / corrected formula", "typical")]["verdict"] == "undecided"
    data = {"f_gain_hz": 2e9, "corners": {"typical": corner(), "slow": corner()}}
    rows = {(x["name"], x["corner"]): x for x in figures.judge_gain(data, ["typical", "slow"])}
    assert rows[("gain at 1 GHz", "typical")]["verdict"] == "undecided"
    rows = figures.judge_gain({"f_gain_hz": LIM["gain_freq"], "corners": {}}, ["typical", "slow"])
    assert {x["verdict"] for x in rows} == {"undecided"}


def test_bandwidth_interpolates_and_says_when_the_sweep_never_falls():
    rows = [(1e9, 4.0), (1e10, 3.0), (1e11, 2.0)]
    f, ok = gain.bandwidth(rows, 4.0, 1e9)
    edge = 4 / math.sqrt(2)
    assert ok and f == pytest.approx(10 ** (10 + (3 - edge) / (3 - 2)))
    assert gain.bandwidth([(1e9, 4.0), (1e10, 3.9)], 4.0, 1e9) == (None, False)


# ---- the figures beside independent simulations (hand schematic, typical)
@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    cell = bench.Cell(SCHEMATIC, CELL)
    return cell, gain.measure(cell, TYP, tmp_path_factory.mktemp("gain"))


def sine_gain(cell, freq, folder, amp=2e-3, cycles=8):
    """|v(OUT_P) - v(OUT_N)| over the differential input from a transient
    with a small sine on the inputs (amplitude amp each, in antiphase),
    the last two cycles' peak-to-peak, written apart from benches/gain.py."""
    mid = (cell.facts["in_high"] + cell.facts["in_low"]) / 2
    src = (f"VDP dp 0 SIN({mid} {amp} {freq})\nVDN dn 0 SIN({mid} {-amp} {freq})")
    t_end = cycles / freq
    control = f"tran {1 / freq / 200:.4e} {t_end:.4e} 0 {1 / freq / 200:.4e}\nwrite sine.raw v(qp) v(qn)"
    bench.run_deck(cell, bench.deck(cell, TYP, src, control), folder, "sine")
    d = spice.read_raw(pathlib.Path(folder) / "sine.raw")
    t, out = d["time"], [p - n for p, n in zip(d["v(qp)"], d["v(qn)"])]
    last = [o for x, o in zip(t, out) if x >= t_end - 2 / freq]
    return (max(last) - min(last)) / 2 / (2 * amp)


def test_the_gain_at_1_ghz_beside_a_transient(measured, tmp_path):
    cell, m = measured
    assert sine_gain(cell, 1e9, tmp_path) == pytest.approx(m["gain"], rel=0.02)


def test_the_bandwidth_beside_a_transient(measured, tmp_path):
    """At the bench's 3 dB frequency the transient's gain is the 1 GHz gain
    / sqrt(2) (within 3 %): a bandwidth off by a factor of 2 would not be."""
    cell, m = measured
    assert m["bracketed"]
    g = sine_gain(cell, m["bw_hz"], tmp_path, cycles=12)
    assert g == pytest.approx(m["gain"] / math.sqrt(2), rel=0.03)


def test_the_resistors_as_drawn_beside_the_kits_formula(measured):
    """R = rsh * l / (w + xw) + 2 * rz / w at the model's own temperature
    (27 C, the typical corner's), read from resistors_mod.lib and cornerRES.lib."""
    _cell, m = measured
    models = kit.ngspice_models()
    mod = (models / "resistors_mod.lib").read_text(encoding="latin-1")
    corner = (models / "cornerRES.lib").read_text(encoding="latin-1")
    sec = re.search(r"^\.LIB res_typ$(.*?)^\.ENDL", corner, re.M | re.S | re.I).group(1)

    def r(model, w, l):
        rsh = float(re.search(rf"^\s*\.param rsh_{model}\s*=\s*([0-9.]+)", sec, re.M).group(1))
        body = re.search(rf"^\.subckt {model} .*?^\.ends", mod, re.M | re.S).group(0)
        dw = float(re.search(r"\+weff=w\+([0-9.e-]+)", body).group(1))
        rz = float(re.search(r"\+rzspec=([0-9.e-]+)", body).group(1))
        return rsh * l / (w + dw) + 2 * rz / w
    for name in ("RL1", "RL2"):
        assert m["r_load"][name] == pytest.approx(r("rppd", 1e-6, 1e-6), rel=0.01)
    for name in ("RE1", "RE2"):
        assert m["r_emitter"][name] == pytest.approx(r("rsil", 3e-6, 0.5e-6), rel=0.01)


def test_the_tail_currents_beside_the_vee_pin(measured, tmp_path):
    """I_B + I_E is what the cell draws from VEE less the base currents of
    the tails and the substrate tie's nothing: within 2 % of i(VIEE)."""
    cell, m = measured
    control = "op\nwrite q.raw"
    bench.run_deck(cell, bench.deck(cell, TYP, bench.gain_sources(None, cell.facts), control), tmp_path, "q")
    pin = spice.read_raw(tmp_path / "q.raw")["i(viee)"][0]
    assert m["i_b"] + m["i_e"] == pytest.approx(abs(pin), rel=0.02)
    assert m["i_b"] == pytest.approx(facts()["tail_nominal"], rel=0.05)
    assert m["ie_inputs"]["Q1"] == pytest.approx(m["i_b"] / 2, rel=0.02)


def test_the_models_emitter_resistance():
    assert kit.hbt_emitter_resistance("hbt_typ", 1, 27) == pytest.approx(28.52)   # the kit notes' 28.5 ohm
    assert kit.hbt_emitter_resistance("hbt_typ", 2, 27) == pytest.approx(14.26)
    # VBIC's (T/Tnom)^XRE with XRE -0.42, and the corner's vbic_re
    assert kit.hbt_emitter_resistance("hbt_wcs", 1, 125) == pytest.approx(
        28.52 * 1.27 * (398.15 / 300.15) ** -0.42)
    with pytest.raises(kit.KitError):
        kit.hbt_emitter_resistance("hbt_nothing", 1, 27)


@pytest.mark.parametrize("swings", [{"OUT_P": 0.31, "OUT_N": 0.33}, {"OUT_P": 0.33, "OUT_N": 0.31}])
def test_the_reports_least_swing_whatever_the_order(swings):
    from checks import report
    s = {"benches": {"swing": {"swing_v": {"typical": swings, "slow": swings}},
                     "gain": {"f_gain_hz": LIM["gain_freq"], "corners": {"typical": corner(), "slow": corner()}}}}
    rows = report.gain_table(s)
    assert rows[2].startswith("| typical | 310.0 mV |") and rows[3].startswith("| slow | 310.0 mV |")
    # the formulas' columns: R_L / R_E, (R_L/R_E)*A_I = 300, the corrected one 300/130*2
    assert "300.0 ohm / 2.00 ohm" in rows[2] and "| 300.0 " in rows[2] and "4.615" in rows[2]
