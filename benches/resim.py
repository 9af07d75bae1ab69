"""The second bench of the Liberty checks (specification 6.1): its own decks,
sources and measures, beside benches/char.py (it imports nothing of it).

python3 -m benches.resim --cell C --pex build/C/pex/pex.json --liberty DIR --out D [--corner C]... [--jobs J]
(--netlist N --names M in place of --pex as every bench takes them)

Every run: the cell alone on the netlist given, each output leg loaded by a
capacitor to ground, VB from the mirror reference through a 0 V source,
inputs as PWL sources written here; every figure is read by ngspice's own
`meas` statements (TRIG/TARG, WHEN, FIND, INTEG, AVG) and printed as
`RESULT <name> <value>` lines, which is all this bench reads back.
Thresholds as the Liberty header states: 50 % of the differential swing
for delays, 20 % and 80 % for transitions, between the output's levels
before the edge and at the end of its window.

The kit's HBT heats itself (selft=1, a thermal time constant of some ns),
so a delay depends on the edges of the last few ns by up to about 0.5 ps:
the runs that check table entries and constraints give each edge the
characterisation's history (the same event times from the same DC
operating point); the one arc a cell of 6.1 is a run of its own instead:
a single data edge (the latch: D->Q while transparent, from the DC
operating point) or a single clocked edge (the flip-flop), at an input
transition and load between the table's indices.

Runs, each in its own folder D/<corner>/<run>:
- arc: the 6.1 arc at OFF_GRID (input transition, load), both output edges.
- grid<i>_<j>: every arc of the cell at the table point (i, j) of GRID
  (indices of the Liberty file's index_1, index_2), both edges: delays,
  transitions, which way Q_P went for which way the input went (the timing
  sense), and how far Q moved after the closing clock edges (the edge type).
- setup_rise, ..., hold_fall: D_P's setup and hold of DIR/agil_<corner>.lib
  against the cell's edge (EDGE), at the transition of its constraint
  template and the load CONSTRAINT_LOAD_INDEX: one run at the long
  reference separation, one at the value plus MARGIN (must pass) and one
  at the value minus the characterisation's bisection step and MARGIN
  (must fail), under the characterisation's criteria written out again here.
- pins: every input edge in every clock state: charge into each pin
  (INTEG, the settled pin current before and after taken off) over its
  voltage step, the greatest; VB by a 10 mV step of its source; the VEE
  pin current averaged over the last 10 ps of every state times abs(VEE),
  the greatest.
Writes D/resim.json; exit 0 measured, 2 could not run.
"""
import argparse
import concurrent.futures
import pathlib
import sys

from benches import bench, spice
from readers import liberty

PS, FF = 1e-12, 1e-15
GAP = 150 * PS                    # between events (as the characterisation's)
SLEW_TO_RAMP = 1 / 0.6            # a linear ramp's 0-100 % time over its 20-80 % time
OFF_GRID = (7 * PS, 7 * FF)       # the 6.1 arc: between the table's indices
MARGIN = 0.05 * PS
RESOLUTION = 50 * PS / 2 ** 8     # the characterisation's bisection step
PUSHOUT = 1.10
STEP_MAX = 0.25 * PS

