"""Sign-off summary: how gate results are read, the roll-up, the router's
match.txt, failures that must end as failing gates (never a traceback), and
what the report writes."""
import json
import pathlib

import pytest

from checks import report, signoff, unmet


def match_file(tmp_path, text):
    (tmp_path / "match.txt").write_text(text)
    return signoff.match_gate(tmp_path)


PASS_D = "pair D_P D_N len 1740 1740 mismatch 0 tol 17 PASS\n"
PASS_Q = "pair Q_P Q_N len 30560 30560 mismatch 0 tol 305 PASS\n"


def test_match_all_within_passes(tmp_path):
    rows, pairs = match_file(tmp_path, PASS_D + PASS_Q)
    assert rows[0]["verdict"] == "pass" and len(pairs) == 2


def test_one_pair_one_nm_past_fails_naming_it(tmp_path):
    for text in (PASS_D + "pair Q_P Q_N len 30866 30560 mismatch 306 tol 305 FAIL\n",
                 "pair Q_P Q_N len 30560 30866 mismatch 306 tol 305 FAIL\n" + PASS_D):
        rows, _ = match_file(tmp_path, text)
        assert rows[0]["verdict"] == "fail" and rows[0]["reason"] == "Q_P/Q_N 306 nm > 305 nm"
        assert rows[0]["name"] == "match (router)"


def test_a_pass_word_past_tolerance_still_fails(tmp_path):
    rows, _ = match_file(tmp_path, "pair Q_P Q_N len 30866 30560 mismatch 306 tol 305 PASS\n")
    assert rows[0]["verdict"] == "fail"


@pytest.mark.parametrize("text", ["", "pair Q_P Q_N len 1 1\n", "pair Q_P Q_N len x 1 mismatch 0 tol 0 PASS\n"])
def test_missing_or_garbled_match_fails(tmp_path, text):
    if text:
        rows, _ = match_file(tmp_path, text)
    else:
        rows, _ = signoff.match_gate(tmp_path)   # no match.txt at all
    assert rows[0]["verdict"] == "fail"


def test_a_step_without_result_or_with_a_crash_fails():
    assert signoff.verdicts("DRC cell", None, 1)[0]["verdict"] == "fail"
    rows = signoff.verdicts("LVS", {"verdict": "pass", "problems": []}, 3)
    assert [r["verdict"] for r in rows] == ["pass", "fail"]
    rows = signoff.verdicts("swing", {"gates": [{"name": "swing", "verdict": "pass"}], "error": "x"}, 0)
    assert rows[-1]["verdict"] == "fail"


def test_report_writes_the_least_swing_of_each_corner(tmp_path):
    def summary(a, b):
        return {"run": "make (commit test)", "gates": [], "figures": [], "pairs": [],
                "results": {}, "benches": {"swing": {"swing_v": {
                    "typical": {"Q_P": a, "Q_N": b}, "slow": {"Q_P": b, "Q_N": a}}}}}
    for a, b in ((0.30, 0.26), (0.26, 0.30)):
        out = tmp_path / "r.md"
        report.write("x", summary(a, b), out)
        rows = [l for l in out.read_text().splitlines() if l.startswith("| typical") or l.startswith("| slow")]
        assert all("| 260.0 mV |" in r for r in rows), rows


def test_unmet_lists_a_failed_figure_with_value_and_run(tmp_path):
    cell = tmp_path / "c"
    cell.mkdir()
    (cell / "layout.txt").write_text("")
    (cell / "signoff.json").write_text(json.dumps({
        "run": "make (commit abc)", "gates": [{"name": "LVS", "verdict": "pass"}],
        "figures": [{"name": "clk to q", "corner": "slow", "value": 2.6e-11, "unit": "s",
                     "limit": 2.5e-11, "verdict": "unmet"},
                    {"name": "d to q", "corner": "slow", "value": 1e-11, "unit": "s",
                     "limit": 2e-11, "verdict": "met"}]}))
    rows = unmet.figure_rows(tmp_path)
    assert len(rows) == 1 and "clk to q" in rows[0][1] and "2.6e-11" in rows[0][2] and "commit abc" in rows[0][2]


