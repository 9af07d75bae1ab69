"""C3's function check against the bit-level C++ model (specification 4.3:
"for C3 the sampled sequence is compared with a bit-level C++ model").

The function bench (benches/function.py) samples the flip-flop's output once
a clock period and writes each sample with its period index and time. This
judge writes those samples to a file and runs `agil dff-model` (model/ in
the C++ tree: its own PRBS-7 generator and a flip-flop of LATENCY periods;
it reads no Verilog) on the specification's PRBS (order, length, seed), and
passes a corner only when the model says every sample is equal. Before
that, every sample must lie inside the clock period it is labelled with
(after that period's rising edge at jT, before the next), so that a bench
that samples in another period than it says cannot pass.
"""
import pathlib
import subprocess

from readers import spec

ROOT = pathlib.Path(__file__).resolve().parent.parent
AGIL = ROOT / "build" / "bin" / "agil"
LATENCY = 1   # the cell's: Q in clock period j shows the bit D held in period j - 1


def row(name, ok, reason=""):
    return {"name": name, "verdict": "pass" if ok else "fail", "reason": reason}


def sample_problems(r):
    """Why the samples of one corner can't be compared, or []."""
    periods, got, times = r.get("periods"), r.get("measured"), r.get("sample_times_s")
    freq = r.get("freq")
    if not periods or not got or not times or not freq:
        return ["no periods, samples, sample times or clock frequency"]
    if not (len(periods) == len(got) == len(times)):
        return [f"{len(periods)} periods, {len(got)} samples, {len(times)} times"]
    T = 1.0 / float(freq)
    bad = [j for j, t in zip(periods, times) if not (j * T < float(t) < (j + 1) * T)]
    if bad:
        return [f"{len(bad)} samples lie outside the period they are labelled with (first: period {bad[0]})"]
    if any(b not in (0, 1) for b in got):
        return ["a sample is not 0/1"]
    return []


def compare(r, folder, agil=AGIL, prbs=None, latency=LATENCY):
    """(pass, reason) for one corner's function result r."""
    prbs = prbs or spec.section("4 figures")["prbs"]
    problems = sample_problems(r)
    if problems:
        return False, "; ".join(problems)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    measured = folder / "measured.txt"
    measured.write_text("# period sample (sign of v(Q_P) - v(Q_N))\n" +
                        "".join(f"{j} {b}\n" for j, b in zip(r["periods"], r["measured"])))
    if not pathlib.Path(agil).is_file():
        return False, f"could not run: {agil} is missing"
    cmd = [str(agil), "dff-model", "--order", str(prbs["order"]), "--bits", str(prbs["bits"]),
           "--seed", str(prbs["seed"]), "--latency", str(latency), "--measured", str(measured)]
    p = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "agil.txt").write_text(" ".join(cmd) + "\n" + p.stdout)
    out = p.stdout.strip().splitlines()
    last = out[-1] if out else ""
    if p.returncode == 0 and last.startswith("compare ") and " 0 differ" in last:
        return True, ""
    if p.returncode == 1 and last.startswith("compare "):
        return False, f"the C++ model differs: {last}"
    return False, f"could not run: agil dff-model exited {p.returncode}: {last}"


def judge(function_json, corners, folder, agil=AGIL):
    """Gate rows 'C++ model (<corner>)' for every corner that must be there."""
    per = (function_json or {}).get("corners") or {}
    rows = []
    for c in corners:
        r = per.get(c)
        if not r:
            rows.append(row(f"C++ model ({c})", False, "no function result at this corner"))
            continue
        ok, why = compare(r, pathlib.Path(folder) / c, agil)
        rows.append(row(f"C++ model ({c})", ok, why))
    return rows