# event times in units of GAP, each (time, level 1/0), CLK high and D at d0 from 0;
# measured edges (kind, input, time, output edge) and the end
SEQ = {
    "latch": {"clk": [(3, 0), (4, 1), (5, 0), (6, 1)], "d": [(1, 0), (2, 1), (3.5, 0), (5.5, 1)],
              "d0": 1, "end": 7,
              "edges": [("d_to_q", "d", 1, "fall"), ("d_to_q", "d", 2, "rise"),
                        ("clk_to_q", "clk", 4, "fall"), ("clk_to_q", "clk", 6, "rise")],
              "still": [3, 5]},        # clock edges after which Q must not move (closing)
    "dff": {"clk": [(1, 0), (2, 1), (3, 0), (4, 1), (5, 0), (6, 1), (7, 0)], "d": [(3.5, 1), (5.5, 0)],
            "d0": 0, "end": 7,
            "edges": [("clk_to_q", "clk", 4, "rise"), ("clk_to_q", "clk", 6, "fall")],
            "still": [3, 5]},
}
PINS = {
    "latch": {"clk": [(3, 0), (5, 1), (6, 0), (8, 1)], "d": [(1, 0), (2, 1), (4, 0), (7, 1)],
              "d0": 1, "end": 9, "first": 1},
    "dff": {"clk": [(0.5, 0), (1, 1), (3, 0), (4, 1), (6, 0), (9, 1), (10, 0)],
            "d": [(2, 1), (5, 0), (7, 1), (8, 0)], "d0": 0, "end": 11, "first": 2},
}
NODES = {"d": ("dp", "dn"), "clk": ("cp", "cn")}


class ResimError(Exception):
    pass


def levels(facts, which):
    return ((facts["d_high"], facts["d_low"]) if which == "d" else
            (facts["clk_high"], facts["clk_low"]))


def pwl(name, node, start, events, ramp, hi, lo):
    """A PWL source from level `start` (1/0) through events (time s, level)."""
    v = lambda b: hi if b else lo
    pts, now = [(0.0, v(start))], start
    for t, b in sorted(events):
        pts += [(t - ramp / 2, v(now)), (t + ramp / 2, v(b))]
        now = b
    return f"{name} {node} 0 PWL(" + " ".join(f"{t:.6e} {x:.4f}" for t, x in pts) + ")"


def sources(facts, clk, d, d0, ramp):
    """Both pairs as antiphase PWL sources; CLK high from 0."""
    dh, dl = levels(facts, "d")
    ch, cl = levels(facts, "clk")
    inv = lambda ev: [(t, 1 - b) for t, b in ev]
    return "\n".join([pwl("VDP", "dp", d0, d, ramp, dh, dl), pwl("VDN", "dn", 1 - d0, inv(d), ramp, dh, dl),
                      pwl("VCP", "cp", 1, clk, ramp, ch, cl), pwl("VCN", "cn", 0, inv(clk), ramp, ch, cl)])


def deck(cell, corner, srcs, load, tstop, measures, vb="VVB vb vbx 0"):
    f = cell.facts
    nodes = dict(bench.DUT_NODES, VB="vbx")
    return "\n".join([
        f"* agil second bench: {cell.sub.name}",
        spice.corner_lines(corner), ".include cell.spice",
        f"VEE vee 0 {corner['vee']}", "VGND agnd 0 0", "VIEE veed vee 0",
        f"IREF agnd vb {f['tail_nominal']}",
        f"XQREF vb vb eref vee npn13G2 le=0.9u we=0.07u Nx={f['ref_nx']}",
        "XRREF eref vee vee rppd w=1u l=0.5u b=0 m=1", vb, srcs,
        cell.instance("X1", nodes), f"CLP qp 0 {load:.6g}", f"CLN qn 0 {load:.6g}",
        ".control", "set num_threads=1", f"tran {STEP_MAX / 4:.4e} {tstop:.6e} 0 {STEP_MAX:.4e}",
        "let qd = v(qp) - v(qn)", "let dd = v(dp) - v(dn)", "let cd = v(cp) - v(cn)",
        *measures, "print mean(v(vee))", ".endc", ".end", ""])


def results(log):
    """{name: value} of the RESULT lines a deck echoed."""
    out = {}
    for line in log.splitlines():
        w = line.split()
        if len(w) == 3 and w[0] == "RESULT":
            try:
                out[w[1]] = float(w[2])
            except ValueError:
                raise ResimError(f"unreadable result line {line!r}")
    return out