def test_unmet_lists_a_cell_without_signoff(tmp_path):
    (tmp_path / "c").mkdir()
    (tmp_path / "c" / "layout.txt").write_text("")
    rows = unmet.figure_rows(tmp_path)
    assert rows and rows[0][0] == "run" and "no signoff.json" in rows[0][2]


# ---- the roll-up: every required gate there, with a verdict, and passing
# (the latch's list: REQUIRED and its one array, the latch with itself;
# the arrays of every cell: tests/test_array.py)
CELL = "cml_latch"


def all_pass():
    return [{"name": n, "verdict": "pass", "reason": ""} for n in signoff.required(CELL)]


def rollup(gates):
    return signoff.rollup(gates, signoff.required(CELL))


def test_rollup_all_required_passing_passes():
    assert rollup(all_pass()) == (True, [])


# The list is written out here, not taken from the code, so that a gate
# dropped from REQUIRED is seen.
GATES = ["DRC cell", "LVS", "pin labels", "extraction", "LEF", "kit XOR",
         "match (router)", "match (drawn)", "electromigration", "function (typical)", "function (slow)",
         "swing", "DC proof", "corners applied"]
ARRAYS = ["DRC array cml_latch|cml_latch", "LVS array cml_latch|cml_latch", "EM array cml_latch|cml_latch"]


def test_required_gates_are_the_issue_list():
    assert sorted(signoff.REQUIRED) == sorted(GATES)
    assert sorted(signoff.required(CELL)) == sorted(GATES + ARRAYS)


def test_required_gates_of_the_flip_flop():
    """C3: every gate of C2, its C++ model compare at both corners, and the
    arrays with itself and with the latch (issue 6, items 2 and 3), the
    electromigration of their rails included (issue 17)."""
    want = GATES + ["C++ model (typical)", "C++ model (slow)",
                    "DRC array cml_dff|cml_dff", "LVS array cml_dff|cml_dff", "EM array cml_dff|cml_dff",
                    "DRC array cml_latch|cml_dff", "LVS array cml_latch|cml_dff",
                    "EM array cml_latch|cml_dff"]
    assert sorted(signoff.required("cml_dff")) == sorted(want)
    for name in want:
        gates = [{"name": n, "verdict": "pass", "reason": ""} for n in want if n != name]
        ok, added = signoff.rollup(gates, signoff.required("cml_dff"))
        assert not ok and [a["name"] for a in added] == [name]


@pytest.mark.parametrize("name", GATES + ARRAYS)
def test_rollup_fails_when_one_gate_is_missing(name):
    ok, added = rollup([g for g in all_pass() if g["name"] != name])
    assert not ok and [a["name"] for a in added] == [name]
    assert "never ran" in added[0]["reason"]


@pytest.mark.parametrize("verdict", [None, "", "PASS", "met", "skipped"])
def test_rollup_fails_on_a_row_without_a_verdict(verdict):
    gates = all_pass()
    gates[3]["verdict"] = verdict
    if verdict is None:
        del gates[3]["verdict"]
    ok, added = rollup(gates)
    assert not ok and added and added[0]["name"] == gates[3]["name"]


def test_rollup_fails_on_one_failing_row_among_passing_ones():
    gates = all_pass() + [{"name": "tail", "verdict": "fail", "reason": "could not run"}]
    assert rollup(gates) == (False, [])


class Fake(signoff.Signoff):
    """A sign-off whose steps are stubs: every gate passes unless told."""
    raise_in = None

    def run(self):
        self.figures, self.judged = [], {}
        gates = []
        for name in signoff.required(self.cell):
            if name == self.raise_in:
                gates += self.guarded(name, lambda: 1 / 0)
            else:
                gates.append({"name": name, "verdict": "pass", "reason": ""})
        return gates


def run_fake(tmp_path, monkeypatch, raise_in=None):
    monkeypatch.setattr(signoff, "ROOT", tmp_path)
    (tmp_path / "reports").mkdir(exist_ok=True)
    runner = type("F", (Fake,), {"raise_in": raise_in})
    return signoff.signoff("c", tmp_path / "build", 1, runner)


