"""Characterisation for the Liberty files (specification 1.4, 6.1).

python3 -m benches.char --cell C --pex build/C/pex/pex.json --out D [--corner C]... [--jobs J]
(--netlist N --names M in place of --pex as every bench takes them)

Every run is the cell alone (X1, no load instance) on the netlist given
(the sign-off's merged extracted netlist), VB from the benches' mirror
reference (benches/bench.py) through a 0 V source that measures the VB pin,
each output leg Q_P and Q_N loaded by a capacitor of the load index to
ground (the same on both legs: a differential route loads both alike, and
the pin capacitance of a driven cell is given per leg), the inputs ideal
differential ramps between the interface levels.

Thresholds (the Liberty header states them): every time is read on the
differential P - N, between its settled levels before and after the edge
(read just before the input starts to move and at the end of the window,
both checked to have settled): delay from the input's 50 % to the output's
50 %; transition from 20 % to 80 % of that swing (rise) or 80 % to 20 %
(fall). An input ramp is linear: its 20-80 % time is the table's input
transition, so its 0-100 % time is that / 0.6.

Index values: input transition TRANSITION_FRACTIONS of the block's
max_transition and load LOAD_FRACTIONS of its max_capacitance (spec.yaml
6.3): the last index is the limit itself, so no legal value lies beyond a
table; the smallest lie below the least output transition and the least
input pin capacitance of the built cells (both are in the Liberty files),
and the points are denser at the small end, where one or two cells load
an output.

Runs, one ngspice process at a time in each run folder D/<corner>/<run>:
- t<i>_c<j>: one transient a table point (input transition i, load j)
  with every arc of the cell (the latch: D->Q fall and rise while
  transparent, then CLK->Q fall and rise; the flip-flop: CLK->Q rise and
  fall), SPACING apart: delay and output transition of each.
- setup_rise, setup_fall, hold_rise, hold_fall: each a bisection of
  CONSTRAINT_STEPS steps in [-CONSTRAINT_RANGE, CONSTRAINT_RANGE], its ends
  run first (the upper must pass, the lower fail), with D and CLK at the
  CONSTRAINT_POINT transition and load. Setup: D's edge to the clock edge
  (the flip-flop's rising edge, the latch's closing falling edge); passes
  when Q takes the new value, crossing its 50 % once and ending beyond 80 %
  of the swing, no later than PUSHOUT times its delay with D a long way
  (SPACING/2) before the edge (the flip-flop: CLK->Q; the latch: D->Q).
  Hold: the clock edge to D's next edge; the flip-flop passes when Q takes
  the value D had at the edge as setup does and keeps it; the latch passes
  when Q never crosses its 50 % towards D's late value and ends beyond 80 %
  at the value it held. The value written is the least passing time found.
- pins: one transient at the CONSTRAINT_POINT with an edge of every input
  pair in every clock state (PINS_LATCH, PINS_DFF: every logic state of
  benches/dcop.py is visited). Capacitance of a pin = the charge into it
  over its edge (the settled pin current before and after taken off,
  stepped at the edge's 50 % point) / its voltage step, at each of its
  edges, both directions, in every state (liberty/write.py writes the
  greatest). VB (a bias, no edge): the imaginary part of its small-signal
  admittance at AC_FREQ / 2 pi f, at the run's first operating point.
  Static power: the VEE pin current at the end of each window (every
  state settled) times abs(VEE) (the writer takes the greatest); a CML
  cell draws its tails whatever it does.
Writes D/char.json; exit 0 measured, 2 could not run.
"""
import argparse
import concurrent.futures
import pathlib
import sys

from benches import bench, spice, stimulus
from readers import spec

