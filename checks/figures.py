"""Judges for the benches and the DC proof: pure Python on numbers.

The benches (benches/) measure and write numbers; these functions judge
them. Limits come from the specification (readers/spec.py), never from
here. Gates (function, swing, DC proof) return pass False on a miss;
figures (tail, delays, toggle rate) return figure rows whose verdict is
'met' or 'unmet' (an unmet figure is listed, not a CI failure). A value
that is missing, None or not finite is never taken as met: it makes the
gate fail or the figure 'undecided' (listed as unmet).

Which limits are inclusive: swing 250..450 mV both ends in; tail current
within 15 % of nominal, exactly 15 % off is met; CLK->Q and D->Q at most
their limit; toggle rate at or above its floor (and the 4.13 target, a figure
row of its own); DC proof V_CE strictly
below 1.6 V, V_CE >= 0.40 V and I_C <= 3 mA x Nx (tests/test_figures.py
and tests/test_dcproof.py hold each side); the gain cell's 4.7: I_E/I_B
within 5 % and the gain over the corrected formula within 20 %, both ends
in; gain at or above 12 dB, bandwidth at or above 15 GHz
(tests/test_gilbert.py).
"""
import math

from readers import spec


def device_limits(path=None):
    return spec.section("3 device limits", path)


def figure_limits(path=None):
    return spec.section("4 figures", path)


def number(x):
    """x as a float, or None when it is missing, not a number or not finite."""
    if isinstance(x, bool) or x is None:
        return None
    try:
        v = float(x)
    except (TypeError, ValueError):
        return None
    return v if math.isfinite(v) else None


def figure(name, corner, value, unit, limit, met):
    """A figure row; without a value or a limit it is undecided, never met."""
    v = number(value)
    verdict = "undecided" if v is None or limit is None else ("met" if met(v) else "unmet")
    return {"name": name, "corner": corner, "value": v, "unit": unit, "limit": limit,
            "verdict": verdict}


# ---- 4.3 function: bit for bit against the Verilog model
def judge_function(reference, measured):
    ref, got = list(reference or []), list(measured or [])
    ok_values = all(b in (0, 1) for b in ref + got)
    mism = [i for i, (a, b) in enumerate(zip(ref, got)) if a != b]
    ok = bool(ref) and len(ref) == len(got) and ok_values and not mism
    reason = ("" if ok else
              "no samples" if not ref else
              f"{len(got)} samples against {len(ref)} from the model" if len(ref) != len(got) else
              "a sample is not 0/1" if not ok_values else
              f"{len(mism)} of {len(ref)} samples differ from the model (first at {mism[0]})")
    return {"pass": ok, "samples": len(ref), "mismatches": mism[:20], "n_mismatches": len(mism),
            "reason": reason}


# ---- 4.1 swing gate: every output at every corner within swing_se
def judge_swing(swings, corners, limits=None):
    """swings: {corner: {output: volts}}; corners: the corners that must be there."""
    lo, hi = (limits or figure_limits())["swing_se"]
    misses, values = [], []
    for c in corners:
        outs = (swings or {}).get(c)
        if not outs:
            misses.append(f"{c}: no swing measured")
            continue
        for out, v in sorted(outs.items()):
            x = number(v)
            if x is None:
                misses.append(f"{c} {out}: no value")
                continue
            values.append((x, c, out))
            if not lo <= x <= hi:
                misses.append(f"{c} {out}: {x * 1e3:.1f} mV outside {lo * 1e3:.0f}..{hi * 1e3:.0f} mV")
    least = min(values) if values else None
    most = max(values) if values else None
    row = lambda t: None if t is None else {"value": t[0], "corner": t[1], "output": t[2]}
    return {"pass": not misses and bool(values), "misses": misses, "limit": [lo, hi],
            "least": row(least), "greatest": row(most)}


# ---- 4.2 tail current figure
def judge_tail(currents, nominal, corners, limits=None):
    """currents: {corner: amps, or a list of amps (one per operating point)};
    the value furthest from nominal is judged, within tail_tolerance
    (inclusive: exactly 15 % off is met). The relative deviation is rounded
    to 1e-12 before the comparison, so that 1.15 mA against 1 mA is not
    lost to binary rounding; ngspice resolves currents far more coarsely.
    Any missing value makes the corner undecided."""
    tol = (limits or figure_limits())["tail_tolerance"]
    nom = number(nominal)
    rows = []
    for c in corners:
        got = (currents or {}).get(c)
        vals = [number(v) for v in (got if isinstance(got, (list, tuple)) else [got])]
        worst = None if not vals or None in vals or not nom else max(vals, key=lambda v: abs(v - nom))
        rows.append(figure("tail current", c, worst, "A",
                           None if not nom else [nom * (1 - tol), nom * (1 + tol)],
                           lambda v: round(abs(v / nom - 1), 12) <= tol))
    return rows