def test_signoff_of_passing_stubs_passes(tmp_path, monkeypatch):
    s = run_fake(tmp_path, monkeypatch)
    assert s["verdict"] == "pass", s["gates"]
    assert json.loads((tmp_path / "build" / "signoff.json").read_text())["verdict"] == "pass"


def test_a_gate_that_raised_fails_with_its_message_and_the_report_names_it(tmp_path, monkeypatch):
    s = run_fake(tmp_path, monkeypatch, raise_in="DRC array c|c")
    assert s["verdict"] == "fail"
    bad = [g for g in s["gates"] if g["verdict"] != "pass"]
    assert [g["name"] for g in bad] == ["DRC array c|c"] and "ZeroDivisionError" in bad[0]["reason"]
    text = (tmp_path / "reports" / "c.md").read_text()
    assert "Gates that could not run in this run: DRC array c|c." in text


def test_a_run_that_raised_outright_fails_every_gate(tmp_path, monkeypatch):
    def boom(self):
        raise RuntimeError("nothing ran")
    monkeypatch.setattr(Fake, "run", boom)
    s = run_fake(tmp_path, monkeypatch)
    names = {g["name"] for g in s["gates"] if g["verdict"] == "fail"}
    assert s["verdict"] == "fail" and set(signoff.required("c")) <= names and "sign-off" in names


def test_a_report_that_cannot_be_written_is_a_failing_gate(tmp_path, monkeypatch):
    monkeypatch.setattr(signoff, "ROOT", tmp_path)
    (tmp_path / "reports").write_text("a file where the folder should be")
    s = signoff.signoff("c", tmp_path / "build", 1, Fake)
    bad = [g for g in s["gates"] if g["verdict"] != "pass"]
    assert s["verdict"] == "fail" and [g["name"] for g in bad] == ["report"]
    assert "reports/c.md" in bad[0]["reason"]
    saved = json.loads((tmp_path / "build" / "signoff.json").read_text())
    assert saved["verdict"] == "fail" and saved["gates"][-1]["name"] == "report"


def test_a_missing_specification_fails_the_gates_that_need_it(tmp_path, monkeypatch):
    """The specification gone: the DRC gate's real CLI (on a placeholder GDS,
    the deck is never reached) fails naming the missing file; the other gate
    CLIs are stubbed as not run; the run ends with a report and every gate
    failing."""
    monkeypatch.setenv("AGIL_SPEC", str(tmp_path / "none.yaml"))
    build = tmp_path / "build"
    build.mkdir()
    (build / "cml_latch.gds").write_bytes(b"placeholder")

    class NoSteps(signoff.Signoff):
        def step(self, name, module, args, out):
            if name == "DRC cell":
                return super().step(name, module, args, out)
            self.results[name] = None
            return signoff.verdicts(name, None, 2)

    orig = signoff.report.write
    monkeypatch.setattr(signoff.report, "write", lambda c, s, p, *a: orig(c, s, tmp_path / "r.md"))
    s = signoff.signoff("cml_latch", build, 1, NoSteps)
    by = {g["name"]: g for g in s["gates"]}
    assert s["verdict"] == "fail" and set(signoff.required("cml_latch")) <= set(by)
    assert all(g["verdict"] == "fail" for g in s["gates"])
    assert "none.yaml: specification not found" in by["DRC cell"]["reason"]
    assert "DRC cell" in (tmp_path / "r.md").read_text()


def test_report_states_the_bench(tmp_path):
    """Load, input edges, the sample instants of the function and toggle
    benches, and what the power figure includes, from the benches' own
    constants."""
    from benches import bench, stimulus
    out = tmp_path / "r.md"
    report.write("x", {"run": "make (commit test)", "gates": [], "figures": [], "pairs": [],
                       "results": {}, "benches": {"function": {"freq": 10e9}}}, out)
    text = out.read_text()
    assert f"- Output load: {bench.LOAD}." in text
    assert "edges of 0.1 of the clock period (10 ps at 10 GHz)" in text and stimulus.EDGE_FRACTION == 0.1
    assert "sampled twice, 0.4 T after its clock rise" in text and "0.9 T after it" in text
    assert stimulus.SAMPLE_PHASES == (0.4, 0.9)
    assert "same sampling" in text and "toggle rate is the highest clock frequency" in text
    assert "- Power: the tail current times abs(VEE)" in text
    assert "It does not include the VB mirror reference" in text