LOWER, MID, UPPER = 0.2, 0.5, 0.8           # of the differential swing
RAMP = UPPER - LOWER                         # a linear ramp's 20-80 % share of its 0-100 % time
TRANSITION_FRACTIONS = [0.1, 0.25, 0.5, 0.75, 1.0]   # of max_transition: 2, 5, 10, 15, 20 ps
LOAD_FRACTIONS = [0.04, 0.1, 0.2, 0.4, 1.0]          # of max_capacitance: 2, 5, 10, 20, 50 fF
CONSTRAINT_POINT = (2, 2)     # setup, hold and pins at these indices (10 ps, 10 fF)
SPACING = 150e-12             # between events: a 50 fF leg (about 20 ps a time constant) settles
TMAX = 0.25e-12               # largest time step (as benches/delay.py)
SETTLE_WINDOW = 10e-12        # a level is settled when it moved less than SETTLED of the swing
SETTLED = 0.005               # in the SETTLE_WINDOW before it is read
CONSTRAINT_RANGE = 25e-12
CONSTRAINT_STEPS = 8          # 50 ps / 2**8 = 0.2 ps
PUSHOUT = 1.10
AC_FREQ = 1.0e9

# (kind, output edge, input, event index) of the table runs, events SPACING apart
LATCH_CLK = [(3, 0), (4, 1), (5, 0), (6, 1)]
LATCH_D = [(1, 0), (2, 1), (3.5, 0), (5.5, 1)]
LATCH_ARCS = [("d_to_q", "fall", "d", 1), ("d_to_q", "rise", "d", 2),
              ("clk_to_q", "fall", "clk", 4), ("clk_to_q", "rise", "clk", 6)]
LATCH_END = 7
DFF_CLK = [(1, 0), (2, 1), (3, 0), (4, 1), (5, 0), (6, 1), (7, 0)]
DFF_D = [(3.5, 1), (5.5, 0)]
DFF_ARCS = [("clk_to_q", "rise", "clk", 4), ("clk_to_q", "fall", "clk", 6)]
DFF_END = 7
# the pins run: every input edge in every clock state, one event a SPACING
PINS_LATCH = {"clk": [(3, 0), (5, 1), (6, 0), (8, 1)], "d": [(1, 0), (2, 1), (4, 0), (7, 1)],
              "d0": 1, "end": 9}
PINS_DFF = {"clk": [(0.5, 0), (1, 1), (3, 0), (4, 1), (6, 0), (9, 1), (10, 0)],
            "d": [(2, 1), (5, 0), (7, 1), (8, 0)], "d0": 0, "end": 11, "first": 2}
ARC_INPUTS = {"d": ("dp", "dn"), "clk": ("cp", "cn")}
PIN_SOURCES = {"D_P": ("vdp", "d", 1), "D_N": ("vdn", "d", -1),
               "CLK_P": ("vcp", "clk", 1), "CLK_N": ("vcn", "clk", -1)}


class CharError(Exception):
    pass


def block_limits(path=None):
    return spec.section("6 views and block", path)["6.3 block"]["limits"]


def indices(path=None):
    """(input transitions, loads) in s and F, from spec.yaml 6.3's limits."""
    lim = block_limits(path)
    return ([f * lim["max_transition"] for f in TRANSITION_FRACTIONS],
            [f * lim["max_capacitance"] for f in LOAD_FRACTIONS])


# ---- the deck: the cell alone, loads on its outputs, VB measured
def deck(cell, corner, sources, control, load):
    nodes = dict(bench.DUT_NODES, VB="vbx")
    return "\n".join([
        f"* agil characterisation: {cell.sub.name} from {cell.path.name} ({cell.form})",
        spice.corner_lines(corner),
        ".include cell.spice",
        f"VEE vee 0 {corner['vee']}",
        "VGND agnd 0 0",
        "VIEE veed vee 0",
        f"IREF agnd vb {cell.facts['tail_nominal']}",
        f"XQREF vb vb eref vee npn13G2 le=0.9u we=0.07u Nx={cell.facts['ref_nx']}",
        "XRREF eref vee vee rppd w=1u l=0.5u b=0 m=1",
        "VVB vb vbx DC 0 AC 1",
        sources,
        cell.instance("X1", nodes),
        f"CLP qp 0 {load:.6g}",
        f"CLN qn 0 {load:.6g}",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        control,
        "print mean(v(vee))",   # the rail as ngspice saw it (checks/corners.py)
        ".endc",
        ".end",
        "",
    ])


SAVE = ["v(qp)", "v(qn)", "v(dp)", "v(dn)", "v(cp)", "v(cn)",
        "i(vdp)", "i(vdn)", "i(vcp)", "i(vcn)", "i(viee)"]