# ---- 4.5, 4.6 delays: the largest of both edges per kind, judged at slow
def judge_delays(delays, corners, limits=None, kind_of_cell="latch"):
    """delays: {corner: {'clk_to_q': {edge: s}, 'd_to_q': {edge: s}}} (the
    flip-flop: clk_to_q only). Returns (figure rows at the judged corner,
    largest {corner: {kind: value}})."""
    lim = limits or figure_limits()
    if kind_of_cell == "dff":
        limit = {"clk_to_q": lim["dff"]["clk_to_q_max_slow"]}
    else:
        lat = lim["latch"]
        limit = {"clk_to_q": lat["clk_to_q_max_slow"], "d_to_q": lat["d_to_q_max_slow"]}
    rows, largest = [], {}
    for c in corners:
        largest[c] = {}
        for kind in limit:
            edges = ((delays or {}).get(c) or {}).get(kind) or {}
            vals = [number(edges.get(e)) for e in ("rise", "fall")]
            worst = None if None in vals else max(vals)
            largest[c][kind] = worst
            if c == "slow":
                rows.append(figure(kind.replace("_", " "), c, worst, "s", limit[kind],
                                   lambda v, k=kind: 0 < v <= limit[k]))
    return rows, largest


# ---- 4.4 toggle rate (found by benches/toggle.py's bisection)
def judge_toggle(fmax, corner, floor):
    """A C2 toggle rate has no limit in the specification (4.6 is C3's); it is
    met when found at or above the function gate's rate (floor, inclusive)."""
    fl = number(floor)
    return figure("maximum toggle rate", corner, fmax, "Hz", fl, lambda v: v >= fl)


def toggle_floor_dff(corner, limits=None):
    """4.6: the flip-flop's divide-by-2 floor at a figure corner (None when
    the specification sets none there: the figure is then undecided)."""
    return number((limits or figure_limits())["dff"].get(f"toggle_min_{corner}"))


def judge_toggle_dff(fmax, corner, limits=None):
    fl = toggle_floor_dff(corner, limits)
    return figure("maximum toggle rate (divide-by-2)", corner, fmax, "Hz", fl,
                  lambda v: v >= fl)


# ---- 4.13 targets: reported beside the limits; a miss is an unmet row, never a gate
TOGGLE_TARGET = "divide-by-2 target (4.13)"


def toggle_target_dff(corner, limits=None):
    """4.13: C3's divide-by-2 target at a figure corner (None where it sets none)."""
    return number(((limits or figure_limits()).get("targets") or {}).get(f"dff_toggle_{corner}"))


def judge_toggle_target_dff(fmax, corner, limits=None):
    """The same measured rate as 4.6's row against the 4.13 target (at or above it)."""
    tg = toggle_target_dff(corner, limits)
    return figure(TOGGLE_TARGET, corner, fmax, "Hz", tg, lambda v: v >= tg)


# ---- 4.2 each tail of a cell with several
def judge_tails(tails, nominal, corners, limits=None, names=None):
    """tails: {corner: {tail: {state: amps}}}; one figure row a tail and
    corner, each judged on its value furthest from nominal (judge_tail).
    names: the tails that must be there (the cell's facts); one that was
    not measured is undecided at every corner."""
    found = sorted({t for c in corners for t in ((tails or {}).get(c) or {})})
    names = list(names) if names else found
    rows = []
    for t in names or ["(none measured)"]:
        per = {c: list((((tails or {}).get(c) or {}).get(t) or {}).values()) or None for c in corners}
        for r in judge_tail(per, nominal, corners, limits):
            r["name"] = f"tail current ({t})"
            rows.append(r)
    return rows


