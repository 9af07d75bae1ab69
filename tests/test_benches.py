"""Benches: parsing, garbled ngspice output, a few real ngspice runs on the
schematic form at the typical corner, and a second, independently written
simulation for one figure of each type (a current, a DC level, a delay, a
device voltage) compared tightly with the bench's figure."""
import json
import os
import pathlib
import re
import subprocess

import pytest

from benches import bench, delay, function, netlist, spice, stimulus, swing, tail, toggle
from checks import dcproof, figures
from readers import kit, spec

CASES = pathlib.Path(__file__).parent / "cases" / "benches"
SCHEMATIC = bench.DEFAULT_NETLIST
EXTRACTED = CASES / "latch_extracted.spice"
TYP = spec.section("2 corners")["figure_corners"]["typical"]


# ---- netlists
def test_cell_facts_match_the_schematic_header():
    head = SCHEMATIC.read_text()
    c = bench.CELL
    assert re.search(rf"D and Q high {c['d_high']:g} V, low {c['d_low']:g} V", head)
    assert re.search(rf"CLK high {c['clk_high']:g} V, low {c['clk_low']:g} V", head)
    assert f"{c['tail_nominal'] * 1e3:g} mA mirror reference" in head
    assert f"npn13G2 Nx={c['ref_nx']} over the same RE" in head
    sub = netlist.parse(head, "cml_latch")
    assert sub.ports == c["ports"]


def test_schematic_converted_and_extracted_read_alike():
    s, x = bench.Cell(SCHEMATIC), bench.Cell(EXTRACTED)
    assert s.converted == 11 and x.converted == 0
    assert s.form == "schematic, converted" and x.form == "as given"
    key = lambda c: sorted((h["nx"], h["b"].upper() in ("VB",)) for h in c.hbts)
    assert key(s) == key(x) and len(s.hbts) == 7
    tail_x = [h for h in x.hbts if h["b"] == "VB"]
    assert tail_x == [dict(name="X$9", model="npn13G2", c="\\$7", b="VB", e="\\$8", s="sub!", nx=2)]
    assert "A=" not in s.text and " m=1" not in s.text.split("XRE")[0].split("XQ1")[1]


def test_netlist_errors():
    with pytest.raises(netlist.NetlistError):
        netlist.parse(".subckt cml_latch A B\nQ1 a b c sub! npn13G2\n")        # no .ends
    with pytest.raises(netlist.NetlistError):
        netlist.parse("* nothing\n", "cml_latch")
    bad = ".subckt cml_latch A\nQ1 a b c sub! npn13G2 Nx=1 m=2\n.ends\n"
    with pytest.raises(netlist.NetlistError):
        netlist.sim_form(netlist.parse(bad))
    assert netlist.spice_number("900n") == pytest.approx(9e-7)
    assert netlist.spice_number("9e-07") == pytest.approx(9e-7)


def test_wrong_ports_rejected(tmp_path):
    p = tmp_path / "c.spice"
    p.write_text(SCHEMATIC.read_text().replace("Q_P Q_N VB GND VEE", "Q_P Q_N VB GND VSS"))
    with pytest.raises(netlist.NetlistError):
        bench.Cell(p)


# ---- garbled ngspice output never passes
@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    """Raw files written by ngspice from tests/cases/benches/raw_case.sp."""
    d = tmp_path_factory.mktemp("raws")
    spice.run((CASES / "raw_case.sp").read_text(), d, "raw_case")
    text = (d / "tran_good.raw").read_text()
    (d / "tran_truncated.raw").write_text(text[: len(text) - 80])
    return d