def transient(cell, corner, stim, load, folder, name, ac=False):
    """One transient of the stimulus (event times already in s); the raw vectors."""
    folder = pathlib.Path(folder)
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    control = [f"tran {TMAX / 4:.4e} {stim.tstop:.6e} 0 {TMAX:.4e}", f"write {name}.raw {' '.join(SAVE)}"]
    if ac:   # VB's admittance at the first operating point (CLK high, D at d0)
        control += [f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}",
                    f"print imag(i(vvb)/v(vbx))/(2*pi*{AC_FREQ:g})", "setplot tran1"]
    text = deck(cell, corner, stim.spice_sources(cell.facts), "\n".join(control), load)
    log = bench.run_deck(cell, text, folder, name)
    data = spice.read_raw(raw)
    t = spice.vector(data, "time", raw)
    if abs(t[-1] - stim.tstop) > 1e-13:
        raise spice.SimError(f"{raw}: ended at {t[-1]:.4e} s, not {stim.tstop:.4e} s")
    return data, log


def make_stim(clk, d, d0, end, slew):
    """A Stimulus from (event index, level) lists, CLK high at 0, D at d0."""
    edge = slew / RAMP
    return stimulus.Stimulus(SPACING, edge, [(stimulus.fs(k * SPACING), v) for k, v in clk],
                             [(stimulus.fs(k * SPACING), v) for k, v in d], d0, [],
                             stimulus.fs(end * SPACING))


# ---- reading times off the waveforms
def diff(data, p, n):
    return [a - b for a, b in zip(spice.vector(data, f"v({p})"), spice.vector(data, f"v({n})"))]


def value_at(ts, vs, t):
    i = max(1, min(len(ts) - 1, next((k for k, x in enumerate(ts) if x >= t), len(ts) - 1)))
    a, b = ts[i - 1], ts[i]
    return vs[i] if b == a else vs[i - 1] + (vs[i] - vs[i - 1]) * (t - a) / (b - a)


def crossings(ts, vs, level, t0, t1):
    """[(time, rising)] where vs crosses level inside [t0, t1]."""
    out = []
    for i in range(1, len(ts)):
        if ts[i] < t0 or ts[i - 1] > t1:
            continue
        a, b = vs[i - 1] - level, vs[i] - level
        if (a < 0 <= b) or (a > 0 >= b):
            t = ts[i - 1] + (ts[i] - ts[i - 1]) * (-a) / (b - a)
            if t0 <= t <= t1:
                out.append((t, b > a))
    return out


def settled(ts, vs, t, swing, what):
    """The value at t, checked to have moved less than SETTLED of the swing in
    the SETTLE_WINDOW before."""
    v, before = value_at(ts, vs, t), value_at(ts, vs, t - SETTLE_WINDOW)
    if abs(v - before) > SETTLED * abs(swing):
        raise CharError(f"{what}: not settled at {t * 1e12:.1f} ps "
                        f"({(v - before) * 1e3:.2f} mV in the {SETTLE_WINDOW * 1e12:g} ps before)")
    return v


def edge(ts, vin, vout, t_ev, ramp, t_end, what):
    """Delay and transition of one output edge caused by the input edge
    whose 50 % point is near t_ev; the window ends at t_end."""
    t0 = t_ev - ramp / 2
    in0, in1 = value_at(ts, vin, t0 - 1e-12), value_at(ts, vin, t_ev + ramp / 2 + 1e-12)
    out0 = value_at(ts, vout, t0)
    out1 = settled(ts, vout, t_end, in1 - in0, f"{what}: output")
    # the settled level before: read at t0, checked over the window before it
    settled(ts, vout, t0, out1 - out0, f"{what}: output before the edge")
    if abs(out1 - out0) < 0.1 * abs(in1 - in0):
        raise CharError(f"{what}: the output did not switch ({out0:.3f} V to {out1:.3f} V)")
    tin = crossings(ts, vin, in0 + MID * (in1 - in0), t0 - 1e-12, t_ev + ramp / 2 + 1e-12)
    marks = {}
    for f in (LOWER, MID, UPPER):
        found = crossings(ts, vout, out0 + f * (out1 - out0), t0, t_end)
        if len(found) != 1:
            raise CharError(f"{what}: {len(found)} crossings of the output's {f:.0%} level")
        marks[f] = found[0][0]
    if len(tin) != 1:
        raise CharError(f"{what}: {len(tin)} crossings of the input's 50 % level")
    return {"delay": marks[MID] - tin[0][0], "transition": marks[UPPER] - marks[LOWER],
            "rise": out1 > out0, "input_rise": in1 > in0,
            "levels": [out0, out1]}


