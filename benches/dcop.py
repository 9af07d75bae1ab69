"""DC operating points of the cell bench in a given logic state.

The latch (op_state):
A held state is not unique (the hold pair is bistable, and a plain .op with
.nodeset fell to the metastable point at the slow corner), so each state is
reached by continuation: one ngspice DC sweep of a control voltage s from 0
to 2. At s=0 the latch is transparent with D at the wanted output state q;
s 0..1 moves the clock to its wanted level, s 1..2 moves D to its wanted
level. The last point (s=2, every source at its stated level) is the
operating point used; it is checked to hold the wanted output state (held,
below).

The flip-flop (op_state_dff): at any clock level one of its latches holds,
so no start point is determined by its sources alone. Its sweep of s from 0
to 3 starts with CLK low (the master transparent, D at the state's start
value) and a pull of 10 mS on each output of both instances towards the
state's Q, which picks the held slave's state; s 0..1 fades the pull to
nothing (the slave keeps its state by itself), s 1..2 moves the clock to
its wanted level, s 2..3 moves D to its wanted level. The last point has no
pull and every source at its stated level; it is checked to hold the wanted
Q and master output QM (the master's output found through the device map as
Q2M's and Q1M's collectors).

The gain cell (op_state_gain): one DC sweep of s from 0 to 1 moving both
inputs from the middle of the IN levels (its quiescent point) to the
state's levels; the last point is checked to hold OUT = IN (a buffer on
the sign). Its states are IN high and IN low.

Held: an output pair holds its wanted state when P - N (N - P for the low
state) is at least the least single-ended swing of specification 4.1
(spec.yaml "4 figures".swing_se[0]; exactly that passes): in a resolved state
one output is high and the other low, so P - N is each output's swing. A
metastable point (P = N), one the wrong way or a missing or non-numeric
voltage fails (spice.SimError naming the output and its state).
"""
import math
import pathlib

from benches import bench, spice
from readers import spec

STEPS = 40

# The logic states of the DC proof (checks/dcproof.py) and of benches/currents.py.
# The latch's (clk, d, q): CLK high with D = Q high or low; CLK low with D
# high or low and the held Q high or low.
STATES = [(1, 1, 1), (1, 0, 0), (0, 1, 1), (0, 1, 0), (0, 0, 1), (0, 0, 0)]
# the flip-flop's (clk, d, qm, q): CLK high (slave transparent, Q = QM) with D
# and the held QM either way; CLK low (master transparent, QM = D) with D and
# the held Q either way
DFF_STATES = [(1, d, qm, qm) for d in (1, 0) for qm in (1, 0)] + \
             [(0, d, d, q) for d in (1, 0) for q in (1, 0)]


# the gain cell's (in,): IN high (IN_P above IN_N) and IN low, the levels of
# its interface; a buffer on the sign, so OUT follows IN (the Verilog model)
GAIN_STATES = [(1,), (0,)]


def states_of(cell):
    return states_of_kind(cell.facts["kind"])


def states_of_kind(kind):
    """The logic states of a cell of this kind (bench.FACTS "kind")."""
    if kind not in ("latch", "dff", "gain"):
        raise ValueError(f"no logic states known for a cell of kind {kind!r}")
    return {"dff": DFF_STATES, "gain": GAIN_STATES}.get(kind, STATES)


def state_label(*state):
    """(clk, d, q) of the latch, (clk, d, qm, q) of the flip-flop or (in,) of the gain cell."""
    hl = lambda v: "high" if v else "low"
    names = {1: ("IN",), 3: ("CLK", "D", "Q")}.get(len(state), ("CLK", "D", "QM", "Q"))
    return ", ".join(f"{n} {hl(v)}" for n, v in zip(names, state))


def state_name(state):
    """A state's run name (its ngspice files), e.g. clk1_d1_q1, clk0_d1_qm1_q0 or in1."""
    keys = {1: ("in",), 4: ("clk", "d", "qm", "q")}.get(len(state), ("clk", "d", "q"))
    return "_".join(f"{k}{v}" for k, v in zip(keys, state))