def run_deck(cell, text, folder, name, want):
    log = bench.run_deck(cell, text, folder, name)
    got = results(log)
    missing = [w for w in want if w not in got]
    if missing:
        raise ResimError(f"{folder}/{name}.log: no result for {', '.join(missing)} (a meas failed)")
    return got


def edge_measures(tag, inp, t_ev, ramp, t_end, rise):
    """meas lines of one output edge: delay and transition, and the levels."""
    t0 = t_ev - ramp / 2
    way = "RISE" if rise else "FALL"
    return [
        f"meas tran {tag}_a FIND qd AT={t0:.6e}", f"meas tran {tag}_b FIND qd AT={t_end:.6e}",
        f"meas tran {tag}_ia FIND {inp} AT={t0 - PS:.6e}", f"meas tran {tag}_ib FIND {inp} AT={t_ev + ramp / 2 + PS:.6e}",
        f"let {tag}_m = ({tag}_a + {tag}_b) / 2", f"let {tag}_im = ({tag}_ia + {tag}_ib) / 2",
        f"let {tag}_l = {tag}_a + 0.2 * ({tag}_b - {tag}_a)", f"let {tag}_u = {tag}_a + 0.8 * ({tag}_b - {tag}_a)",
        f"meas tran {tag}_tin WHEN {inp}=$&{tag}_im TD={t0 - PS:.6e} CROSS=1",
        f"meas tran {tag}_tm WHEN qd=$&{tag}_m TD={t0:.6e} {way}=1",
        f"meas tran {tag}_tl WHEN qd=$&{tag}_l TD={t0:.6e} {way}=1",
        f"meas tran {tag}_tu WHEN qd=$&{tag}_u TD={t0:.6e} {way}=1",
        f"let {tag}_d = {tag}_tm - {tag}_tin", f"let {tag}_tr = abs({tag}_tu - {tag}_tl)",
        f"let {tag}_up = {tag}_b - {tag}_a", f"let {tag}_inup = {tag}_ib - {tag}_ia",
        *[f"echo RESULT {tag}_{k} $&{tag}_{k}" for k in ("d", "tr", "up", "inup")],
    ]


def arcs_run(cell, corner, slew, load, folder, name):
    """Every arc of the table sequence: {kind: {edge: {delay, transition, rise, input_rise}}}
    and the clock edges after which Q stayed (|change| of qd)."""
    s = SEQ[cell.facts["kind"]]
    ramp = slew * SLEW_TO_RAMP
    times = sorted(k for k, _ in s["clk"] + s["d"])
    meas, want = [], []
    for n, (kind, inp, k, out_edge) in enumerate(s["edges"]):
        nxt = min([x for x in times if x > k] + [s["end"]])
        meas += edge_measures(f"e{n}", {"d": "dd", "clk": "cd"}[inp], k * GAP, ramp,
                              nxt * GAP - ramp / 2 - PS, out_edge == "rise")
        want += [f"e{n}_{x}" for x in ("d", "tr", "up", "inup")]
    for n, k in enumerate(s["still"]):
        nxt = min(x for x in times if x > k)
        meas += [f"meas tran s{n}_a FIND qd AT={(k * GAP - ramp / 2):.6e}",
                 f"meas tran s{n}_b FIND qd AT={(nxt * GAP - ramp / 2 - PS):.6e}",
                 f"let s{n}_c = s{n}_b - s{n}_a", f"echo RESULT s{n}_c $&s{n}_c"]
        want.append(f"s{n}_c")
    srcs = sources(cell.facts, [(k * GAP, b) for k, b in s["clk"]], [(k * GAP, b) for k, b in s["d"]],
                   s["d0"], ramp)
    got = run_deck(cell, deck(cell, corner, srcs, load, s["end"] * GAP, meas), folder, name, want)
    out = {}
    for n, (kind, inp, k, out_edge) in enumerate(s["edges"]):
        out.setdefault(kind, {})[out_edge] = {
            "delay": got[f"e{n}_d"], "transition": got[f"e{n}_tr"],
            "rise": got[f"e{n}_up"] > 0, "input_rise": got[f"e{n}_inup"] > 0, "swing": got[f"e{n}_up"]}
    still = [abs(got[f"s{n}_c"]) for n in range(len(s["still"]))]
    return out, still