# ---- table points
def table_point(cell, corner, slew, load, folder):
    """{kind: {edge: {delay, transition, ...}}} of one table point."""
    dff = cell.facts["kind"] == "dff"
    clk, d, d0, end, arcs = ((DFF_CLK, DFF_D, 0, DFF_END, DFF_ARCS) if dff else
                             (LATCH_CLK, LATCH_D, 1, LATCH_END, LATCH_ARCS))
    stim = make_stim(clk, d, d0, end, slew)
    data, _ = transient(cell, corner, stim, load, folder, "table")
    ts, q = data["time"], diff(data, "qp", "qn")
    out = {}
    for kind, edge_name, inp, k in arcs:
        vin = diff(data, *ARC_INPUTS[inp])
        nxt = min([e for e, _ in clk + d if e > k] + [end])   # the window ends before the next event
        r = edge(ts, vin, q, k * SPACING, stim.edge, nxt * SPACING - stim.edge / 2 - 1e-12,
                 f"{kind} {edge_name} at {k * SPACING * 1e12:g} ps")
        if r["rise"] != (edge_name == "rise"):
            raise CharError(f"{kind} {edge_name}: the output went the other way")
        out.setdefault(kind, {})[edge_name] = r
    return out


# ---- setup and hold
def constraint_stim(cell, what, rise, x, slew):
    """The stimulus of one setup or hold step at separation x (s), and the
    clock edge's time. rise: D's tested edge rises."""
    new, old = (1, 0) if rise else (0, 1)
    T = SPACING
    if cell.facts["kind"] == "dff":
        tc = 2 * T
        clk = [(0.5 * T, 0), (T, 1), (1.25 * T, 0), (tc, 1)]
        if what == "setup":   # Q holds old from the edge at T; D goes new x before tc
            d, d0 = [(tc - x, new)], old
        else:                 # Q holds new from T; D old well before tc (Q takes it), new x after tc
            d, d0 = [(tc - T / 2, old), (tc + x, new)], new
    else:
        tc = T
        clk = [(tc, 0)]        # transparent from 0, closes at tc
        if what == "setup":   # D goes new x before the closing edge
            d, d0 = [(tc - x, new)], old
        else:                 # D at old from 0, goes new x after the closing edge
            d, d0 = [(tc + x, new)], old
    edge_ = slew / RAMP
    stim = stimulus.Stimulus(T, edge_, [(stimulus.fs(t), v) for t, v in clk],
                             [(stimulus.fs(t), v) for t, v in d], d0, [],
                             stimulus.fs(tc + T))
    return stim, tc


