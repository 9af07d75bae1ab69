"""Judges of checks/figures.py on synthetic numbers: each limit just past on
each side, worst/least/greatest with unequal inputs in both orders, and
missing values never passing. Limits are read from spec.yaml here too."""
import pytest

from benches.toggle import bisect
from checks import figures
from readers import spec

FIG = spec.section("4 figures")
LO, HI = FIG["swing_se"]
TOL = FIG["tail_tolerance"]
LAT = FIG["latch"]
EPS = 1e-9


# ---- function
def test_function_equal_passes():
    assert figures.judge_function([0, 1, 1, 0], [0, 1, 1, 0])["pass"]


@pytest.mark.parametrize("got", [[0, 1, 0, 0], [0, 1, 1], [0, 1, 1, 0, 1], [0, 1, 1, None], []])
def test_function_any_difference_fails(got):
    assert not figures.judge_function([0, 1, 1, 0], got)["pass"]


def test_function_no_reference_fails():
    assert not figures.judge_function([], [])["pass"]
    assert not figures.judge_function(None, [1])["pass"]


# ---- swing gate
def swing(t_p, t_n, s_p, s_n):
    return {"typical": {"Q_P": t_p, "Q_N": t_n}, "slow": {"Q_P": s_p, "Q_N": s_n}}


@pytest.mark.parametrize("v", [LO - 0.001, HI + 0.001, LO - EPS, HI + EPS])
def test_swing_just_outside_fails(v):
    assert not figures.judge_swing(swing(v, 0.3, 0.3, 0.3), ["typical", "slow"])["pass"]


@pytest.mark.parametrize("v", [LO, HI, LO + 0.001, HI - 0.001])
def test_swing_inside_passes(v):
    assert figures.judge_swing(swing(v, 0.3, 0.3, 0.3), ["typical", "slow"])["pass"]


def test_swing_249_and_451_mv():
    assert LO == 0.250 and HI == 0.450  # the cases below are named after these
    for v in (0.249, 0.451):
        assert not figures.judge_swing(swing(0.3, 0.3, v, 0.3), ["typical", "slow"])["pass"]


def test_swing_one_corner_fails_other_passes():
    r = figures.judge_swing(swing(0.3, 0.3, 0.3, 0.2), ["typical", "slow"])
    assert not r["pass"] and len(r["misses"]) == 1 and "slow Q_N" in r["misses"][0]


def test_swing_missing_corner_or_value_fails():
    assert not figures.judge_swing({"typical": {"Q_P": 0.3, "Q_N": 0.3}}, ["typical", "slow"])["pass"]
    assert not figures.judge_swing(swing(0.3, None, 0.3, 0.3), ["typical", "slow"])["pass"]
    assert not figures.judge_swing(swing(0.3, float("nan"), 0.3, 0.3), ["typical", "slow"])["pass"]
    assert not figures.judge_swing({}, ["typical"])["pass"]


@pytest.mark.parametrize("order", [0, 1])
def test_swing_least_and_greatest(order):
    s = swing(0.30, 0.32, 0.28, 0.40)
    if order:
        s = {c: dict(reversed(list(v.items()))) for c, v in reversed(list(s.items()))}
    r = figures.judge_swing(s, ["typical", "slow"])
    assert r["least"] == {"value": 0.28, "corner": "slow", "output": "Q_P"}
    assert r["greatest"] == {"value": 0.40, "corner": "slow", "output": "Q_N"}


# ---- tail figure
NOM = 1.0e-3


@pytest.mark.parametrize("i,verdict", [
    (NOM * (1 + TOL) * (1 + 1e-6), "unmet"), (NOM * (1 - TOL) * (1 - 1e-6), "unmet"),
    (NOM * (1 + TOL) * (1 - 1e-6), "met"), (NOM * (1 - TOL) * (1 + 1e-6), "met"),
    (None, "undecided"), ("garbled", "undecided")])
def test_tail_each_side(i, verdict):
    rows = figures.judge_tail({"typical": i}, NOM, ["typical"])
    assert [r["verdict"] for r in rows] == [verdict]


@pytest.mark.parametrize("i,verdict", [
    (1.15e-3, "met"), (0.85e-3, "met"),                       # exactly 15 % off: inclusive
    (1.15e-3 * (1 + 1e-9), "unmet"), (0.85e-3 * (1 - 1e-9), "unmet")])
def test_tail_exactly_at_the_tolerance_is_met(i, verdict):
    assert TOL == 0.15   # the cases are written for the specification's 15 %
    assert figures.judge_tail({"slow": [i]}, NOM, ["slow"])[0]["verdict"] == verdict


def test_tail_without_a_nominal_is_undecided():
    assert figures.judge_tail({"slow": [NOM]}, None, ["slow"])[0]["verdict"] == "undecided"


def test_tail_one_corner_unmet_other_met():
    rows = figures.judge_tail({"typical": NOM, "slow": NOM * 1.2}, NOM, ["typical", "slow"])
    assert [(r["corner"], r["verdict"]) for r in rows] == [("typical", "met"), ("slow", "unmet")]