def single_arc(cell, corner, slew, load, folder):
    """The 6.1 arc: one output rise and one fall, each from its own short history."""
    kind = cell.facts["kind"]
    ramp = slew * SLEW_TO_RAMP
    out = {}
    for out_edge, new in (("rise", 1), ("fall", 0)):
        if kind == "latch":    # transparent; D steps from the old value at GAP
            clk, d, d0, inp, t_ev = [], [(GAP, new)], 1 - new, "dd", GAP
        else:                  # the edge at GAP sets Q to the old value; D new; the edge at 2 GAP
            clk, d, d0, inp, t_ev = ([(GAP / 2, 0), (GAP, 1), (1.5 * GAP, 0), (2 * GAP, 1)],
                                     [(1.75 * GAP, new)], 1 - new, "cd", 2 * GAP)
        srcs = sources(cell.facts, clk, d, d0, ramp)
        meas = edge_measures("a", inp, t_ev, ramp, t_ev + GAP - PS, new == 1)
        got = run_deck(cell, deck(cell, corner, srcs, load, t_ev + GAP, meas), folder,
                       f"arc_{out_edge}", ["a_d", "a_tr"])
        out[out_edge] = {"delay": got["a_d"], "transition": got["a_tr"]}
    arc = "d_to_q" if kind == "latch" else "clk_to_q"
    return {"arc": arc, "transition_s": slew, "load_f": load, "edges": out}


def constraint_deck(cell, what, rise, x, slew):
    """The sources of one setup or hold run at separation x (as the
    characterisation's: benches/char.py) and its times."""
    dff = cell.facts["kind"] == "dff"
    new, old = (1, 0) if rise else (0, 1)
    start = old
    if dff:   # the edge at GAP sets Q; the tested edge is at 2 GAP
        tc, clk = 2 * GAP, [(0.5 * GAP, 0), (GAP, 1), (1.25 * GAP, 0), (2 * GAP, 1)]
        if what == "setup":   # Q old; D new x before the edge
            d = [(tc - x, new)]
        else:                 # Q new; D old long before the edge (taken), new x after it
            d, start = [(tc - GAP / 2, old), (tc + x, new)], new
    else:     # transparent from 0, closing at GAP
        tc, clk = GAP, [(GAP, 0)]
        d = [(tc - x, new)] if what == "setup" else [(tc + x, new)]
    # the latch's setup is timed from D (its D->Q), the rest from the clock edge
    t_in, inp = (tc - x, "dd") if (not dff and what == "setup") else (tc, "cd")
    return sources(cell.facts, clk, d, start, slew * SLEW_TO_RAMP), tc, t_in, inp