def test_unmet_list_names_every_unbuilt_cell_of_the_specification_and_no_built_one():
    """Against spec.yaml's cell list: a cell not in unmet.BUILT has a 'cell'
    row starting with its code; a built one has none, and is a built cell
    of checks/cells.py."""
    from checks import cells
    from readers import spec
    listed = spec.section("1 cells")
    ids = listed["central"] + listed["demonstrator"] + listed["next_release"]
    rows = [what for kind, what, _ in unmet.NOT_BUILT if kind == "cell"]
    for cid in ids:
        code = cid.split("_")[0]
        named = [r for r in rows if r.split()[0] == code]
        if cid in unmet.BUILT:
            assert not named and unmet.BUILT[cid] in cells.CELLS, (cid, named)
        else:
            assert len(named) == 1, (cid, named)
    assert set(unmet.BUILT) <= set(ids) and set(unmet.BUILT.values()) == set(cells.CELLS)


# ---- the real Signoff.run (not a stub of it): each step is guarded on its own
class Steps(signoff.Signoff):
    """Signoff whose step methods return passing rows (one raises when
    told); run() itself is the product's."""
    boom = None

    def rows(self, step, *names):
        if step == self.boom:
            raise ZeroDivisionError(f"{step} raised on purpose")
        return [{"name": n, "verdict": "pass", "reason": ""} for n in names]

    def drc_cell(self):
        return self.rows("drc_cell", "DRC cell")

    def array(self):
        from checks import cells
        return self.rows("array", *[g for a, b in cells.arrays(self.cell)
                                    for g in signoff.array_gates(a, b)])

    def lvs(self):
        return self.rows("lvs", "LVS")

    def pins(self):
        return self.rows("pins", "pin labels")

    def lef(self):
        return self.rows("lef", "LEF")

    def xor(self):
        return self.rows("xor", "kit XOR")

    def match_drawn(self):
        return self.rows("match_drawn", "match (drawn)")

    def match_router(self):
        return self.rows("match_router", "match (router)")

    def em(self):
        return self.rows("em", "electromigration")

    def extraction(self):
        return self.rows("extraction", "extraction")

    def run_benches(self):
        return self.rows("run_benches", "function (typical)", "function (slow)", "swing",
                         "DC proof", *signoff.MODEL_GATES)

    def corners(self):
        return self.rows("corners", "corners applied")


@pytest.mark.parametrize("boom, gate", [
    (None, None), ("drc_cell", "DRC cell"), ("lvs", "LVS"), ("extraction", "extraction"), ("em", "electromigration"),
    ("array", "arrays"), ("run_benches", "benches"), ("corners", "corners applied")])
def test_the_real_run_guards_each_step(tmp_path, monkeypatch, boom, gate):
    """One step raising fails its own gate with the message, the other steps
    still run and pass, and the roll-up fails (a raising array or bench step
    also leaves its required rows missing)."""
    monkeypatch.setattr(signoff, "ROOT", tmp_path)
    (tmp_path / "reports").mkdir()
    s = signoff.signoff("cml_dff", tmp_path / "build", 2, type("S", (Steps,), {"boom": boom}))
    by = {g["name"]: g for g in s["gates"]}
    if boom is None:
        assert s["verdict"] == "pass", [g for g in s["gates"] if g["verdict"] != "pass"]
        return
    assert s["verdict"] == "fail"
    assert by[gate]["verdict"] == "fail" and "ZeroDivisionError" in by[gate]["reason"]
    assert by[gate]["reason"].startswith("could not run: raised")
    others = [g for g in s["gates"] if g["name"] != gate and g["verdict"] != "pass"]
    assert all("missing from the results" in g["reason"] for g in others), others
    assert f"Gates that could not run in this run: {gate}" in (tmp_path / "reports" / "cml_dff.md").read_text()