def test_raw_good_and_truncated(raws):
    d = spice.read_raw(raws / "op_good.raw")
    assert d["v(b)"] == [0.5]
    header = (raws / "tran_good.raw").read_text().split("No. Points:")[1].split()[0]
    assert len(spice.read_raw(raws / "tran_good.raw")["time"]) == int(header) > 10
    with pytest.raises(spice.SimError):
        spice.read_raw(raws / "tran_truncated.raw")
    with pytest.raises(spice.SimError):
        spice.read_raw(raws / "no_such.raw")
    with pytest.raises(spice.SimError):
        spice.vector(d, "v(qp)")


def test_nonconverged_op_log_fails(tmp_path):
    with pytest.raises(spice.SimError, match="singular matrix"):
        spice.run((CASES / "nonconverge.sp").read_text(), tmp_path, "nonconverge")
    with pytest.raises(spice.SimError, match="singular matrix"):
        spice.check_log((tmp_path / "nonconverge.log").read_text(), 0)
    with pytest.raises(spice.SimError):
        spice.check_log("fine\n", 1)
    spice.check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", 0)


def test_soa_lines_found():
    log = "x\nInstance: q.x1.xq7.qnpn13g2 Model: m |Vce|=3.45 has exceeded Vce_max=1.6\n"
    assert len(spice.soa_messages(log)) == 1 and not spice.soa_messages("fine")


def test_delay_missing_measurement():
    t = [i * 1e-12 for i in range(701)]
    data = {"time": t, "v(qp)": [0.0] * 701, "v(qn)": [-0.3] * 701,
            "v(dp)": [0.0] * 701, "v(dn)": [-0.3] * 701, "v(cp)": [0.0] * 701}
    with pytest.raises(spice.SimError):          # v(cn) missing
        delay.measure(data)
    data["v(cn)"] = [-0.3] * 701                  # nothing ever switches
    got, notes = delay.measure(data)
    assert all(v is None for k in got.values() for v in k.values()) and len(notes) == 4


# ---- stimulus and the Verilog reference
def test_prbs7_from_spec():
    p = spec.section("4 figures")["prbs"]
    bits = function.prbs_bits()
    assert len(bits) == p["bits"] == 127 and sum(bits) == 64
    assert stimulus.prbs7(254, p["seed"])[127:] == bits       # period 127
    with pytest.raises(ValueError):
        stimulus.prbs7(10, 0)


def test_verilog_reference_runs(tmp_path):
    bits = function.prbs_bits()
    stim = stimulus.prbs_stimulus(10e9, bits)
    ref = stimulus.reference_bits(stim, function.MODEL, tmp_path)
    # with this stimulus a latch shows each bit twice: in and after its transparent phase
    assert ref == [b for b in bits for _ in (0, 1)]


# ---- real ngspice runs, schematic form, typical corner
def load(path, name):
    return json.loads((path / f"{name}.json").read_text())


def test_function_gate_typical(tmp_path):
    assert function.main(["--out", str(tmp_path), "--corner", "typical"]) == 0
    r = load(tmp_path, "function")["corners"]["typical"]
    assert len(r["measured"]) == len(r["reference"]) == 254 and r["equal"]
    assert figures.judge_function(r["reference"], r["measured"])["pass"]