def constraint_step(cell, corner, what, rise, x, slew, load, folder, name, ref):
    """One run and its verdict under the characterisation's criteria
    (benches/char.py's docstring), every value read by meas. ref: the
    levels (lo: before, hi: the other level) and delay of the long-separation
    reference; None: this run is that reference."""
    dff = cell.facts["kind"] == "dff"
    ramp = slew * SLEW_TO_RAMP
    srcs, tc, t_in, inp = constraint_deck(cell, what, rise, x, slew)
    tstop = tc + GAP
    look = tc - ramp / 2 - PS if dff else PS      # Q's level before, and watched from here on
    meas = [f"meas tran lo FIND qd AT={look:.6e}", f"meas tran fin FIND qd AT={tstop - PS:.6e}",
            f"meas tran ia FIND {inp} AT={t_in - ramp / 2 - PS:.6e}",
            f"meas tran ib FIND {inp} AT={t_in + ramp / 2 + PS:.6e}", "let im = (ia + ib) / 2",
            f"meas tran tin WHEN {inp}=$&im TD={t_in - ramp / 2 - PS:.6e} CROSS=1",
            *[f"echo RESULT {k} $&{k}" for k in ("lo", "fin", "tin")]]
    if ref is None:
        lo = hi = None
        meas += ["let mid = (lo + fin) / 2",
                 f"meas tran tq WHEN qd=$&mid TD={look:.6e} CROSS=1", "echo RESULT tq $&tq"]
        got = run_deck(cell, deck(cell, corner, srcs, load, tstop, meas), folder, name,
                       ["lo", "fin", "tin", "tq"])
        return {"lo": got["lo"], "hi": got["fin"], "delay": got["tq"] - got["tin"]}
    lo, hi = ref["lo"], ref["hi"]
    up = hi > lo
    mid = (lo + hi) / 2
    if not dff and what == "hold":    # Q must not cross towards the new level at all
        meas += [f"meas tran ext {'MAX' if up else 'MIN'} qd FROM={look:.6e} TO={tstop:.6e}",
                 "echo RESULT ext $&ext"]
        got = run_deck(cell, deck(cell, corner, srcs, load, tstop, meas), folder, name,
                       ["fin", "ext"])
        keeps = ((got["fin"] - (lo + 0.2 * (hi - lo))) * (1 if up else -1) <= 0 and
                 (got["ext"] - mid) * (1 if up else -1) < 0)
        return {"x": x, "fin": got["fin"], "extreme": got["ext"], "passes": keeps}
    # Q ends beyond 80 % of the new level; then its one crossing of the middle and
    # the least it comes back after it
    end = lo + 0.8 * (hi - lo)
    meas += [f"let took = {'fin >= ' if up else 'fin <= '}{end:.6e}", "if took",
             f"meas tran tq WHEN qd={mid:.6e} TD={look:.6e} CROSS=1",
             f"meas tran back {'MIN' if up else 'MAX'} qd FROM=$&tq TO={tstop:.6e}",
             "echo RESULT tq $&tq", "echo RESULT back $&back", "end"]
    got = run_deck(cell, deck(cell, corner, srcs, load, tstop, meas), folder, name, ["fin"])
    if "tq" not in got:
        return {"x": x, "fin": got["fin"], "passes": False}
    once = (got["back"] - mid) * (1 if up else -1) >= -1e-6   # never back over the middle
    delay = got["tq"] - got["tin"]
    return {"x": x, "fin": got["fin"], "delay": delay,
            "passes": once and delay <= PUSHOUT * ref["delay"]}


def constraint(cell, corner, what, rise, value, slew, load, folder):
    """The Liberty value checked: passes at value + MARGIN, fails at value -
    RESOLUTION - MARGIN."""
    dff = cell.facts["kind"] == "dff"
    if dff or what == "setup":
        ref = constraint_step(cell, corner, what, rise, GAP / 2, slew, load, folder, "ref", None)
    else:   # the latch's hold: the levels of its held output, from a setup run the other way
        r = constraint_step(cell, corner, "setup", not rise, GAP / 2, slew, load, folder, "ref", None)
        ref = {"lo": r["hi"], "hi": r["lo"], "delay": r["delay"]}
    above = constraint_step(cell, corner, what, rise, value + MARGIN, slew, load, folder, "above", ref)
    below = constraint_step(cell, corner, what, rise, value - RESOLUTION - MARGIN, slew, load,
                            folder, "below", ref)
    return {"value": value, "reference": ref, "above": above, "below": below,
            "ok": above["passes"] and not below["passes"]}