def test_the_real_array_step_gives_drc_lvs_and_em_rows_of_every_array(tmp_path, monkeypatch):
    """Signoff.array with the tools stubbed: each array of the cell yields
    its DRC row, its LVS row and its EM row, exactly the names required(cell)
    lists; the EM step gets each cell's currents.txt."""
    from checks import cells
    build = tmp_path / "build"
    for c in ("cml_latch", "cml_dff"):
        (build / c / "currents").mkdir(parents=True)
        for f in (f"{c}.gds", "layout.txt", "currents/currents.txt"):
            (build / c / f).write_text("placeholder")

    ran = []

    def fake_run(cmd, log):
        """klayout/array.py writes its --out; a check writes a passing verdict
        in its --run-dir (drc.json or lvs.json) or --out-dir (em.json)."""
        cmd = [str(c) for c in cmd]
        ran.append(cmd)
        if "--out" in cmd:
            out = pathlib.Path(cmd[cmd.index("--out") + 1])
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text("placeholder")
        else:
            flag = "--out-dir" if "checks.em" in cmd else "--run-dir"
            run_dir = pathlib.Path(cmd[cmd.index(flag) + 1])
            run_dir.mkdir(parents=True, exist_ok=True)
            name = {"checks.drc": "drc.json", "checks.lvs": "lvs.json", "checks.em": "em.json"}[
                cmd[cmd.index("-m") + 1]]
            (run_dir / name).write_text(json.dumps({"verdict": "pass", "problems": []}))
        return 0
    monkeypatch.setattr(signoff, "run", fake_run)
    for cell in ("cml_latch", "cml_dff"):
        ran.clear()
        rows = signoff.Signoff(cell, build / cell, 1).array()
        want = [g for a, b in cells.arrays(cell) for g in signoff.array_gates(a, b)]
        assert [r["name"] for r in rows] == want
        assert all(r["verdict"] == "pass" for r in rows), rows
        assert {n.split()[0] for n in want} == {"DRC", "LVS", "EM"}
        mods = [c[c.index("-m") + 1] for c in ran if "-m" in c]
        assert sorted(mods) == sorted(["checks.drc", "checks.lvs", "checks.em"] * len(cells.arrays(cell)))
        for c in (c for c in ran if "checks.em" in c):
            pair = c[c.index("--cell") + 1].split(",")
            assert c[c.index("--currents") + 1].split(",") == \
                [str(build / x / "currents" / "currents.txt") for x in pair]


@pytest.mark.parametrize("cell, lines", [
    ("cml_latch", ["- Output load: ", "- Power: ", "sampled twice, 0.4 T after its clock rise",
                   "- Tail current: "]),
    ("cml_dff", ["- Output load: ", "- Power: ", "once a clock period, 0.6 T after the rising edge",
                 "- Maximum toggle rate as a divide-by-2", "- Tail currents: ", "- CLK->Q: "])])
def test_the_committed_reports_state_the_bench_and_name_their_run(cell, lines):
    """The committed report itself (what a reader sees), not a fresh write."""
    text = (pathlib.Path(signoff.ROOT) / "reports" / f"{cell}.md").read_text()
    assert text.splitlines()[2].startswith("Run: `make (commit ")
    for line in lines:
        assert line in text, line


def test_report_of_the_flip_flop_states_its_bench(tmp_path):
    """The flip-flop's report, from the benches' own constants: load, the one
    sample a period and its latency, the divide-by-2 criterion and clock, what
    the tails and the power are."""
    from benches import bench, divider, stimulus
    out = tmp_path / "r.md"
    report.write("cml_dff", {"run": "make (commit test)", "gates": [], "figures": [], "pairs": [],
                             "results": {}, "benches": {"function": {"freq": 10e9},
                                                        "toggle": {"steps": 7, "lo_hz": 10e9,
                                                                   "hi_hz": 200e9}}}, out)
    text = out.read_text()
    assert f"- Output load: {bench.FACTS['cml_dff']['load']}." in text
    assert "Q is sampled once a clock period, 0.6 T after the rising edge" in text
    assert stimulus.DFF_SAMPLE_PHASE == 0.6 and stimulus.DFF_LATENCY == 1
    assert "the sample of period j is bit j - 1" in text
    assert (f"over {divider.COUNT_CYCLES} cycles after {divider.SETTLE_CYCLES} settling cycles" in text
            and (divider.COUNT_CYCLES, divider.SETTLE_CYCLES) == (32, 8))
    assert "the clock a differential sine whose peaks are the CLK levels" in text
    assert "a bisection of 7 steps between 10 GHz and 200 GHz" in text
    assert "- Tail currents: each latch's tail HBT collector current (Q7M master, Q7S slave)" in text
    assert "- Power: the cell's VEE pin current times abs(VEE)" in text
    assert "It does not include the VB mirror reference" in text


