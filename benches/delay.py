"""CLK->Q and D->Q bench (specification 4.5, 4.6).

python3 -m benches.delay [--cell C] [--netlist N] [--out D] [--corner C]...
One transient a corner (time step at most 0.25 ps), stated load
(benches/bench.py), input edges of 10 ps (0-100 %, linear), events 100 ps
apart. The latch:
  CLK high from 0 (transparent), D high;
  D falls at 100 ps, rises at 200 ps           -> D->Q, Q fall and rise;
  CLK falls at 300 ps, D falls at 350 ps, CLK rises at 400 ps -> CLK->Q, Q fall;
  CLK falls at 500 ps, D rises at 550 ps, CLK rises at 600 ps -> CLK->Q, Q rise.
The flip-flop (CLK->Q on both output edges; Q moves only on a rising edge):
  CLK high from 0, D low; CLK falls at 50 ps, rises at 100 ps (Q set low);
  CLK falls at 150 ps, D rises at 175 ps, CLK rises at 200 ps -> Q rise;
  CLK falls at 250 ps, D falls at 275 ps, CLK rises at 300 ps -> Q fall;
  CLK falls at 350 ps; the run ends at 400 ps.
Delay = time of the 50 % crossing of v(Q_P)-v(Q_N) minus that of the
input's differential (D_P-D_N or CLK_P-CLK_N), both found on the simulated
waveforms. Writes D/delay.json with both edges of both arcs a corner (the
figures are checks/figures.judge_delays: the largest edge, judged at slow);
exit 0 measured, 2 could not run.
"""
import argparse
import pathlib
import sys

from benches import bench, function, spice, stimulus

STEP = 100e-12
EDGE = 10e-12
TMAX = 0.25e-12   # largest time step: delays within about 0.01 ps of a 0.1 ps run
CLK = [(3 * STEP, 0), (4 * STEP, 1), (5 * STEP, 0), (6 * STEP, 1)]
D = [(1 * STEP, 0), (2 * STEP, 1), (3.5 * STEP, 0), (5.5 * STEP, 1)]
# (kind, Q edge, input, trigger time, end of the window)
ARCS = [("d_to_q", "fall", "d", 1 * STEP, 2 * STEP),
        ("d_to_q", "rise", "d", 2 * STEP, 3 * STEP),
        ("clk_to_q", "fall", "clk", 4 * STEP, 5 * STEP),
        ("clk_to_q", "rise", "clk", 6 * STEP, 7 * STEP)]
DFF_CLK = [(0.5 * STEP, 0), (1 * STEP, 1), (1.5 * STEP, 0), (2 * STEP, 1), (2.5 * STEP, 0),
           (3 * STEP, 1), (3.5 * STEP, 0)]
DFF_D = [(1.75 * STEP, 1), (2.75 * STEP, 0)]
DFF_ARCS = [("clk_to_q", "rise", "clk", 2 * STEP, 3 * STEP),
            ("clk_to_q", "fall", "clk", 3 * STEP, 4 * STEP)]


def crossings(ts, vs, t0, t1, rising):
    """Times in [t0, t1] where vs crosses 0 upward (rising) or downward."""
    out = []
    for i in range(1, len(ts)):
        if ts[i] < t0 or ts[i - 1] > t1:
            continue
        a, b = vs[i - 1], vs[i]
        if (a < 0 <= b) if rising else (a > 0 >= b):
            t = ts[i - 1] + (ts[i] - ts[i - 1]) * (0 - a) / (b - a)
            if t0 <= t <= t1:
                out.append(t)
    return out


def measure(data, arcs=ARCS):
    """{kind: {edge: seconds or None}} and notes on what was not found."""
    t = spice.vector(data, "time")
    diff = lambda p, n: [a - b for a, b in zip(spice.vector(data, p), spice.vector(data, n))]
    q, d, c = diff("v(qp)", "v(qn)"), diff("v(dp)", "v(dn)"), diff("v(cp)", "v(cn)")
    inputs = {"d": d, "clk": c}
    out, notes = {kind: {} for kind, *_ in arcs}, []
    for kind, edge, inp, t_ev, t_end in arcs:
        rising_in = inp == "d" and edge == "rise" or inp == "clk"
        trig = crossings(t, inputs[inp], t_ev - STEP / 2, t_ev + STEP / 2, rising_in)
        # from the input's previous event on (for CLK: the clock fall, so a
        # latch that lets D through while holding shows two crossings)
        targ = crossings(t, q, t_ev - STEP, t_end, edge == "rise")
        if len(trig) != 1 or len(targ) != 1 or targ[0] < trig[0]:
            out[kind][edge] = None
            notes.append(f"{kind} {edge}: {len(trig)} input and {len(targ)} output crossings")
            continue
        out[kind][edge] = targ[0] - trig[0]
    return out, notes


def run_corner(cell, corner, folder):
    if cell.facts["kind"] == "dff":
        stim, arcs = stimulus.Stimulus(STEP, EDGE, DFF_CLK, DFF_D, 0, [], 4 * STEP), DFF_ARCS
    else:
        stim, arcs = stimulus.Stimulus(STEP, EDGE, CLK, D, 1, [], 7 * STEP), ARCS
    data = function.transient(cell, corner, stim, folder, "delay",
                              ["v(qp)", "v(qn)", "v(dp)", "v(dn)", "v(cp)", "v(cn)"], TMAX)
    return measure(data, arcs)


def run(args):
    cell = bench.open_cell(args)
    corners = bench.figure_corners(args.corner)
    delays, notes = {}, {}
    for n, c in corners.items():
        delays[n], notes[n] = run_corner(cell, c, pathlib.Path(args.out) / n)
    return {"bench": "delay", "netlist": str(cell.path), "form": cell.form,
            "load": cell.facts["load"], "cell": cell.facts["name"],
            "edge_s": EDGE, "delays_s": delays, "notes": notes}, bench.EXIT_PASS


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    bench.common_args(ap, "delay")
    return bench.main_wrapper(run, ap.parse_args(argv), "delay")


if __name__ == "__main__":
    sys.exit(main())
