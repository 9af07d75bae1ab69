"""Sign-off of one cell: every gate and figure on its generated layout.

python3 -m checks.signoff --cell C --build build/C [--jobs N]
Runs, each in its own run folder under build/C: DRC of the cell and of an
abutment array, LVS with the port-order check, LEF regeneration and pin
check, the kit-cell XOR, klayout-pex extraction, then the benches on the
extracted netlist (function, swing, DC proof; tail, delays, toggle rate).
The router's match check ran when the layout was made; its match.txt is
read here. Writes build/C/signoff.json and reports/C.md; exits 1 when any
gate failed or could not run (a missing result is a failure, never a pass).
"""
import argparse
import concurrent.futures as cf
import json
import os
import pathlib
import subprocess
import sys

from checks import report

ROOT = pathlib.Path(__file__).resolve().parent.parent
PY = sys.executable


def klayout_cmd(script, **defs):
    cmd = ["klayout", "-zz", "-r", str(ROOT / "klayout" / script)]
    for k, v in defs.items():
        cmd += ["-rd", f"{k}={v}"]
    return cmd


def run(cmd, log):
    """Run one step; its output goes to a log beside its results."""
    log.parent.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=str(pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                                            / "ihp-sg13g2" / "libs.tech" / "klayout"),
               PYTHONPATH=str(ROOT))
    with open(log, "w") as f:
        return subprocess.run(cmd, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT, env=env).returncode


def read_json(path):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError):
        return None


def verdicts(name, data, code):
    """Gate rows from one step's JSON; no JSON or a crash is a failure."""
    if data is None:
        return [{"name": name, "verdict": "fail", "reason": f"no result (exit {code})"}]
    if "gates" in data:
        rows = [dict(g) for g in data["gates"]]
    else:
        ok = data.get("verdict") == "pass"
        why = "; ".join(str(p) for p in data.get("problems", []) or data.get("reasons", []))
        rows = [{"name": name, "verdict": "pass" if ok else "fail", "reason": why}]
    if code != 0 and all(r["verdict"] == "pass" for r in rows):
        rows.append({"name": name, "verdict": "fail", "reason": f"exit {code} with a passing result"})
    if data.get("error"):
        rows.append({"name": name, "verdict": "fail", "reason": str(data["error"])})
    return rows


def match_gate(build):
    path = build / "match.txt"
    if not path.is_file():
        return [{"name": "match", "verdict": "fail", "reason": "no match.txt"}], []
    rows, pairs = [], []
    for line in path.read_text().splitlines():
        w = line.split()
        if not w or w[0].startswith("#"):
            continue
        try:
            if w[0] != "pair" or len(w) != 11 or w[10] not in ("PASS", "FAIL"):
                raise ValueError(line)
            pairs.append({"p": w[1], "n": w[2], "len_p": int(w[4]), "len_n": int(w[5]),
                          "mismatch": int(w[7]), "tol": int(w[9]), "verdict": w[10]})
        except ValueError:
            return [{"name": "match", "verdict": "fail", "reason": f"unreadable line '{line}'"}], []
    if not pairs:
        return [{"name": "match", "verdict": "fail", "reason": "no pair measured"}], []
    bad = [p for p in pairs if p["verdict"] != "PASS" or p["mismatch"] > p["tol"]]
    reason = "; ".join(f"{p['p']}/{p['n']} {p['mismatch']} nm > {p['tol']} nm" for p in bad)
    rows.append({"name": "match", "verdict": "fail" if bad else "pass", "reason": reason})
    return rows, pairs