def pins(cell, corner, slew, load, folder):
    """Capacitance of every input pin (the greatest over its edges), VB's, and
    the static power (the greatest over the states)."""
    p = PINS[cell.facts["kind"]]
    ramp = slew * SLEW_TO_RAMP
    ev = sorted([(k, "clk") for k, _ in p["clk"]] + [(k, "d") for k, _ in p["d"]])
    vb_at = (p["end"] + 0.5) * GAP     # VB steps 10 mV after the last input window
    tstop = (p["end"] + 1) * GAP
    meas, want, cuts = [], [], []
    for n, (k, inp) in enumerate(ev):
        if k < p["first"]:
            continue
        t_ev = k * GAP
        t0 = (t_ev + (ev[n - 1][0] * GAP if n else 0)) / 2
        t1 = (ev[n + 1][0] if n + 1 < len(ev) else p["end"]) * GAP - ramp / 2 - PS
        meas += [f"meas tran p{n} AVG i(viee) FROM={t1 - 10 * PS:.6e} TO={t1:.6e}", f"echo RESULT p{n} $&p{n}"]
        want.append(f"p{n}")
        for src, node in (("vdp", "dp"), ("vdn", "dn")) if inp == "d" else (("vcp", "cp"), ("vcn", "cn")):
            tag = f"{src}_{n}"
            meas += [f"meas tran {tag}_q INTEG i({src}) FROM={t0:.6e} TO={t1:.6e}",
                     f"meas tran {tag}_i0 FIND i({src}) AT={t0:.6e}",
                     f"meas tran {tag}_i1 FIND i({src}) AT={t1:.6e}",
                     f"meas tran {tag}_v0 FIND v({node}) AT={t0:.6e}",
                     f"meas tran {tag}_v1 FIND v({node}) AT={t1:.6e}",
                     f"let {tag}_c = -({tag}_q - {tag}_i0 * {t_ev - t0:.6e} - {tag}_i1 * {t1 - t_ev:.6e})"
                     f" / ({tag}_v1 - {tag}_v0)",
                     f"echo RESULT {tag}_c $&{tag}_c"]
            want.append(f"{tag}_c")
            cuts.append((src.upper()[1:], f"{tag}_c"))
    t0, t1 = p["end"] * GAP + PS, tstop - PS
    meas += [f"meas tran vb_q INTEG i(vvb) FROM={t0:.6e} TO={t1:.6e}",
             f"meas tran vb_i0 FIND i(vvb) AT={t0:.6e}", f"meas tran vb_i1 FIND i(vvb) AT={t1:.6e}",
             f"meas tran vb_v0 FIND v(vbx) AT={t0:.6e}", f"meas tran vb_v1 FIND v(vbx) AT={t1:.6e}",
             f"let vb_c = (vb_q - vb_i0 * {vb_at - t0:.6e} - vb_i1 * {t1 - vb_at:.6e}) / (vb_v1 - vb_v0)",
             "echo RESULT vb_c $&vb_c"]
    want.append("vb_c")
    srcs = sources(cell.facts, [(k * GAP, b) for k, b in p["clk"]], [(k * GAP, b) for k, b in p["d"]],
                   p["d0"], ramp)
    vb = f"VVB vb vbx PWL(0 0 {vb_at - 5 * PS:.6e} 0 {vb_at + 5 * PS:.6e} 0.01)"
    got = run_deck(cell, deck(cell, corner, srcs, load, tstop, meas, vb), folder, "pins", want)
    names = {"DP": "D_P", "DN": "D_N", "CP": "CLK_P", "CN": "CLK_N"}
    caps = {}
    for short, tag in cuts:
        caps.setdefault(names[short], []).append(got[tag])
    out = {pin: max(v) for pin, v in caps.items()}
    out["VB"] = got["vb_c"]
    power = [got[w] * abs(corner["vee"]) for w in want if w.startswith("p")]
    return {"capacitance": out, "edges": caps, "power_w": max(power), "power_states_w": power}


