"""Gain bench of the Gilbert gain cell (specification 4.7).

python3 -m benches.gain [--cell C] [--netlist N] [--names M] [--out D] [--corner C]...
At each figure corner, on the netlist given (the sign-off's: the extracted
one), with the stated load (benches/bench.py):
- the quiescent point: both inputs at the middle of the IN levels, one
  ngspice operating point with .options savecurrents: I_B and I_E, the
  collector currents of the outer and inner tails (facts outer_tail,
  inner_tail), and the DC emitter current of each outer-pair HBT (facts
  inputs), the I_E of V_T/I_E in 4.7's corrected formula;
- the small-signal gain in the same deck: an AC analysis from 100 MHz to
  1 THz, 50 points a decade, the inputs driven +-0.5 V in antiphase (1 V
  differential); gain = |v(OUT_P) - v(OUT_N)|, read at spec.yaml's
  gain_freq (1 GHz; a point of the sweep, else the bench cannot run); the
  3 dB bandwidth is the first frequency above it where the gain falls to
  that gain / sqrt(2), interpolated on log f
  between the two points around it (none in the sweep: not bracketed, no
  value);
- the resistors as drawn: each of the loads and emitter resistors (facts
  loads, emitter_resistors) as this netlist writes it (the extracted one:
  w and l from the layout), in a deck of its own at the same corner, 1 mV
  across it: R = 1 mV / its current;
- the model's emitter resistance of each outer-pair HBT at the corner
  (readers/kit.hbt_emitter_resistance, from the kit's model text).
Writes D/gain.json; exit 0 measured, 2 could not run. checks/figures.py
judges (I_E = I_B, the formula, gain, bandwidth).
"""
import argparse
import math
import pathlib
import sys

from benches import bench, spice
from readers import kit, spec

F_START, F_STOP, PER_DECADE = 1e8, 1e12, 50
R_PROBE = 1e-3   # V across a resistor alone
K_B, Q_E = 1.380649e-23, 1.602176634e-19


def ac_points(path):
    """[(f, gain)] from ngspice's wrdata file (frequency, value per line)."""
    rows = []
    for n, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        w = line.split()
        if not w:
            continue
        try:
            rows.append((float(w[0]), float(w[1])))
        except (ValueError, IndexError):
            raise spice.SimError(f"{path}:{n}: unreadable '{line}'")
    want = PER_DECADE * round(math.log10(F_STOP / F_START)) + 1
    if len(rows) != want:
        raise spice.SimError(f"{path}: {len(rows)} points, expected {want}")
    return rows


def at(rows, f):
    """The gain at the sweep point f (it must be one)."""
    for x, g in rows:
        if abs(x - f) <= 1e-6 * f:
            return g
    raise spice.SimError(f"no sweep point at {f:g} Hz")


def f_gain():
    """4.7's frequency of the gain (spec.yaml "4 figures".gilbert.gain_freq)."""
    return float(spec.section("4 figures")["gilbert"]["gain_freq"])


def bandwidth(rows, g0, f0):
    """(f_3dB, bracketed): the first f above f0 with gain below g0/sqrt(2),
    interpolated on log f; (None, False) when the sweep never falls so far."""
    edge = g0 / math.sqrt(2)
    above = [(f, g) for f, g in rows if f >= f0]
    for (fa, ga), (fb, gb) in zip(above, above[1:]):
        if ga >= edge > gb:
            t = (ga - edge) / (ga - gb)
            return math.exp(math.log(fa) + t * (math.log(fb) - math.log(fa))), True
    return None, False


def resistances(cell, corner, names, folder):
    """{schematic name: ohm} of resistors as this netlist draws them, alone at the corner."""
    lines, probes = [], {}
    for k, name in enumerate(names):
        _inst, model, params = cell.resistor(name)
        kv = " ".join(f"{p}={v}" for p, v in params.items())
        lines += [f"VR{k} r{k} 0 {R_PROBE}", f"XR{k} r{k} 0 vee {model} {kv}"]
        probes[name] = f"i(vr{k})"
    text = "\n".join([
        f"* agil resistor values: {', '.join(names)} of {cell.path.name}",
        spice.corner_lines(corner), f"VEE vee 0 {corner['vee']}", *lines,
        ".control", "set num_threads=1", "set filetype=ascii", "op",
        f"write res.raw {' '.join(probes.values())}", "print mean(v(vee))", ".endc", ".end", ""])
    folder = pathlib.Path(folder)
    (folder / "res.raw").unlink(missing_ok=True)
    spice.run(text, folder, "res")
    data = spice.read_raw(folder / "res.raw")
    # the source's current flows into its + node: out of the resistor
    return {n: R_PROBE / -spice.vector(data, v)[0] for n, v in probes.items()}


def measure(cell, corner, folder):
    f = cell.facts
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    mid = (f["in_high"] + f["in_low"]) / 2
    sources = f"VDP dp 0 DC {mid} AC 0.5\nVDN dn 0 DC {mid} AC -0.5"
    tails = {t: cell.hbt(t) for t in (f["outer_tail"], f["inner_tail"])}
    inputs = {q: cell.hbt(q) for q in f["inputs"]}
    control = "\n".join(["op", "write op.raw",
                         f"ac dec {PER_DECADE} {F_START:g} {F_STOP:g}",
                         "let g = mag(v(qp) - v(qn))", "wrdata ac.txt g",
                         "setplot op1"])   # the deck's rail print reads the operating point
    for name in ("op.raw", "ac.txt"):
        (folder / name).unlink(missing_ok=True)
    bench.run_deck(cell, bench.deck(cell, corner, sources, control, ".options savecurrents"), folder, "gain")
    op = spice.read_raw(folder / "op.raw")
    cur = {t: spice.vector(op, cell.ic_vector(h))[0] for t, h in tails.items()}
    ie = {q: abs(spice.vector(op, cell.ic_vector(h).replace("[ic]", "[ie]"))[0]) for q, h in inputs.items()}
    rows = ac_points(folder / "ac.txt")
    g1 = at(rows, f_gain())
    bw, bracketed = bandwidth(rows, g1, f_gain())
    res = resistances(cell, corner, f["loads"] + f["emitter_resistors"], folder)
    t = corner["temp"] + 273.15
    return {"gain": g1, "gain_db": 20 * math.log10(g1), "bw_hz": bw, "bracketed": bracketed,
            "i_b": cur[f["outer_tail"]], "i_e": cur[f["inner_tail"]], "ie_inputs": ie,
            "v_t": K_B * t / Q_E,
            "re_model": {q: kit.hbt_emitter_resistance(corner["hbt"], h["nx"], corner["temp"])
                         for q, h in inputs.items()},
            "r_load": {n: res[n] for n in f["loads"]},
            "r_emitter": {n: res[n] for n in f["emitter_resistors"]}}


def run(args):
    cell = bench.open_cell(args)
    if cell.facts["kind"] != "gain":
        raise ValueError(f"{cell.facts['name']} is not a gain cell")
    corners = bench.figure_corners(args.corner)
    out = pathlib.Path(args.out)
    per = dict(bench.parallel(lambda it: (it[0], measure(cell, it[1], out / it[0])), corners.items()))
    return {"bench": "gain", "netlist": str(cell.path), "form": cell.form, "cell": cell.facts["name"],
            "load": cell.facts["load"], "f_gain_hz": f_gain(), "corners": per}, bench.EXIT_PASS


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    bench.common_args(ap, "gain")
    return bench.main_wrapper(run, ap.parse_args(argv), "gain")


if __name__ == "__main__":
    sys.exit(main())