@pytest.mark.parametrize("first", [True, False])
def test_flip_flop_table_takes_the_least_swing_and_the_furthest_tail_in_both_orders(tmp_path, first):
    """Unequal values written in both orders: the table's least swing of Q
    and of QM, each tail's value furthest from nominal, the larger VEE pin
    current for the power, and each CLK->Q edge in its own column."""
    a, b = (0.31, 0.27) if first else (0.27, 0.31)
    t1, t2 = (1.02e-3, 0.95e-3) if first else (0.95e-3, 1.02e-3)
    s = {"run": "make (commit test)", "gates": [], "figures": [], "pairs": [], "results": {},
         "benches": {
             "swing": {"swing_v": {c: {"Q_P": a, "Q_N": b, "QM_P": b + 0.01, "QM_N": a + 0.01}
                                   for c in ("typical", "slow")}},
             "tail": {"nominal": 1e-3,
                      "tails_a": {c: {"Q7M": {"d1": t1, "d0": t2}, "Q7S": {"d1": t2, "d0": t1}}
                                  for c in ("typical", "slow")},
                      "vee_pin_a": {c: {"d1": 2.0e-3 if first else 2.1e-3,
                                        "d0": 2.1e-3 if first else 2.0e-3} for c in ("typical", "slow")}},
             "delay": {"delays_s": {c: {"clk_to_q": {"rise": 9e-12, "fall": 7e-12}}
                                    for c in ("typical", "slow")}}}}
    out = tmp_path / "r.md"
    report.write("cml_dff", s, out)
    typ = next(l for l in out.read_text().splitlines() if l.startswith("| typical"))
    assert "| 270.0 mV / 280.0 mV |" in typ, typ
    assert "| 0.950 mA / 0.950 mA |" in typ, typ
    assert "| 6.93 mW |" in typ, typ          # 2.1 mA x 3.3 V
    assert "| 9.00 ps / 7.00 ps |" in typ, typ


def test_run_id_marks_a_changed_source_but_not_the_reports_the_run_writes(tmp_path, monkeypatch):
    """A sign-off of a later cell runs after the earlier cells' reports were
    rewritten by the same run: those must not mark the run as uncommitted;
    any other changed tracked file must."""
    import subprocess
    git = lambda *a: subprocess.run(["git", "-c", "user.email=t@t", "-c", "user.name=t", *a],
                                    cwd=tmp_path, check=True, capture_output=True)
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "a.md").write_text("a\n")
    (tmp_path / "src.py").write_text("x = 1\n")
    git("init", "-q")
    git("add", "-A")
    git("commit", "-qm", "c")
    monkeypatch.setattr(report, "ROOT", tmp_path)
    assert report.run_id().endswith(")") and "uncommitted" not in report.run_id()
    (tmp_path / "reports" / "a.md").write_text("b\n")
    assert "uncommitted" not in report.run_id()
    (tmp_path / "src.py").write_text("x = 2\n")
    assert report.run_id().endswith("with uncommitted changes)")


# ---- rows that say what failed
def test_a_drc_row_names_every_rule_that_fired_with_its_count():
    data = {"verdict": "fail", "problems": ["3 DRC item(s), limit 0"], "notes": [],
            "rules": {"M1.b": 2, "pSD.b": 1}}
    r = signoff.verdicts("DRC cell", data, 1)[0]
    assert r["verdict"] == "fail" and r["reason"].endswith("; rules fired: M1.b 2, pSD.b 1"), r


