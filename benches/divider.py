"""Divide-by-2 bench of the flip-flop (specification 4.4, 4.6): the toggle
rate of C3 is found with Q_N fed back to D, as a frequency divider.

One transient a clock frequency f (time step at most T/100), the stated load
(benches/bench.py: X2's D on X1's Q) in place:
  clock: a differential sine at f whose peaks are the CLK interface levels
  (stimulus.divider_clock), CLK low at time 0, rising crossings at
  T/4 + jT;
  D_P on X1's Q_N and D_N on X1's Q_P through 0 V sources;
  start: a pull of 10 mS on Q_P towards the high level and on Q_N towards
  the low level, fading linearly to nothing over the first PULL_S, so that
  the held slave starts in a known state and the pull is gone long before
  the counted cycles.
Measured over COUNT_CYCLES clock cycles after SETTLE_CYCLES:
  the sign of v(Q_P) - v(Q_N) sampled once a clock period, SAMPLE_PHASE T
  after each rising crossing of the clock;
  the single-ended swing (largest minus least level) of Q_P and of Q_N in
  each output period (two clock periods from a rising crossing).
It divides (divides()) when every sample differs from the one before it and
every output period's swing of both outputs is at least the
specification's least single-ended swing (4.1).
"""
import math
import pathlib

from benches import bench, function, spice, stimulus
from readers import spec

SETTLE_CYCLES = 8
COUNT_CYCLES = 32          # even: whole output periods
SAMPLE_PHASE = 0.6
PULL_S = 20e-12
PULL_SIEMENS = 0.01


def sources(cell, freq):
    c = cell.facts
    hi, lo = c["d_high"], c["d_low"]
    fade = f"max(1-time/{PULL_S:.4g},0)"
    return "\n".join([
        stimulus.divider_clock(freq, c),
        "VDP dp qn 0",
        "VDN dn qp 0",
        f"BPULLP qp 0 I = {PULL_SIEMENS}*(v(qp)-({hi}))*{fade}",
        f"BPULLN qn 0 I = {PULL_SIEMENS}*(v(qn)-({lo}))*{fade}",
    ])


def transient(cell, corner, freq, folder, name="divider"):
    folder = pathlib.Path(folder)
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    T = 1.0 / freq
    tstop = (SETTLE_CYCLES + COUNT_CYCLES + 1) * T
    control = "\n".join([f"tran {T / 200:.4e} {tstop:.6e} 0 {T / 100:.4e}",
                         f"write {name}.raw v(qp) v(qn) v(cp) v(cn)"])
    text = bench.deck(cell, corner, sources(cell, freq), control)
    bench.run_deck(cell, text, folder, name)
    data = spice.read_raw(raw)
    t = spice.vector(data, "time", raw)
    if abs(t[-1] - tstop) > T / 100:
        raise spice.SimError(f"{raw}: ended at {t[-1]:.4e} s, not {tstop:.4e} s")
    return data


def measure(data, freq):
    """{'samples': [+1/-1 a clock period], 'swing_p'/'swing_n': [V an output
    period]} over the counted cycles."""
    T = 1.0 / freq
    t = spice.vector(data, "time")
    qp, qn = spice.vector(data, "v(qp)"), spice.vector(data, "v(qn)")
    rise = lambda j: T / 4 + j * T            # rising crossings of the sine clock
    first = SETTLE_CYCLES
    samples = []
    for j in range(first, first + COUNT_CYCLES):
        ts = rise(j) + SAMPLE_PHASE * T
        d = function.interp(t, qp, ts) - function.interp(t, qn, ts)
        samples.append(1 if d > 0 else -1)
    swing_p, swing_n = [], []
    for k in range(COUNT_CYCLES // 2):
        a, b = rise(first + 2 * k), rise(first + 2 * k + 2)
        idx = [i for i, x in enumerate(t) if a <= x <= b]
        if len(idx) < 20:
            raise spice.SimError(f"{len(idx)} time points in output period {k}: too coarse")
        swing_p.append(max(qp[i] for i in idx) - min(qp[i] for i in idx))
        swing_n.append(max(qn[i] for i in idx) - min(qn[i] for i in idx))
    return {"samples": samples, "swing_p": swing_p, "swing_n": swing_n}


def least_swing():
    return spec.section("4 figures")["swing_se"][0]


def divides(m, swing_min):
    """True when the output toggles every clock period over the counted
    cycles with at least swing_min on both outputs in every output period
    (inclusive: exactly swing_min passes)."""
    s = list(m.get("samples") or [])
    legs = [list(m.get(k) or []) for k in ("swing_p", "swing_n")]
    if len(s) < 2 or not all(legs):          # both outputs measured
        return False
    sw = legs[0] + legs[1]
    # a swing that is not a finite number (NaN would slip through min()) never passes
    if not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) for x in sw):
        return False
    alternates = all(x in (1, -1) for x in s) and all(a != b for a, b in zip(s, s[1:]))
    return alternates and min(sw) >= swing_min


def check(cell, corner, freq, folder):
    """One bisection step: the measure and its verdict."""
    m = measure(transient(cell, corner, freq, folder), freq)
    swing_min = least_swing()
    return {"freq_hz": freq, "pass": divides(m, swing_min), "swing_min_v": swing_min,
            "least_swing_v": min(m["swing_p"] + m["swing_n"]),
            "toggles": sum(a != b for a, b in zip(m["samples"], m["samples"][1:])),
            "samples": m["samples"]}
