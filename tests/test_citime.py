"""checks/citime.py (the CI-time benchmark) and the unmet list's row for
the two-core CI time (specification 6.4). Nothing here times anything: the
inputs are written by the tests."""
import json
import pathlib

import pytest

from checks import citime, unmet
from readers import spec

LIMIT = spec.section("6 views and block")["ci_minutes_max"]
CORES = spec.section("6 views and block")["ci_cores"]
HEAD = "# " + "\t".join(citime.RUN_FIELDS) + "\n"


def runs_file(tmp_path, *runs):
    """runs: (cores, seconds, exit) a line, oldest first."""
    f = tmp_path / "ci-runs.tsv"
    f.write_text(HEAD + "".join(f"{c}\t{s}\t{e}\tc{i}\t2026-12-17 10:0{i} UTC\t9 passed\n"
                                for i, (c, s, e) in enumerate(runs)))
    return f


def test_spec_values_of_6_4():
    assert (LIMIT, CORES) == (60, 2)


def test_step_times_a_command_and_keeps_its_exit(tmp_path):
    log = tmp_path / "times.txt"
    assert citime.main(["step", "--log", str(log), "--cell", "c", "--step", "ok", "--", "true"]) == 0
    assert citime.main(["step", "--log", str(log), "--cell", "c", "--step", "bad", "--", "false"]) == 1
    steps = citime.read_steps(log)
    assert [(c, s, code) for c, s, _, code in steps] == [("c", "ok", 0), ("c", "bad", 1)]
    assert all(sec >= 0 for _, _, sec, _ in steps)


@pytest.mark.parametrize("text, words", [
    ("c s 1.0\n", "times.txt:1"),
    ("c s 1.0 0\nc s x 0\n", "times.txt:2"),
])
def test_garbled_or_missing_step_times_are_errors(tmp_path, text, words):
    (tmp_path / "times.txt").write_text(text)
    with pytest.raises(citime.CiTimeError, match=words):
        citime.read_steps(tmp_path / "times.txt")
    with pytest.raises(citime.CiTimeError, match="no step times"):
        citime.read_steps(tmp_path / "none.txt")


@pytest.mark.parametrize("order", [0, 1])
def test_slowest_tests_first_in_both_orders(tmp_path, order):
    times = [("a", 1.5), ("b", 30.0), ("c", 7.0)]
    if order:
        times.reverse()
    (tmp_path / "p.xml").write_text("<testsuites><testsuite>" + "".join(
        f'<testcase classname="t" name="{n}" time="{s}"/>' for n, s in times) + "</testsuite></testsuites>")
    slow, n = citime.read_tests(tmp_path / "p.xml", 2)
    assert n == 3 and slow == [(30.0, "t::b"), (7.0, "t::c")]


def test_a_junit_file_without_tests_is_an_error(tmp_path):
    (tmp_path / "p.xml").write_text("<testsuites/>")
    with pytest.raises(citime.CiTimeError, match="no test case"):
        citime.read_tests(tmp_path / "p.xml")
    (tmp_path / "q.xml").write_text("<testsuites")
    with pytest.raises(citime.CiTimeError, match="no readable JUnit"):
        citime.read_tests(tmp_path / "q.xml")


def test_report_writes_every_section(tmp_path, monkeypatch):
    build = tmp_path / "build"
    (build / "c").mkdir(parents=True)
    (build / "times.txt").write_text("c layout 2.0 0\nc signoff 50.5 0\n")
    (build / "c" / "signoff.json").write_text(json.dumps({"run": "make (commit abc)",
                                                          "step_seconds": {"DRC cell": 20.0}}))
    (build / "pytest.xml").write_text('<testsuite><testcase classname="t" name="x" time="3"/></testsuite>')
    monkeypatch.setattr(citime, "RUNS", runs_file(tmp_path, (2, 1500, 0), (8, 700, 0)))
    text = citime.report(build, tmp_path / "ci-time.md")
    for words in ("| 2 | 25.0 min | 0 | c0 |", "| 8 | 11.7 min | 0 | c1 |", "| c | signoff | 50.5 s | 0 |",
                  "| DRC cell | 20.0 s |", "| 3.0 s | t::x |", f"limit: {LIMIT} minutes",
                  "(make (commit abc))"):
        assert words in text, words
    assert (tmp_path / "ci-time.md").read_text() == text


@pytest.mark.parametrize("runs, row", [
    ([], "not measured"),
    ([(8, 600, 0)], "not measured"),                       # only an all-core run
    ([(2, LIMIT * 60, 0)], None),                           # exactly the limit: met
    ([(2, LIMIT * 60 + 1, 0)], "over the limit"),           # a second past it
    ([(2, 600, 1)], "that run failed"),                     # fast but failed
    ([(2, LIMIT * 60 + 1, 0), (2, 600, 0)], None),          # the newest run counts ...
    ([(2, 600, 0), (2, LIMIT * 60 + 1, 0)], "over the limit"),   # ... in both orders
    ([(2, 600, 0), (8, LIMIT * 60 + 1, 0)], None),          # the all-core run is not judged
])
def test_the_two_core_ci_time_row(tmp_path, runs, row):
    rows = unmet.ci_time_rows(runs_file(tmp_path, *runs))
    if row is None:
        assert rows == []
    else:
        assert len(rows) == 1 and rows[0][1] == f"6.4 CI time on {CORES} cores" and row in rows[0][2], rows


def test_a_garbled_runs_file_is_a_row_not_a_pass(tmp_path):
    f = tmp_path / "ci-runs.tsv"
    f.write_text(HEAD + "2\t600\n")
    rows = unmet.ci_time_rows(f)
    assert len(rows) == 1 and "unreadable" in rows[0][2] and "ci-runs.tsv:2" in rows[0][2]


@pytest.mark.parametrize("line, closing", [
    ("537 passed, 1 xfailed in 302.11s (0:05:02)", True),
    ("2 failed, 535 passed in 10.0s", True),
    ("- [test] F1 on the flip-flop ... does fail LVS naming the D and CLK nets", False),
    ("100% tests passed, 0 tests failed out of 95", False),   # ctest's, not pytest's
])
def test_pytest_closing_line_is_told_from_other_lines(line, closing):
    assert bool(citime.PYTEST_END.match(line)) == closing