def signoff(cell, build, jobs):
    build = pathlib.Path(build)
    gds, layout = build / f"{cell}.gds", build / "layout.txt"
    spice = ROOT / "cells" / cell / f"{cell}.spice"
    array_gds = build / "array" / f"{cell}_array.gds"
    steps = {
        "DRC cell": ([PY, "-m", "checks.drc", "--gds", gds, "--topcell", cell,
                      "--run-dir", build / "drc", "--threads", "1"], build / "drc" / "drc.json"),
        "LVS": ([PY, "-m", "checks.lvs", "--gds", gds, "--schematic", spice, "--cell", cell,
                 "--ports", ROOT / "cells" / cell / f"{cell}.v", "--run-dir", build / "lvs"],
                build / "lvs" / "lvs.json"),
        "LEF": ([PY, "-m", "checks.lef", "--cell", cell, "--gds", gds, "--layout", layout,
                 "--template", ROOT / "template" / "slice.tmpl", "--lef", ROOT / "lef" / f"{cell}.lef",
                 "--out-dir", build / "lef"], build / "lef" / "lef.json"),
        "kit XOR": ([PY, "-m", "checks.xor", "--gds", gds, "--cell", cell, "--out-dir", build / "xor"],
                    build / "xor" / "xor.json"),
        "extraction": ([PY, "-m", "checks.pex", "--gds", gds, "--schematic", spice, "--cell", cell,
                        "--out-dir", build / "pex"], build / "pex" / "pex.json"),
    }
    results = {}

    def do(name):
        cmd, out = steps[name]
        code = run([str(c) for c in cmd], build / "logs" / f"{name.replace(' ', '_')}.txt")
        return name, code, read_json(out)

    def array_drc():
        array_gds.parent.mkdir(parents=True, exist_ok=True)
        code = run(klayout_cmd("array.py", gds=gds, layout=layout, out=array_gds),
                   build / "logs" / "array.txt")
        if code != 0:
            return "DRC array", code, None
        cmd = [PY, "-m", "checks.drc", "--gds", array_gds, "--topcell", f"{cell}_array",
               "--run-dir", build / "drc_array", "--threads", "1"]
        code = run([str(c) for c in cmd], build / "logs" / "DRC_array.txt")
        return "DRC array", code, read_json(build / "drc_array" / "drc.json")

    with cf.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futs = [pool.submit(do, n) for n in steps] + [pool.submit(array_drc)]
        for f in cf.as_completed(futs):
            name, code, data = f.result()
            results[name] = (code, data)

    # Benches on the extracted netlist: two ngspice processes each (one a corner).
    pex = results["extraction"][1]
    netlist = (pex or {}).get("netlist")
    benches = ["benches.function", "benches.swing", "checks.dcproof",
               "benches.tail", "benches.delay", "benches.toggle"]
    bench_data = {}
    if pex and pex.get("verdict") == "pass" and netlist:
        def bench(mod):
            short = mod.split(".")[1]
            out = build / "benches" / short
            code = run([PY, "-m", mod, "--netlist", netlist, "--out", str(out)],
                       build / "logs" / f"{short}.txt")
            return mod, code, read_json(out / f"{short}.json")
        with cf.ThreadPoolExecutor(max_workers=max(1, jobs // 2)) as pool:
            for mod, code, data in pool.map(bench, benches):
                bench_data[mod] = (code, data)

    gates, figures = [], []
    for name in ["DRC cell", "DRC array", "LVS", "extraction", "LEF", "kit XOR"]:
        code, data = results[name]
        gates += verdicts(name, data, code)
    match_rows, pairs = match_gate(build)
    gates += match_rows
    for mod in benches:
        short = mod.split(".")[1]
        if mod not in bench_data:
            gates.append({"name": short, "verdict": "fail",
                          "reason": "not run: no extracted netlist"})
            continue
        code, data = bench_data[mod]
        if data is None or data.get("error") or code not in (0, 1):
            gates.append({"name": short, "verdict": "fail",
                          "reason": f"could not run (exit {code}): {(data or {}).get('error', '')}"})
            continue
        gates += [dict(g) for g in data.get("gates", [])]
        figures += [dict(f) for f in data.get("figures", [])]

    size = None
    if layout.is_file():
        first = layout.read_text().split("\n", 1)[0].split()
        if len(first) == 4 and first[0] == "cell":
            size = [int(first[2]), int(first[3])]
    summary = {"cell": cell, "run": report.run_id(), "gates": gates, "figures": figures, "size_nm": size,
               "pairs": pairs,
               "results": {k: v[1] for k, v in results.items()},
               "benches": {k: v[1] for k, v in bench_data.items()}}
    (build / "signoff.json").write_text(json.dumps(summary, indent=1, default=str) + "\n")
    report.write(cell, summary, ROOT / "reports" / f"{cell}.md")
    return summary


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--build", required=True)
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "2")))
    a = ap.parse_args(argv)
    s = signoff(a.cell, a.build, a.jobs)
    failed = [g for g in s["gates"] if g["verdict"] != "pass"]
    for g in s["gates"]:
        print(f"{a.cell} {g['name']}: {g['verdict'].upper()} {g.get('reason', '')}")
    for f in s["figures"]:
        print(f"{a.cell} figure {f['name']} ({f.get('corner')}): {f.get('value')} {f.get('unit', '')} "
              f"limit {f.get('limit')}: {f.get('verdict')}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