# the table points whose entries are checked (indices into the Liberty's index_1, index_2)
GRID = [(0, 0), (3, 1), (-1, -1)]
CONSTRAINT_LOAD_INDEX = 2      # setup and hold are characterised at this load (benches/char.py)
# the edge that takes D: the flip-flop's rising, the latch's closing (falling)
EDGE = {"dff": "rising", "latch": "falling"}


def given(cell, folder, corner):
    """What the checks need from agil_<corner>.lib: the table indices, and the
    setup and hold values with the transition and load they were taken at."""
    lib = liberty.read(pathlib.Path(folder) / f"agil_{corner}.lib")
    tmpl = liberty.templates(lib)
    slews, loads = (tmpl["delay_template"].values(k)[0] for k in ("index_1", "index_2"))
    out = {"grid": [(slews[i], loads[j], i % len(slews), j % len(loads)) for i, j in GRID],
           "at": (tmpl["constraint_template"].values("index_1")[0][0], loads[CONSTRAINT_LOAD_INDEX])}
    edge = EDGE[cell.facts["kind"]]
    for what in ("setup", "hold"):
        t = liberty.timing(lib, cell.facts["name"], "D_P", "CLK_P", f"{what}_{edge}")
        out[what] = {e: liberty.table(lib, t, f"{e}_constraint").values[0][0] * PS for e in ("rise", "fall")}
    out["grid"] = [(s * PS, l * FF, i, j) for s, l, i, j in out["grid"]]
    out["at"] = (out["at"][0] * PS, out["at"][1] * FF)
    return out


def jobs(cell, corners, out, liberty_dir):
    """(key, thunk) of every run."""
    out = pathlib.Path(out)
    for n, c in corners.items():
        g = given(cell, liberty_dir, n)
        slew_c, load_c = g["at"]
        for what in ("setup", "hold"):      # the longest first
            for edge_name in ("rise", "fall"):
                v = g[what][edge_name]
                yield (n, what, edge_name), lambda c=c, w=what, e=edge_name, v=v, \
                    f=out / n / f"{what}_{edge_name}": constraint(cell, c, w, e == "rise", v, slew_c,
                                                                  load_c, f)
        yield (n, "arc", None), lambda c=c, f=out / n / "arc": single_arc(cell, c, *OFF_GRID, f)
        for s, l, i, j in g["grid"]:
            yield (n, "grid", (i, j)), lambda c=c, s=s, l=l, f=out / n / f"grid{i}_{j}": \
                arcs_run(cell, c, s, l, f, "arcs")
        yield (n, "pins", None), lambda c=c, s=slew_c, l=load_c, f=out / n / "pins": pins(cell, c, s, l, f)


def run(args):
    cell = bench.open_cell(bench.from_pex(args))
    corners = bench.figure_corners(args.corner)
    todo = list(jobs(cell, corners, args.out, args.liberty))
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as ex:
        done = list(ex.map(lambda j: (j[0], j[1]()), todo))
    per = {n: {"grid": [], "constraints": {}} for n in corners}
    for (n, kind, key), r in done:
        if kind == "grid":
            arcs, still = r
            per[n]["grid"].append({"point": list(key), "arcs": arcs, "still_v": still})
        elif kind in ("setup", "hold"):
            per[n]["constraints"].setdefault(kind, {})[key] = r
        else:
            per[n][kind] = r
    return {"bench": "resim", "cell": cell.facts["name"], "netlist": str(cell.path),
            "liberty": str(args.liberty), "off_grid": list(OFF_GRID), "margin_s": MARGIN,
            "resolution_s": RESOLUTION, "corners": per}, bench.EXIT_PASS


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    bench.common_args(ap, "resim")
    ap.add_argument("--liberty", required=True, help="folder of the agil_<corner>.lib files to check")
    ap.add_argument("--pex", help="the extraction's pex.json: its netlist and device map")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time (default %(default)s)")
    return bench.main_wrapper(run, ap.parse_args(argv), "resim")


if __name__ == "__main__":
    sys.exit(main())