@pytest.mark.parametrize("vals,worst,verdict", [
    ([0.9e-3, 1.2e-3], 1.2e-3, "unmet"), ([1.2e-3, 0.9e-3], 1.2e-3, "unmet"),
    ([1.05e-3, 0.8e-3], 0.8e-3, "unmet"), ([0.8e-3, 1.05e-3], 0.8e-3, "unmet"),
    ([0.95e-3, 1.1e-3], 1.1e-3, "met"), ([1.1e-3, 0.95e-3], 1.1e-3, "met"),
    ([1.0e-3, None], None, "undecided")])
def test_tail_judges_the_value_furthest_from_nominal(vals, worst, verdict):
    row = figures.judge_tail({"slow": vals}, NOM, ["slow"])[0]
    assert (row["value"], row["verdict"]) == (worst, verdict)


def test_tail_missing_corner_undecided():
    rows = figures.judge_tail({"typical": NOM}, NOM, ["typical", "slow"])
    assert rows[1]["verdict"] == "undecided"


# ---- delays
def delays(ck_r, ck_f, d_r, d_f, corner="slow"):
    return {corner: {"clk_to_q": {"rise": ck_r, "fall": ck_f}, "d_to_q": {"rise": d_r, "fall": d_f}}}


def verdicts(rows):
    return {r["name"]: r["verdict"] for r in rows}


def test_delays_just_past_each_limit():
    ck, dq = LAT["clk_to_q_max_slow"], LAT["d_to_q_max_slow"]
    rows, _ = figures.judge_delays(delays(ck * (1 + 1e-6), 1e-12, 1e-12, 1e-12), ["slow"])
    assert verdicts(rows) == {"clk to q": "unmet", "d to q": "met"}
    rows, _ = figures.judge_delays(delays(1e-12, 1e-12, 1e-12, dq * (1 + 1e-6)), ["slow"])
    assert verdicts(rows) == {"clk to q": "met", "d to q": "unmet"}
    rows, _ = figures.judge_delays(delays(ck, ck * (1 - 1e-6), dq, dq * (1 - 1e-6)), ["slow"])
    assert verdicts(rows) == {"clk to q": "met", "d to q": "met"}


@pytest.mark.parametrize("swap", [False, True])
def test_delays_largest_of_both_edges(swap):
    a, b = 7e-12, 26e-12          # only the larger one misses
    d = delays(b, a, a, 5e-12) if swap else delays(a, b, 5e-12, a)
    rows, largest = figures.judge_delays(d, ["slow"])
    assert largest["slow"] == {"clk_to_q": b, "d_to_q": a}
    assert verdicts(rows)["clk to q"] == "unmet"


def test_delays_typical_reported_not_judged():
    d = {**delays(1, 1, 1, 1, "typical"), **delays(1e-12, 1e-12, 1e-12, 1e-12)}
    rows, largest = figures.judge_delays(d, ["typical", "slow"])
    assert [r["corner"] for r in rows] == ["slow", "slow"] and largest["typical"]["clk_to_q"] == 1


def test_delays_missing_edge_or_nonsense_not_met():
    rows, _ = figures.judge_delays(delays(None, 1e-12, 1e-12, 1e-12), ["slow"])
    assert verdicts(rows)["clk to q"] == "undecided"
    rows, _ = figures.judge_delays({}, ["slow"])
    assert set(verdicts(rows).values()) == {"undecided"}
    rows, _ = figures.judge_delays(delays(-1e-12, -1e-12, 1e-12, 1e-12), ["slow"])
    assert verdicts(rows)["clk to q"] == "unmet"


# ---- toggle bisection
def test_bisect_finds_edge_in_fixed_steps():
    calls = []

    def passes(f):
        calls.append(f)
        return f <= 37.3e9

    best, trials = bisect(passes, 10e9, 200e9, 7)
    assert len(calls) == 8 == len(trials)          # lo, then exactly 7 steps
    assert best <= 37.3e9 < best + (200e9 - 10e9) / 2 ** 7
    assert all(ok == (f <= 37.3e9) for f, ok in trials)


def test_bisect_lo_failing_gives_none():
    best, trials = bisect(lambda f: False, 10e9, 200e9, 7)
    assert best is None and len(trials) == 1
    assert figures.judge_toggle(best, "slow", 10e9)["verdict"] == "undecided"


def test_bisect_all_passing_stays_below_hi():
    best, trials = bisect(lambda f: True, 10e9, 200e9, 7)
    assert best < 200e9 and all(ok for _, ok in trials)


def test_toggle_judge():
    assert figures.judge_toggle(50e9, "slow", 10e9)["verdict"] == "met"
    assert figures.judge_toggle(9.9e9, "slow", 10e9)["verdict"] == "unmet"


def test_toggle_exactly_at_its_floor_is_met():
    """The floor is inclusive: a bisection whose every step above lo failed
    returns lo itself, and that is met; a hair below is not."""
    best, _ = bisect(lambda f: f <= 10e9, 10e9, 200e9, 7)
    assert best == 10e9 and figures.judge_toggle(best, "slow", 10e9)["verdict"] == "met"
    assert figures.judge_toggle(10e9 * (1 - 1e-12), "slow", 10e9)["verdict"] == "unmet"
    assert figures.judge_toggle(10e9, "slow", None)["verdict"] == "undecided"