def test_function_gate_catches_inverted_clock(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(SCHEMATIC.read_text().replace("Q5 ED CLK_P", "Q5 ED CLK_N")
                   .replace("Q6 EH CLK_N", "Q6 EH CLK_P"))
    assert function.main(["--netlist", str(bad), "--out", str(tmp_path), "--corner", "typical"]) == 0
    r = load(tmp_path, "function")["corners"]["typical"]
    assert not r["equal"]
    assert figures.judge_function(r["reference"], r["measured"])["n_mismatches"] > 0


def test_wrong_kit_is_an_error_not_a_pass(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert swing.main(["--out", str(tmp_path), "--corner", "typical"]) == 2
    r = load(tmp_path, "swing")
    assert r["pass"] is False and "not installed" in r["error"]


def test_unknown_corner_is_an_error(tmp_path):
    assert tail.main(["--out", str(tmp_path), "--corner", "nocorner"]) == 2


def test_extracted_form_runs(tmp_path):
    assert swing.main(["--netlist", str(EXTRACTED), "--out", str(tmp_path), "--corner", "typical"]) == 0
    assert load(tmp_path, "swing")["form"] == "as given"


def test_toggle_cli_one_step(tmp_path):
    assert toggle.main(["--out", str(tmp_path), "--corner", "typical", "--steps", "1",
                        "--hi", "30e9"]) == 0
    r = load(tmp_path, "toggle")["corners"]["typical"]
    assert [t["freq_hz"] for t in r["trials"]] == [10e9, 20e9] and r["fmax_hz"] == 20e9


# ---- a second, independent simulation for one figure of each type
def independent_cell(schematic=SCHEMATIC):
    """A hand schematic in ngspice's form, converted here by the test's own
    rules (tests/test_dff.py uses it for the flip-flop)."""
    out = []
    for line in pathlib.Path(schematic).read_text().splitlines():
        if line.startswith("Q"):
            line = "X" + line.replace(" m=1", "")
        elif line.startswith("R") and "ptap1" in line:
            line = "X" + line.split(" A=")[0]
        elif line.startswith("R"):
            line = "X" + line
        out.append(line)
    return "\n".join(out) + "\n"


def ngspice(tmp_path, body):
    """Runs a deck written here; returns stdout."""
    models = kit.ngspice_models()
    (tmp_path / "latch.spice").write_text(independent_cell())
    (tmp_path / ".spiceinit").write_text(
        (kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text())
    deck = f"""* independent deck
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.temp 27
.include latch.spice
Vrail rail 0 -3.3
Vtop top 0 0
Vpin pin rail 0
Iref top bias 1m
XQR bias bias rbot rail npn13G2 le=0.9u we=0.07u Nx=2
XRR rbot rail rail rppd w=1u l=0.5u b=0 m=1
XA in_p in_n ck_p ck_n out_p out_n bias top pin cml_latch
XB out_p out_n ck_n ck_p o2_p o2_n bias top rail cml_latch
{body}
.end
"""
    (tmp_path / "ind.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    p = subprocess.run(["ngspice", "-b", "ind.sp"], cwd=tmp_path, env=env, text=True,
                       stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    assert p.returncode == 0, p.stderr
    return p.stdout


def printed(out, name):
    m = re.search(re.escape(name) + r"\s*=\s*([-+0-9.eE]+)", out)
    assert m, f"{name} not printed"
    return float(m.group(1))


def dc_body(dp, dn):
    return f"""Vip in_p 0 {dp}
Vin in_n 0 {dn}
Vcp ck_p 0 -0.85
Vcn ck_n 0 -1.15
.nodeset v(o2_p)={dp} v(o2_n)={dn}
.control
op
print @q.xa.xq7.qnpn13g2[ie] v(out_p) v(out_n) v(xa.et)-v(xa.es) @q.xa.xq7.qnpn13g2[ic]
.endc"""


@pytest.fixture(scope="module")
def independent_dc(tmp_path_factory):
    hi = ngspice(tmp_path_factory.mktemp("hi"), dc_body(0, -0.3))
    lo = ngspice(tmp_path_factory.mktemp("lo"), dc_body(-0.3, 0))
    return hi, lo


def test_tail_against_emitter_current(tmp_path, independent_dc):
    hi, _ = independent_dc
    ie = abs(printed(hi, "@q.xa.xq7.qnpn13g2[ie]"))
    assert tail.main(["--out", str(tmp_path), "--corner", "typical"]) == 0
    r = load(tmp_path, "tail")
    assert r["current_a"]["typical"]["d1"] == pytest.approx(ie, rel=2e-3)
    row = figures.judge_tail({"typical": list(r["current_a"]["typical"].values())}, r["nominal"],
                             ["typical"])[0]
    assert row["value"] == pytest.approx(ie, rel=2e-3)


def test_swing_against_plain_op(tmp_path, independent_dc):
    hi, lo = independent_dc
    want_p = printed(hi, "v(out_p)") - printed(lo, "v(out_p)")
    want_n = printed(lo, "v(out_n)") - printed(hi, "v(out_n)")
    assert swing.main(["--out", str(tmp_path), "--corner", "typical"]) == 0
    got = load(tmp_path, "swing")["swing_v"]["typical"]
    assert got["Q_P"] == pytest.approx(want_p, abs=1e-3)
    assert got["Q_N"] == pytest.approx(want_n, abs=1e-3)


def test_dcproof_vce_against_plain_op(tmp_path, independent_dc):
    hi, _ = independent_dc
    vce = printed(hi, "v(xa.et)-v(xa.es)")
    ic = printed(hi, "@q.xa.xq7.qnpn13g2[ic]")
    point = next(p for p in spec.section("2 corners")["dc_proof_points"]
                 if p["hbt"] == "hbt_typ" and p["vee"] == -3.3)
    recs, soa, errors = dcproof.prove_point(bench.Cell(SCHEMATIC), point, tmp_path)
    assert not errors and not soa
    r = next(r for r in recs if r["device"] == "XQ7" and r["state"] == "CLK high, D high, Q high")
    assert r["vce"] == pytest.approx(vce, abs=1e-3) and r["ic"] == pytest.approx(ic, rel=1e-3)


def test_delay_against_meas(tmp_path):
    body = """Vip in_p 0 PWL(0 0 95p 0 105p -0.3 195p -0.3 205p 0)
Vin in_n 0 PWL(0 -0.3 95p -0.3 105p 0 195p 0 205p -0.3)
Vcp ck_p 0 -0.85
Vcn ck_n 0 -1.15
.nodeset v(o2_p)=0 v(o2_n)=-0.3
Bdin din 0 V = v(in_p) - v(in_n)
Bdout dout 0 V = v(out_p) - v(out_n)
.tran 0.1p 300p 0 0.1p
.meas tran tfall TRIG v(din) VAL=0 FALL=1 TARG v(dout) VAL=0 FALL=1
.meas tran trise TRIG v(din) VAL=0 RISE=1 TARG v(dout) VAL=0 RISE=1"""
    (tmp_path / "ind").mkdir()
    out = ngspice(tmp_path / "ind", body)
    fall, rise = printed(out, "tfall"), printed(out, "trise")
    assert delay.main(["--out", str(tmp_path / "bench"), "--corner", "typical"]) == 0
    r = load(tmp_path / "bench", "delay")
    got = r["delays_s"]["typical"]["d_to_q"]
    assert got["fall"] == pytest.approx(fall, abs=0.03e-12)
    assert got["rise"] == pytest.approx(rise, abs=0.03e-12)
    _, largest = figures.judge_delays(r["delays_s"], ["typical"])
    assert largest["typical"]["d_to_q"] == pytest.approx(max(fall, rise), abs=0.03e-12)


def test_function_gate_fails_when_one_corner_fails(tmp_path, monkeypatch):
    """Gate logic only: the per-corner transient is replaced by synthetic bits
    (one wrong at slow), then the bench's JSON is judged as sign-off does."""
    def fake(cell, corner, freq, folder, bits=None):
        ref = [0, 1, 1, 0]
        got = ref if corner["hbt"] == "hbt_typ" else [0, 1, 0, 0]
        return {"reference": ref, "measured": got, "equal": ref == got}
    monkeypatch.setattr(function, "check", fake)
    assert function.main(["--out", str(tmp_path)]) == 0
    gates, _, _ = figures.judge_benches({"function": load(tmp_path, "function")}, ["typical", "slow"])
    by = {g["name"]: g["verdict"] for g in gates if g["name"].startswith("function")}
    assert by == {"function (typical)": "pass", "function (slow)": "fail"}