def state_sources(clk, d, q, c=bench.CELL):
    hi, lo = c["d_high"], c["d_low"]
    ch, cl = c["clk_high"], c["clk_low"]
    q0p, q0n = (hi, lo) if q else (lo, hi)        # D at s=0: the output state
    dtp, dtn = (hi, lo) if d else (lo, hi)        # D at s=2
    ctp, ctn = (ch, cl) if clk else (cl, ch)      # clock at s>=1
    return "\n".join([
        "VS s 0 0",
        f"BCP cp 0 V = {ch} + ({ctp} - ({ch}))*min(v(s),1)",
        f"BCN cn 0 V = {cl} + ({ctn} - ({cl}))*min(v(s),1)",
        f"BDP dp 0 V = {q0p} + ({dtp} - ({q0p}))*max(v(s)-1,0)",
        f"BDN dn 0 V = {q0n} + ({dtn} - ({q0n}))*max(v(s)-1,0)",
    ])


def not_held(label, want, vp, vn):
    """None when the pair label (P at vp, N at vn) holds state want (1: P
    high) as the module docstring says; else why not."""
    least = spec.section("4 figures")["swing_se"][0]
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in (vp, vn)):
        return f"not in state {label}={want}: no voltage of {label} ({label}_P {vp}, {label}_N {vn})"
    diff, how = (vp - vn, "P - N") if want else (vn - vp, "N - P")
    if diff >= least:
        return None
    return (f"not in state {label}={want} ({label}_P {vp:.4f} V, {label}_N {vn:.4f} V: "
            f"{how} {diff:.4f} V, less than the least swing of 4.1, {least} V)")


def options(warn, currents):
    opts = (["warn=1"] if warn else []) + (["savecurrents"] if currents else [])
    return f".options {' '.join(opts)}" if opts else ""


def sweep(cell, corner, sources, extra, folder, name, end, steps):
    """One DC sweep of s from 0 to end in `steps` steps; (the vectors at its
    last point, the log, the raw file). A sweep that stopped short raises."""
    raw = pathlib.Path(folder) / f"{name}.raw"
    raw.unlink(missing_ok=True)
    control = f"dc VS 0 {end} {end / steps}\nwrite {name}.raw"
    log = bench.run_deck(cell, bench.deck(cell, corner, sources, control, extra), folder, name)
    data = spice.read_raw(raw)
    s = spice.vector(data, "v(s)", raw)
    if len(s) != steps + 1 or abs(s[-1] - end) > 1e-9:
        raise spice.SimError(f"{raw}: sweep ended at s={s[-1]} after {len(s)} points")
    return {k: v[-1] for k, v in data.items()}, log, raw


def op_state(cell, corner, clk, d, q, folder, name, warn=False, currents=False, check_state=True):
    """The operating point with CLK high (clk=1) or low, D high (d=1) or low,
    and the outputs' state q (Q_P high when q=1). Returns ({vector: value}, log).
    check_state: the outputs must hold q (not_held)."""
    if clk and d != q:
        raise ValueError("a transparent latch has Q = D")
    hi, lo = cell.facts["d_high"], cell.facts["d_low"]
    qp, qn = (hi, lo) if q else (lo, hi)
    extra = f".nodeset v(qp)={qp} v(qn)={qn} v(q2p)={qp} v(q2n)={qn}\n" + options(warn, currents)
    last, log, raw = sweep(cell, corner, state_sources(clk, d, q, cell.facts), extra,
                           folder, name, 2, STEPS)
    why = check_state and not_held("Q", q, last.get("v(qp)"), last.get("v(qn)"))
    if why:
        raise spice.SimError(f"{raw}: {why}")
    return last, log


DFF_STEPS = 60
PULL_SIEMENS = 0.01