def constraint_step(cell, corner, what, rise, x, slew, load, folder, name, ref):
    """(passes, what was seen) of one step; ref: {'delay', 'levels'} of the
    long-separation reference (None: this run is the reference)."""
    stim, tc = constraint_stim(cell, what, rise, x, slew)
    data, _ = transient(cell, corner, stim, load, folder, name)
    ts, q = data["time"], diff(data, "qp", "qn")
    dff = cell.facts["kind"] == "dff"
    vclk, vd = diff(data, "cp", "cn"), diff(data, "dp", "dn")
    t_end = stim.tstop - 1e-12
    if ref is None:
        # the reference: the output edge the step must reproduce, timed from
        # the clock (flip-flop) or from D (the latch's D->Q)
        if dff:
            return edge(ts, vclk, q, tc, stim.edge, t_end, f"{what} reference"), {}
        if what == "hold":
            return None, {}
        return edge(ts, vd, q, tc - x, stim.edge, t_end, f"{what} reference"), {}
    lo, hi = ref["levels"]
    # the value Q must end at: setup the new D, hold the old (the flip-flop
    # captures D's first edge, the latch keeps what it held)
    mid = lo + MID * (hi - lo)
    final = value_at(ts, q, t_end)
    want_end = hi if (what == "setup" or dff) else lo
    ends_right = (final - lo - UPPER * (hi - lo)) * (1 if hi > lo else -1) >= 0 if want_end == hi else \
        (final - lo - LOWER * (hi - lo)) * (1 if hi > lo else -1) <= 0
    crossed = crossings(ts, q, mid, tc - SPACING / 2 if not dff else tc - 1e-12, t_end)
    seen = {"x": x, "final": final, "crossings": [t for t, _ in crossed]}
    if not dff and what == "hold":
        return ends_right and not crossed, seen
    if len(crossed) != 1 or not ends_right:
        return False, seen
    if dff:
        tin = crossings(ts, vclk, 0.5 * (value_at(ts, vclk, tc - stim.edge) + value_at(ts, vclk, tc + stim.edge)),
                        tc - stim.edge, tc + stim.edge)
    else:
        t_d = tc - x
        tin = crossings(ts, vd, 0.5 * (value_at(ts, vd, t_d - stim.edge) + value_at(ts, vd, t_d + stim.edge)),
                        t_d - stim.edge, t_d + stim.edge)
    if len(tin) != 1:
        raise CharError(f"{what} step {name}: {len(tin)} input crossings")
    seen["delay"] = crossed[0][0] - tin[0][0]
    return seen["delay"] <= PUSHOUT * ref["delay"], seen


def constraint(cell, corner, what, rise, slew, load, folder):
    """The least passing separation (s) by bisection (module docstring)."""
    steps = []
    # the reference: D's tested edge SPACING/2 from the clock edge
    if cell.facts["kind"] == "dff" or what == "setup":
        ref, _ = constraint_step(cell, corner, what, rise, SPACING / 2, slew, load, folder, "ref", None)
    else:   # the latch's hold: the levels of its held output, from a setup reference
        ref, _ = constraint_step(cell, corner, "setup", not rise, SPACING / 2, slew, load,
                                 folder, "ref", None)
        ref = dict(ref, levels=list(reversed(ref["levels"])))
    def step(x):
        ok, seen = constraint_step(cell, corner, what, rise, x, slew, load, folder,
                                   f"step{len(steps)}", ref)
        steps.append(dict(seen, passes=ok))
        return ok
    good, bad = CONSTRAINT_RANGE, -CONSTRAINT_RANGE
    if not step(good):
        raise CharError(f"{what} ({'rise' if rise else 'fall'}): fails at {good * 1e12:g} ps, "
                        "the top of the search")
    if step(bad):
        raise CharError(f"{what} ({'rise' if rise else 'fall'}): passes at {bad * 1e12:g} ps, "
                        "the bottom of the search")
    for _ in range(CONSTRAINT_STEPS):
        mid = (good + bad) / 2
        if step(mid):
            good = mid
        else:
            bad = mid
    return {"value": good, "reference_delay": ref["delay"], "steps": steps}


# ---- input pin capacitance, VB, static power
def pins(cell, corner, slew, load, folder):
    p = PINS_DFF if cell.facts["kind"] == "dff" else PINS_LATCH
    stim = make_stim(p["clk"], p["d"], p["d0"], p["end"], slew)
    data, log = transient(cell, corner, stim, load, folder, "pins", ac=True)
    ts = data["time"]
    ev = sorted([(k, "clk") for k, _ in p["clk"]] + [(k, "d") for k, _ in p["d"]])
    first = p.get("first", 1)
    charges = {pin: [] for pin in PIN_SOURCES}
    power = []
    vee = abs(corner["vee"])
    for n, (k, inp) in enumerate(ev):
        t_ev = k * SPACING
        t1 = (ev[n + 1][0] * SPACING if n + 1 < len(ev) else p["end"] * SPACING) - stim.edge / 2 - 1e-12
        # the settled VEE pin current after each event: one logic state
        if k >= first:
            power.append(settled(ts, spice.vector(data, "i(viee)"), t1, 1e-3, f"VEE pin after {k}") * vee)
        if k < first:
            continue
        t0 = t_ev - (t_ev - (ev[n - 1][0] * SPACING if n else 0)) / 2
        for pin, (src, which, sign) in PIN_SOURCES.items():
            if which != inp:
                continue
            v = spice.vector(data, f"v({ARC_INPUTS[which][0 if sign > 0 else 1]})")
            i = [-x for x in spice.vector(data, f"i({src})")]    # into the pin
            dv = value_at(ts, v, t1) - value_at(ts, v, t0)
            i0, i1 = value_at(ts, i, t0), value_at(ts, i, t1)
            q = integral(ts, i, t0, t1) - i0 * (t_ev - t0) - i1 * (t1 - t_ev)
            charges[pin].append({"at": t_ev, "rise": dv > 0, "c": q / dv})
    return {"edges": charges, "vb_f": ac_capacitance(log), "power_states_w": power}


