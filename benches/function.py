"""Function bench (specification 4.3): PRBS-7 through the cell, sampled,
and the cell's Verilog model run by iverilog on the same stimulus.

python3 -m benches.function [--cell C] [--netlist N] [--names M] [--out D] [--corner C]... [--freq F]
Writes D/function.json with both bit sequences per corner (the gate is
checks/figures.judge_function; for the flip-flop also the C++ model
compare, checks/dffmodel.py, which reads the samples and their periods);
exit 0 measured, 2 could not run.
Default corners: typical and slow (spec.yaml figure corners).
--freq defaults to the bench's stated test rate, 10 GHz (benches/bench.py).
Stimulus and sample instants: benches/stimulus.py. Sampled value: 1 when
v(Q_P) > v(Q_N) at the sample instant (linear interpolation of the
transient, time step at most T/50); load as in benches/bench.py.
"""
import argparse
import pathlib
import sys

from benches import bench, spice, stimulus
from readers import spec

MODEL = bench.ROOT / "cells" / "cml_latch" / "cml_latch.v"


def model_of(cell):
    return bench.cell_dir(cell.facts["name"]) / f"{cell.facts['name']}.v"


def prbs_bits():
    p = spec.section("4 figures")["prbs"]
    if p["order"] != 7:
        raise spec.SpecError(f"PRBS order {p['order']}: only PRBS-7 is generated")
    return stimulus.prbs7(p["bits"], p["seed"])


def interp(ts, vs, t):
    """Linear interpolation of a waveform at t (inside its time range)."""
    if not ts or t < ts[0] or t > ts[-1]:
        raise spice.SimError(f"sample at {t:.4e} s outside the simulated time")
    lo, hi = 0, len(ts) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if ts[mid] <= t:
            lo = mid
        else:
            hi = mid
    if ts[hi] == ts[lo]:
        return vs[lo]
    return vs[lo] + (vs[hi] - vs[lo]) * (t - ts[lo]) / (ts[hi] - ts[lo])


def transient(cell, corner, stim, folder, name, save, tmax=None):
    """Run the bench with the stimulus' sources; returns the raw vectors.
    tmax: the largest time step (default a fifth of the input edge)."""
    folder = pathlib.Path(folder)
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    tstep = stim.period / 200
    tmax = tmax or stim.edge / 5
    control = "\n".join([f"tran {tstep:.4e} {stim.tstop:.6e} 0 {tmax:.4e}",
                         f"write {name}.raw {' '.join(save)}"])
    text = bench.deck(cell, corner, stim.spice_sources(cell.facts), control, getattr(stim, "extra", ""))
    bench.run_deck(cell, text, folder, name)
    data = spice.read_raw(raw)
    t = spice.vector(data, "time", raw)
    if abs(t[-1] - stim.tstop) > stim.period / 100:
        raise spice.SimError(f"{raw}: ended at {t[-1]:.4e} s, not {stim.tstop:.4e} s")
    return data


def check(cell, corner, freq, folder, bits=None):
    """The function check at one corner and clock frequency -> judge dict."""
    folder = pathlib.Path(folder)
    dff = cell.facts["kind"] == "dff"
    make = {"dff": stimulus.prbs_stimulus_dff, "gain": stimulus.prbs_stimulus_gain}.get(
        cell.facts["kind"], stimulus.prbs_stimulus)
    stim = make(freq, bits or prbs_bits())
    ref = stimulus.reference_bits(stim, model_of(cell), folder, cell.facts["name"])
    data = transient(cell, corner, stim, folder, "function", ["v(qp)", "v(qn)"])
    t, qp, qn = data["time"], spice.vector(data, "v(qp)"), spice.vector(data, "v(qn)")
    diffs = [interp(t, qp, ts) - interp(t, qn, ts) for ts, _ in stim.samples]
    got = [1 if d > 0 else 0 for d in diffs]
    out = {"freq": freq, "bits": len(stim.bits), "reference": ref, "measured": got,
           "equal": equal(ref, got), "min_margin_v": min(abs(d) for d in diffs),
           "sample_times_s": [ts for ts, _ in stim.samples]}
    if dff:
        out.update(periods=stim.periods, latency=stimulus.DFF_LATENCY,
                   sample_phase=stimulus.DFF_SAMPLE_PHASE)
    return out


def equal(ref, got):
    """The measured bits are the model's, every one of them (the toggle
    bisection's criterion; the gate itself is checks/figures.judge_function)."""
    return bool(ref) and list(ref) == list(got)


def run(args):
    cell = bench.open_cell(args)
    corners = bench.figure_corners(args.corner)
    out = pathlib.Path(args.out)
    per = dict(bench.parallel(lambda it: (it[0], check(cell, it[1], args.freq, out / it[0])),
                              corners.items()))
    return {"bench": "function", "netlist": str(cell.path), "form": cell.form,
            "freq": args.freq, "load": cell.facts["load"], "cell": cell.facts["name"],
            "corners": per}, bench.EXIT_PASS


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    bench.common_args(ap, "function")
    ap.add_argument("--freq", type=float,
                    help="clock frequency in Hz (default: the cell's stated test rate)")
    args = ap.parse_args(argv)
    args.freq = args.freq or bench.facts(args.cell)["test_rate"]
    return bench.main_wrapper(run, args, "function")


if __name__ == "__main__":
    sys.exit(main())