def dff_state_sources(c, clk, d, qm, q):
    """Sources of the flip-flop's sweep (module docstring) ending in CLK clk,
    D d, master output qm and output q (1 high, 0 low)."""
    hi, lo = c["d_high"], c["d_low"]
    ch, cl = c["clk_high"], c["clk_low"]
    start = qm if clk else q                      # D at s=0: the master agrees with the slave
    d0p, d0n = (hi, lo) if start else (lo, hi)
    dtp, dtn = (hi, lo) if d else (lo, hi)
    ctp, ctn = (ch, cl) if clk else (cl, ch)
    qp, qn = (hi, lo) if q else (lo, hi)
    fade = "max(1-v(s),0)"
    lines = [
        "VS s 0 0",
        f"BCP cp 0 V = {cl} + ({ctp} - ({cl}))*min(max(v(s)-1,0),1)",
        f"BCN cn 0 V = {ch} + ({ctn} - ({ch}))*min(max(v(s)-1,0),1)",
        f"BDP dp 0 V = {d0p} + ({dtp} - ({d0p}))*min(max(v(s)-2,0),1)",
        f"BDN dn 0 V = {d0n} + ({dtn} - ({d0n}))*min(max(v(s)-2,0),1)",
    ]
    for node, level in (("qp", qp), ("qn", qn), ("q2p", qp), ("q2n", qn)):
        lines.append(f"BPULL{node.upper()} {node} 0 I = {PULL_SIEMENS}*(v({node})-({level}))*{fade}")
    return "\n".join(lines)


def op_state_dff(cell, corner, clk, d, qm, q, folder, name, warn=False, currents=False,
                 check_state=True):
    """The flip-flop's operating point with CLK clk, D d, master output qm and
    output q. A transparent slave (CLK high) has q = qm; a transparent master
    (CLK low) has qm = d. Returns ({vector: value}, log)."""
    if clk and q != qm:
        raise ValueError("a transparent slave has Q = QM")
    if not clk and qm != d:
        raise ValueError("a transparent master has QM = D")
    last, log, raw = sweep(cell, corner, dff_state_sources(cell.facts, clk, d, qm, q),
                           options(warn, currents), folder, name, 3, DFF_STEPS)
    if check_state:
        for label, want, (pos, neg) in (("Q", q, ("Q_P", "Q_N")),
                                        ("QM", qm, (("Q2M", "c"), ("Q1M", "c")))):
            vp = last.get(cell.node_vector(cell.node(pos), "x1", bench.DUT_NODES).lower())
            vn = last.get(cell.node_vector(cell.node(neg), "x1", bench.DUT_NODES).lower())
            why = not_held(label, want, vp, vn)
            if why:
                raise spice.SimError(f"{raw}: {why}")
    return last, log


def gain_state_sources(c, inp):
    """The gain cell's sweep: both inputs from the middle of their levels
    (s = 0, the quiescent point) to the state's levels (s = 1)."""
    hi, lo = c["in_high"], c["in_low"]
    mid = (hi + lo) / 2
    p, n = (hi, lo) if inp else (lo, hi)
    return "\n".join(["VS s 0 0",
                      f"BDP dp 0 V = {mid} + ({p} - ({mid}))*v(s)",
                      f"BDN dn 0 V = {mid} + ({n} - ({mid}))*v(s)"])


def op_state_gain(cell, corner, inp, folder, name, warn=False, currents=False, check_state=True):
    """The gain cell's operating point with IN high (inp=1) or low, reached by
    a DC sweep from its quiescent point. Returns ({vector: value}, log).
    check_state: OUT must hold inp (not_held: a buffer on the sign)."""
    last, log, raw = sweep(cell, corner, gain_state_sources(cell.facts, inp), options(warn, currents),
                           folder, name, 1, STEPS)
    why = check_state and not_held("OUT", inp, last.get("v(qp)"), last.get("v(qn)"))
    if why:
        raise spice.SimError(f"{raw}: {why}")
    return last, log


def op_of(state):
    """The operating-point function of a state of any kind (its length tells the kind)."""
    return {1: op_state_gain, 4: op_state_dff}.get(len(state), op_state)
