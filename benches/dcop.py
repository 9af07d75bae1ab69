"""DC operating points of the latch bench in a given logic state.

A held state is not unique (the hold pair is bistable, and a plain .op with
.nodeset fell to the metastable point at the slow corner), so each state is
reached by continuation: one ngspice DC sweep of a control voltage s from 0
to 2. At s=0 the latch is transparent with D at the wanted output state q;
s 0..1 moves the clock to its wanted level, s 1..2 moves D to its wanted
level. The last point (s=2, every source at its stated level) is the
operating point used; it is checked to hold the wanted output state.
"""
import pathlib

from benches import bench, spice

STEPS = 40


def state_sources(clk, d, q):
    c = bench.CELL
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


def op_state(cell, corner, clk, d, q, folder, name, warn=False, currents=False, check_state=True):
    """The operating point with CLK high (clk=1) or low, D high (d=1) or low,
    and the outputs' state q (Q_P high when q=1). Returns ({vector: value}, log).
    check_state: the outputs must differ by half the stated swing the right way."""
    folder = pathlib.Path(folder)
    if clk and d != q:
        raise ValueError("a transparent latch has Q = D")
    hi, lo = bench.CELL["d_high"], bench.CELL["d_low"]
    qp, qn = (hi, lo) if q else (lo, hi)
    opts = (["warn=1"] if warn else []) + (["savecurrents"] if currents else [])
    extra = (f".nodeset v(qp)={qp} v(qn)={qn} v(q2p)={qp} v(q2n)={qn}\n"
             + (f".options {' '.join(opts)}" if opts else ""))
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    control = f"dc VS 0 2 {2 / STEPS}\nwrite {name}.raw"
    text = bench.deck(cell, corner, state_sources(clk, d, q), control, extra)
    log = bench.run_deck(cell, text, folder, name)
    data = spice.read_raw(raw)
    s = spice.vector(data, "v(s)", raw)
    if len(s) != STEPS + 1 or abs(s[-1] - 2) > 1e-9:
        raise spice.SimError(f"{raw}: sweep ended at s={s[-1]} after {len(s)} points")
    last = {k: v[-1] for k, v in data.items()}
    vqp, vqn = last["v(qp)"], last["v(qn)"]
    margin = (hi - lo) / 2
    if check_state and (vqp - vqn if q else vqn - vqp) < margin:
        raise spice.SimError(f"{raw}: not in state q={q} (Q_P {vqp:.3f} V, Q_N {vqn:.3f} V)")
    return last, log