# ---- section 3: DC proof
def judge_dc_proof(records, points, states, devices, soa=None, limits=None):
    """records: dicts with point, state, device, nx, vce, ic (one per HBT,
    point and state); points/states/devices: what must all be there;
    soa: ngspice 'has exceeded' lines. Any missing or non-numeric value
    leaves the proof undecided, which fails."""
    lim = limits or device_limits()
    vmax, vmin = lim["vce_max"], lim["vce_min_conducting"]
    icon, icmax = lim["conducting_ic"], lim["ic_max_per_nx"]
    seen, misses, undecided = {}, [], []
    for r in records or []:
        seen[(r.get("point"), r.get("state"), r.get("device"))] = r
    worst_hi = worst_lo = worst_ic = None
    for p in points:
        for s in states:
            for d in devices:
                r = seen.get((p, s, d))
                where = f"{d} at {p}, {s}"
                if r is None:
                    undecided.append(f"{where}: no value")
                    continue
                vce, ic, nx = number(r.get("vce")), number(r.get("ic")), number(r.get("nx"))
                if vce is None or ic is None or nx is None or nx < 1:
                    undecided.append(f"{where}: vce {r.get('vce')}, ic {r.get('ic')}, nx {r.get('nx')}")
                    continue
                tag = {"device": d, "point": p, "state": s}
                if worst_hi is None or vce > worst_hi["value"]:
                    worst_hi = dict(tag, value=vce)
                if not vce < vmax:
                    misses.append(f"{where}: V_CE {vce:.4f} V not below {vmax} V")
                if ic >= icon:
                    if worst_lo is None or vce < worst_lo["value"]:
                        worst_lo = dict(tag, value=vce, ic=ic)
                    if not vce >= vmin:
                        misses.append(f"{where}: V_CE {vce:.4f} V below {vmin} V at I_C {ic:.3e} A")
                per_nx = ic / nx
                if worst_ic is None or per_nx > worst_ic["value"]:
                    worst_ic = dict(tag, value=per_nx, nx=nx)
                if not ic <= icmax * nx:
                    misses.append(f"{where}: I_C {ic:.4e} A above {icmax} A x Nx {nx:g}")
    soa = list(soa or [])
    for line in soa:
        misses.append(f"SOA: {line}")
    if not points or not states or not devices:
        undecided.append("nothing to prove (no points, states or devices)")
    return {"pass": not misses and not undecided, "misses": misses, "undecided": undecided,
            "vce_max": worst_hi, "vce_min_conducting": worst_lo, "ic_per_nx_max": worst_ic,
            "limits": {"vce_max": vmax, "vce_min_conducting": vmin,
                       "conducting_ic": icon, "ic_max_per_nx": icmax}}


# ---- 4.7 the Gilbert gain cell
def mean(values):
    vals = [number(v) for v in (values or {}).values()]
    return None if not vals or None in vals else sum(vals) / len(vals)


def gain_formulas(c):
    """From one corner of benches/gain.py: A_I = 1 + I_E/I_B, R_L and R_E
    (the means of the loads and of the emitter resistors as drawn), the
    formula A_v = (R_L/R_E)*A_I (Eq. 3) and 4.7's corrected one, R_E
    replaced by R_E + V_T/I_E + the model's emitter resistance (I_E there:
    the DC emitter current of the degenerated outer-pair HBT, V_T/I_E its
    dynamic emitter resistance; the means over the pair). None where a
    value is missing or not positive."""
    ib, ie = number((c or {}).get("i_b")), number((c or {}).get("i_e"))
    rl, re = mean((c or {}).get("r_load")), mean((c or {}).get("r_emitter"))
    iin, rem, vt = mean((c or {}).get("ie_inputs")), mean((c or {}).get("re_model")), number((c or {}).get("v_t"))
    ok = lambda *v: all(x is not None and x > 0 for x in v)
    ai = 1 + ie / ib if ok(ib) and ie is not None else None
    av = rl / re * ai if ok(rl, re, ai) else None
    re_corr = re + vt / iin + rem if ok(re, vt, iin, rem) else None
    corr = rl / re_corr * ai if ok(rl, re_corr, ai) else None
    return {"a_i": ai, "r_l": rl, "r_e": re, "a_v": av, "r_e_corrected": re_corr, "a_v_corrected": corr}