@pytest.mark.parametrize("count", [signoff.FIRST_MISMATCHES, signoff.FIRST_MISMATCHES + 2])
def test_an_lvs_row_names_the_first_mismatches(count):
    found = [f"net N{i} (schematic): no match" for i in range(count)]
    data = {"verdict": "fail", "problems": ["KLayout LVS: netlists don't match"], "mismatches": found}
    r = signoff.verdicts("LVS", data, 0)[0]
    first = "; ".join(found[:signoff.FIRST_MISMATCHES])
    more = count - signoff.FIRST_MISMATCHES
    assert r["reason"].endswith("mismatches: " + first + (f" (and {more} more in lvs.json)" if more else ""))
    assert f"N{signoff.FIRST_MISMATCHES}" not in r["reason"]


def test_unmet_list_names_every_drive_variant_of_the_specification():
    """Specification 1.5: each of C2 and C3 at each suffix is a cell; none is
    built yet, so each has one 'cell' row."""
    from readers import spec
    dv = spec.section("1 cells")["drive_variants"]
    rows = [what for kind, what, _ in unmet.NOT_BUILT if kind == "cell"]
    base = {"C2_cml_latch": "cml_latch", "C3_ms_dff": "cml_dff"}
    assert set(dv["cells"]) == set(base)
    for c in dv["cells"]:
        for suffix in dv["suffixes"]:
            assert len([r for r in rows if r.split()[0] == base[c] + suffix]) == 1, (c, suffix)


def test_report_sets_each_figure_beside_its_capacitance_only_value():
    s = {"figures": [{"name": "clk to q", "corner": "slow", "value": 11e-12, "unit": "s"},
                     {"name": "tail current", "corner": "typical", "value": 0.96e-3, "unit": "A"}],
         "figures_c": [{"name": "tail current", "corner": "typical", "value": 1.0e-3, "unit": "A"},
                       {"name": "clk to q", "corner": "slow", "value": 10e-12, "unit": "s"}],
         "results": {"extraction": {"networks": {"D_P": {"anchor": "pin", "furthest": "Q1.B",
                                                          "ohms": 9.78, "resistors": 1}}}}}
    text = "\n".join(report.wires(s))
    assert "| clk to q | slow | 1.1e-11 s | 1e-11 s | +10.0 % |" in text
    assert "| tail current | typical | 0.00096 A | 0.001 A | -4.0 % |" in text
    assert "- D_P: 9.78 ohm, pin to Q1.B (1 resistor)" in text
    s["figures_c"] = []
    assert "| clk to q | slow | 1.1e-11 s | - s | - |" in "\n".join(report.wires(s))


def test_report_prints_the_worst_ratio_of_the_cell_and_of_each_array(tmp_path):
    """5.7: the worst ratio is printed for every cell and array: the
    report's electromigration lines name the cell's worst item and each EM
    array row's worst rail segment with its verdict; an array without a
    result says so."""
    def worst(ratio, net, what):
        return {"ratio": ratio, "net": net, "layer": "Metal1", "kind": "rail segment", "where": [1.0, 2.0],
                "current": ratio * 2.5e-3, "limit": 2.5e-3, "what": what}
    s = {"run": "make (commit test)", "gates": [], "figures": [], "pairs": [], "benches": {},
         "results": {"electromigration": {"worst": worst(0.985, "GND", "head"), "items": [1, 2]},
                     "EM array c|c": {"worst": worst(0.808, "GND (r0, r1)", "between 0 and 30"),
                                      "verdict": "pass"},
                     "EM array b|c": {"worst": worst(1.614, "GND (r0, r1)", "between 30 and 60"),
                                      "verdict": "fail"},
                     "EM array a|c": None}}
    out = tmp_path / "r.md"
    report.write("c", s, out)
    text = out.read_text()
    assert "- worst ratio of current to limit 0.985: net GND," in text
    assert "- EM array c|c (its rails, straps by the row rule): worst ratio 0.808, rail GND (r0, r1), " \
           "2.02 mA against 2.5 mA (between 0 and 30); pass" in text
    assert "- EM array b|c (its rails, straps by the row rule): worst ratio 1.614, rail GND (r0, r1), " \
           "4.035 mA against 2.5 mA (between 30 and 60); fail" in text
    assert "- EM array a|c: no result in this run" in text
