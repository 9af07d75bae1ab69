"""Sign-off summary: how gate results are read, the match gate from the
router's match.txt, and the least values the report writes."""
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
                "results": {}, "benches": {"benches.swing": {"swing_v": {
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