def judge_gain(data, corners, limits=None):
    """Figure rows of 4.7 from benches/gain.py's JSON: I_E/I_B within
    ai_tolerance of 1 and the extracted gain over the corrected formula
    within formula_tolerance of 1, at every corner (both inclusive; the
    relative deviation rounded to 1e-12 as judge_tail's); the gain in dB at
    least its floor at typical, the 3 dB bandwidth at least its floor at
    slow. A gain read at another frequency than gain_freq is undecided."""
    g = (limits or figure_limits())["gilbert"]
    per = (data or {}).get("corners") or {}
    at_freq = number((data or {}).get("f_gain_hz")) == number(g["gain_freq"])
    rows = []
    for c in corners:
        r = per.get(c) or {}
        f = gain_formulas(r)
        tol, ftol = g["ai_tolerance"], g["formula_tolerance"]
        ratio = None if f["a_i"] is None else f["a_i"] - 1
        rows.append(figure("I_E / I_B", c, ratio, "", [1 - tol, 1 + tol],
                           lambda v: round(abs(v - 1), 12) <= tol))
        gain = number(r.get("gain")) if at_freq else None
        rows.append(figure("gain / corrected formula", c,
                           None if gain is None or f["a_v_corrected"] is None else gain / f["a_v_corrected"],
                           "", [1 - ftol, 1 + ftol], lambda v: round(abs(v - 1), 12) <= ftol))
        if c == "typical":
            db = number(r.get("gain_db")) if at_freq else None
            rows.append(figure("gain at 1 GHz", c, db, "dB", g["gain_min_db_typical"],
                               lambda v: v >= g["gain_min_db_typical"]))
        if c == "slow":
            bw = figure("3 dB bandwidth", c, r.get("bw_hz"), "Hz", g["bw_min_slow"], lambda v: v >= g["bw_min_slow"])
            if r and not r.get("bracketed"):
                bw["note"] = "the gain did not fall 3 dB within the sweep"
            rows.append(bw)
    return rows


# ---- the benches' results as gate rows and figure rows
def gate_row(name, ok, reason=""):
    return {"name": name, "verdict": "pass" if ok else "fail", "reason": reason}


def judge_benches(data, corners, kind="latch", tails=None):
    """data: {bench: its JSON, or None when it could not run}; corners: the
    figure corners that must all be there; kind: the cell's ('latch', 'dff'
    or 'gain'); tails: the tail names a cell with several must have. Returns (gate rows, figure rows, {'swing': swing verdict,
    'largest_delays': {corner: {kind: s}}})."""
    data = {k: v or {} for k, v in (data or {}).items()}
    gates, rows = [], []
    per = (data.get("function") or {}).get("corners") or {}
    for c in corners:
        r = per.get(c)
        if not r:
            gates.append(gate_row(f"function ({c})", False, "no result at this corner"))
            continue
        j = judge_function(r.get("reference"), r.get("measured"))
        gates.append(gate_row(f"function ({c})", j["pass"], j["reason"]))
    sw = judge_swing((data.get("swing") or {}).get("swing_v"), corners)
    gates.append(gate_row("swing", sw["pass"], "; ".join(sw["misses"])))
    tail = data.get("tail") or {}
    cur = tail.get("current_a") or {}
    if kind in ("dff", "gain"):   # a cell with several tails: each one
        rows += judge_tails(tail.get("tails_a"), tail.get("nominal"), corners, names=tails)
    else:
        rows += judge_tail({c: list(v.values()) for c, v in cur.items() if isinstance(v, dict)},
                           tail.get("nominal"), corners)
    if kind == "gain":   # a linear stage: no clock, so no delays or toggle rate
        rows += judge_gain(data.get("gain"), corners)
        return gates, rows, {"swing": sw, "largest_delays": {}}
    delay_rows, largest = judge_delays((data.get("delay") or {}).get("delays_s"), corners,
                                       kind_of_cell=kind)
    rows += delay_rows
    tg = data.get("toggle") or {}
    for c in corners:
        r = (tg.get("corners") or {}).get(c) or {}
        f = (judge_toggle_dff(r.get("fmax_hz"), c) if kind == "dff" else
             judge_toggle(r.get("fmax_hz"), c, tg.get("lo_hz")))
        if r and not r.get("bracketed"):
            f["note"] = "every bisection step passed: the rate may lie above its upper end"
        rows.append(f)
        if kind == "dff":
            rows.append(judge_toggle_target_dff(r.get("fmax_hz"), c))
    return gates, rows, {"swing": sw, "largest_delays": largest}