def integral(ts, vs, t0, t1):
    """Trapezoidal integral of vs over [t0, t1]."""
    pts = [(t0, value_at(ts, vs, t0))] + [(t, v) for t, v in zip(ts, vs) if t0 < t < t1] + \
          [(t1, value_at(ts, vs, t1))]
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))


def ac_capacitance(log):
    for line in log.splitlines():
        if line.strip().lower().startswith("imag(i(vvb)/v(vbx))"):
            return float(line.split("=")[1])
    raise CharError("no VB admittance in the log")


# ---- the runs of a cell
def jobs(cell, corners, out):
    """(key, thunk) of every run, the longest (the bisections) first."""
    slews, loads = indices()
    cs, cl = slews[CONSTRAINT_POINT[0]], loads[CONSTRAINT_POINT[1]]
    out = pathlib.Path(out)
    for n, c in corners.items():
        for what in ("setup", "hold"):
            for rise in (True, False):
                name = f"{what}_{'rise' if rise else 'fall'}"
                yield (n, what, "rise" if rise else "fall"), \
                    lambda c=c, w=what, r=rise, f=out / n / name: constraint(cell, c, w, r, cs, cl, f)
    for n, c in corners.items():
        for i, s in enumerate(slews):
            for j, l in enumerate(loads):
                yield (n, "table", (i, j)), lambda c=c, s=s, l=l, f=out / n / f"t{i}_c{j}": \
                    table_point(cell, c, s, l, f)
        yield (n, "pins", None), lambda c=c, f=out / n / "pins": pins(cell, c, cs, cl, f)


def run(args):
    cell = bench.open_cell(bench.from_pex(args))
    corners = bench.figure_corners(args.corner)
    slews, loads = indices()
    todo = list(jobs(cell, corners, args.out))
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as ex:
        done = list(ex.map(lambda j: (j[0], j[1]()), todo))
    per = {n: {"tables": {}, "constraints": {}} for n in corners}
    for (n, kind, key), r in done:
        c = per[n]
        if kind == "table":
            i, j = key
            for arc, edges in r.items():
                t = c["tables"].setdefault(arc, {e: [[None] * len(loads) for _ in slews] for e in
                                                 ("cell_rise", "cell_fall", "rise_transition",
                                                  "fall_transition")})
                for e, m in edges.items():
                    t[f"cell_{e}"][i][j] = m["delay"]
                    t[f"{e}_transition"][i][j] = m["transition"]
        elif kind == "pins":
            c.update(r)
        else:
            c["constraints"].setdefault(kind, {})[key] = r
    return {"bench": "char", "cell": cell.facts["name"], "netlist": str(cell.path), "form": cell.form,
            "thresholds": {"delay": MID, "slew_lower": LOWER, "slew_upper": UPPER},
            "index": {"transition_s": slews, "load_f": loads,
                      "transition_fractions": TRANSITION_FRACTIONS, "load_fractions": LOAD_FRACTIONS},
            "constraint_point": list(CONSTRAINT_POINT), "pushout": PUSHOUT,
            "corners": per}, bench.EXIT_PASS


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    bench.common_args(ap, "char")
    ap.add_argument("--pex", help="the extraction's pex.json: its netlist and device map")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time (default %(default)s)")
    return bench.main_wrapper(run, ap.parse_args(argv), "char")


if __name__ == "__main__":
    sys.exit(main())
