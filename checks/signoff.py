"""Sign-off of one cell: every gate and figure on its generated layout.

python3 -m checks.signoff --cell C --build build/C [--jobs N]
Runs, each in its own run folder under build/C: DRC of the cell, the
abutment arrays (DRC, LVS and the electromigration of their rails), LVS
with the port-order check, the pin-label
check, LEF regeneration and pin check, the kit-cell XOR, the pair match on
the drawn GDS and the router's own match.txt, the common-centroid groups
on the drawn GDS (cells whose placement has any), electromigration (5.7) on the
drawn GDS with build/C/currents/currents.txt, klayout-pex extraction; then
the benches on the extracted netlist (function, swing, tail, delays and
toggle rate, or a gain cell's gain bench; DC proof) and the check that
every bench deck applied its corner.
The benches measure; checks/figures.py judges what they wrote.

The roll-up (rollup) passes only when every gate of required(C) is there with
a verdict and every gate row passes: a gate that raised, could not run,
wrote no result or no verdict fails with its message, never a traceback.
Writes build/C/signoff.json and reports/C.md (a report that cannot be
written is a failing gate); exits 1 on any failure.
"""
import argparse
import concurrent.futures as cf
import json
import os
import pathlib
import shutil
import subprocess
import sys
import time
import traceback

from checks import cells, centroid, dffmodel, figures, kitrun, report
from readers import kit, spec

ROOT = pathlib.Path(__file__).resolve().parent.parent
PY = sys.executable
VERDICTS = ("pass", "fail")
# Every gate a cell's sign-off must hold besides its arrays (required(cell)
# adds those); the roll-up fails on any one missing.
REQUIRED = ["DRC cell", "LVS", "pin labels", "extraction", "LEF",
            "kit XOR", "match (router)", "match (drawn)", "electromigration", "function (typical)",
            "function (slow)", "swing", "DC proof", "corners applied"]


def benches_of(cell):
    """The figure benches of the cell's kind (benches/bench.figure_benches)."""
    from benches import bench
    return bench.figure_benches(bench.facts(cell)["kind"])


def bench_facts(cell):
    """The bench's facts of a cell (imported here so that a bench module
    that cannot load fails the step that needs it, not the sign-off's start)."""
    from benches import bench
    return bench.facts(cell)


def row(name, ok, reason=""):
    return {"name": name, "verdict": "pass" if ok else "fail", "reason": reason}


def run(cmd, log):
    """Run one step; its output goes to a log beside its results. Steps run
    side by side, so each has a temporary folder of its own (the kit's PCell
    library writes into it while it loads: checks/kitrun.py), named after its log."""
    log.parent.mkdir(parents=True, exist_ok=True)
    tmp = log.parent.parent / "tmp" / log.stem
    # a missing kit raises: a failing gate
    env = kitrun.env(dict(kit.klayout_env(), PYTHONPATH=str(ROOT)), tmp)
    with open(log, "w") as f:
        return subprocess.run([str(c) for c in cmd], cwd=ROOT, stdout=f, stderr=subprocess.STDOUT,
                              env=env).returncode


def read_json(path):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError):
        return None


FIRST_MISMATCHES = 5


def what_failed(data):
    """What a failing DRC or LVS result found, for its row: the rules that
    fired with their counts (drc.json "rules"), the first FIRST_MISMATCHES
    mismatched nets, devices and pins (lvs.json "mismatches")."""
    said = []
    rules = data.get("rules") or {}
    if rules:
        said.append("rules fired: " + ", ".join(f"{r} {n}" for r, n in rules.items()))
    found = data.get("mismatches") or []
    if found:
        more = len(found) - FIRST_MISMATCHES
        said.append("mismatches: " + "; ".join(found[:FIRST_MISMATCHES])
                    + (f" (and {more} more in lvs.json)" if more > 0 else ""))
    return said


def verdicts(name, data, code):
    """Gate rows from one step's JSON; no JSON or a crash is a failure."""
    if data is None:
        return [row(name, False, f"could not run: no result (exit {code})")]
    if "gates" in data:
        rows = [dict(g) for g in data["gates"]]
    else:
        ok = data.get("verdict") == "pass"
        why = "; ".join(str(p) for p in (data.get("problems", []) or data.get("reasons", []))
                        + data.get("notes", []) + what_failed(data))
        rows = [row(name, ok, why)]
    if code != 0 and all(r.get("verdict") == "pass" for r in rows):
        rows.append(row(name, False, f"exit {code} with a passing result"))
    if data.get("error"):
        rows.append(row(name, False, f"could not run: {data['error']}"))
    return rows


def match_gate(build):
    """The router's own pair check, read from its match.txt (second witness)."""
    path = build / "match.txt"
    if not path.is_file():
        return [row("match (router)", False, "could not run: no match.txt")], []
    pairs = []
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
            return [row("match (router)", False, f"unreadable line '{line}'")], []
    if not pairs:
        return [row("match (router)", False, "no pair measured")], []
    bad = [p for p in pairs if p["verdict"] != "PASS" or p["mismatch"] > p["tol"]]
    reason = "; ".join(f"{p['p']}/{p['n']} {p['mismatch']} nm > {p['tol']} nm" for p in bad)
    return [row("match (router)", not bad, reason)], pairs


def array_gates(a, b):
    """The gate rows of the abutment array of cells a and b (a == b: the
    cell with itself): its DRC, its LVS and the electromigration of its
    rails (5.7)."""
    return [f"DRC array {a}|{b}", f"LVS array {a}|{b}", f"EM array {a}|{b}"]


# The flip-flops' own gate (4.3): their samples against the bit-level C++ model.
MODEL_GATES = ["C++ model (typical)", "C++ model (slow)"]
MODEL_CELLS = ["cml_dff"]


def has_groups(cell):
    """Whether the cell's placement names common-centroid groups (a group
    line that cannot be read counts as one: its gate then fails; a missing
    placement fails the gates that read it)."""
    place = ROOT / "cells" / cell / f"{cell}.place"
    if not place.is_file():
        return False
    try:
        return bool(centroid.read_groups(place))
    except centroid.CentroidError:
        return True


def required(cell):
    """Every gate `cell`'s sign-off must hold: REQUIRED, the C++ model rows
    of a flip-flop, the common-centroid gate of a cell with groups, then the
    DRC, LVS and EM rows of each array its sign-off builds (checks/cells.arrays:
    the cell with itself, and the pair with every cell built before it)."""
    return (REQUIRED + (MODEL_GATES if cell in MODEL_CELLS else [])
            + ([centroid.GATE] if has_groups(cell) else [])
            + [g for a, b in cells.arrays(cell) for g in array_gates(a, b)])


def rollup(gates, required):
    """(pass, rows added): fails on a required gate missing from the results,
    on a row without a known verdict, and on any failing row."""
    added, ok = [], True
    names = [g.get("name") for g in gates]
    for name in required:
        if name not in names:
            added.append(row(name, False, "missing from the results: this gate never ran"))
    for g in gates:
        if g.get("verdict") not in VERDICTS:
            added.append(row(str(g.get("name")), False, f"no verdict (got {g.get('verdict')!r})"))
    for g in gates + added:
        ok &= g.get("verdict") == "pass"
    return ok and not added, added


class Signoff:
    """One cell's run: paths, the steps' results, and the steps themselves."""

    def __init__(self, cell, build, jobs):
        self.cell, self.build, self.jobs = cell, pathlib.Path(build), max(1, jobs)
        self.gds, self.layout = self.build / f"{cell}.gds", self.build / "layout.txt"
        self.spice = ROOT / "cells" / cell / f"{cell}.spice"
        self.verilog = ROOT / "cells" / cell / f"{cell}.v"
        self.place = ROOT / "cells" / cell / f"{cell}.place"
        self.results, self.benches, self.pairs, self.times = {}, {}, [], {}

    def step(self, name, module, args, out):
        code = run([PY, "-m", module, *args], self.build / "logs" / f"{name.replace(' ', '_')}.txt")
        data = read_json(out)
        self.results[name] = data
        return verdicts(name, data, code)

    # ---- the layout gates (independent of each other)
    def drc_cell(self):
        return self.step("DRC cell", "checks.drc", ["--gds", self.gds, "--topcell", self.cell,
                         "--run-dir", self.build / "drc"], self.build / "drc" / "drc.json")

    def array(self):
        """The abutment arrays of checks/cells.arrays(cell): the 2 x 2 array
        of the cell with itself, and the pair array (A B / flipped B A) with
        every cell built before it. Each is built by klayout/array.py from
        the cells' GDS as written (plain Python: no PCell re-evaluation)
        into build/C/array/<top>/, then goes through DRC, through LVS
        against the array schematic written from the cells' hand schematics,
        and through the electromigration of its rails (checks/em.py rule 6,
        with each cell's currents.txt). A partner cell B is read from its own
        build folder beside this one (build/B/B.gds, layout.txt,
        currents/currents.txt); a missing input fails that array's rows as
        could not run."""
        rows = []
        for a, b in cells.arrays(self.cell):
            names = array_gates(a, b)
            try:
                rows += self.one_array(a, b, names)
            except Exception as e:   # one array that raised fails its rows, not the others
                tb = traceback.format_exception_only(type(e), e)[-1].strip()
                rows += [row(n, False, f"could not run: raised {tb}") for n in names]
        return rows

    def one_array(self, a, b, names):
        """DRC, LVS and EM rows (names) of the array of cells a and b."""
        pair = [a] if a == b else [a, b]
        folder = {c: self.build if c == self.cell else self.build.parent / c for c in pair}
        gdss = [folder[c] / f"{c}.gds" for c in pair]
        layouts = [folder[c] / "layout.txt" for c in pair]
        currents = [folder[c] / "currents" / "currents.txt" for c in pair]
        spices = [ROOT / "cells" / c / f"{c}.spice" for c in pair]
        missing = [str(p) for p in gdss + layouts + currents if not p.is_file()]
        if missing:
            why = f"could not run: {', '.join(missing)} missing (not built)"
            return [row(n, False, why) for n in names]
        top = f"{a}_array" if a == b else f"{a}_{b}_pair"   # klayout/array.py's top cell
        out = self.build / "array" / top
        out.mkdir(parents=True, exist_ok=True)
        gds, logs = out / f"{top}.gds", self.build / "logs"
        code = run([PY, ROOT / "klayout" / "array.py", "--gds", ",".join(map(str, gdss)),
                    "--layout", ",".join(map(str, layouts)), "--out", gds],
                   logs / f"array_{top}.txt")
        if code != 0 or not gds.is_file():
            why = f"could not run: klayout/array.py exited {code} (logs/array_{top}.txt)"
            return [row(n, False, why) for n in names]
        steps = [(names[0], "checks.drc", ["--gds", gds, "--topcell", top, "--run-dir",
                                          out / "drc"], out / "drc" / "drc.json"),
                 (names[1], "checks.lvs", ["--array-top", top, "--gds", gds, "--schematic",
                                          ",".join(map(str, spices)), "--cell", ",".join(pair),
                                          "--run-dir", out / "lvs"], out / "lvs" / "lvs.json"),
                 (names[2], "checks.em", ["--array-top", top, "--gds", gds, "--cell", ",".join(pair),
                                         "--layout", ",".join(map(str, layouts)), "--currents",
                                         ",".join(map(str, currents)), "--out-dir", out / "em"],
                  out / "em" / "em.json")]
        rows = []
        for name, module, args, result in steps:
            result.unlink(missing_ok=True)   # a stale verdict must not be read as this run's
            code = run([PY, "-m", module, *args], logs / f"{name.split()[0]}_array_{top}.txt")
            data = read_json(result)
            self.results[name] = data
            rows += verdicts(name, data, code)
        return rows

    def lvs(self):
        return self.step("LVS", "checks.lvs", ["--gds", self.gds, "--schematic", self.spice, "--cell",
                         self.cell, "--ports", self.verilog, "--run-dir", self.build / "lvs"],
                         self.build / "lvs" / "lvs.json")

    def pins(self):
        out = self.build / "pins"
        return self.step("pin labels", "checks.pins", ["--gds", self.gds, "--cell", self.cell,
                         "--schematic", self.spice, "--ports", self.verilog, "--layout", self.layout,
                         "--footprints", self.build / "footprints.txt", "--out-dir", out],
                         out / "pins.json")

    def lef(self):
        out = self.build / "lef"
        return self.step("LEF", "checks.lef", ["--cell", self.cell, "--gds", self.gds, "--layout",
                         self.layout, "--template", ROOT / "template" / "slice.tmpl", "--lef",
                         ROOT / "lef" / f"{self.cell}.lef", "--out-dir", out], out / "lef.json")

    def xor(self):
        out = self.build / "xor"
        return self.step("kit XOR", "checks.xor", ["--gds", self.gds, "--cell", self.cell,
                         "--out-dir", out], out / "xor.json")

    def match_drawn(self):
        out = self.build / "match"
        return self.step("match (drawn)", "checks.match", ["--gds", self.gds, "--cell", self.cell,
                         "--place", self.place, "--schematic", self.spice, "--layout", self.layout,
                         "--footprints", self.build / "footprints.txt", "--out-dir", out],
                         out / "match.json")

    def em(self):
        """5.7 on the drawn GDS, with the currents the router sized the wires for."""
        out = self.build / "em"
        return self.step("electromigration", "checks.em", ["--gds", self.gds, "--cell", self.cell,
                         "--schematic", self.spice, "--layout", self.layout, "--footprints",
                         self.build / "footprints.txt", "--currents",
                         self.build / "currents" / "currents.txt", "--out-dir", out], out / "em.json")

    def centroid(self):
        """The placement's common-centroid groups on the drawn GDS (a cell without groups has no row)."""
        if not has_groups(self.cell):
            return []
        out = self.build / "centroid"
        return self.step(centroid.GATE, "checks.centroid", ["--gds", self.gds, "--cell", self.cell,
                         "--place", self.place, "--layout", self.layout, "--template",
                         ROOT / "template" / "slice.tmpl", "--out-dir", out], out / "centroid.json")

    def match_router(self):
        rows, self.pairs = match_gate(self.build)
        return rows

    def extraction(self):
        out = self.build / "pex"
        return self.step("extraction", "checks.pex", ["--gds", self.gds, "--schematic", self.spice,
                         "--cell", self.cell, "--layout", self.layout, "--footprints",
                         self.build / "footprints.txt", "--out-dir", out], out / "pex.json")

    # ---- the benches on the extracted netlist, then their judges
    def run_benches(self):
        """The benches and the DC proof on the merged netlist (wire
        resistance and capacitance): these are judged. Then the figure
        benches once more on klayout-pex's capacitance-only netlist, for the
        report's side-by-side table only (self.figures_c)."""
        pex = self.results.get("extraction") or {}
        netlist, netlist_c = pex.get("netlist"), pex.get("netlist_c")
        self.figures_c = []
        if pex.get("verdict") != "pass" or not netlist or not netlist_c:
            return [row(b, False, "could not run: no extracted netlist")
                    for b in benches_of(self.cell) + ["DC proof"]]
        for folder in ("benches", "benches_c"):
            shutil.rmtree(self.build / folder, ignore_errors=True)   # no stale decks

        def bench(job):
            mod, net, folder = job
            short = mod.split(".")[1]
            out = self.build / folder / short
            code = run([PY, "-m", mod, "--cell", self.cell, "--netlist", net,
                        "--names", self.build / "pex" / "pex.json", "--out", out],
                       self.build / "logs" / f"{folder}_{short}.txt")
            return short, folder, code, read_json(out / f"{short}.json")

        names = benches_of(self.cell)
        jobs = [(f"benches.{b}", netlist, "benches") for b in names] + \
               [("checks.dcproof", netlist, "benches")] + \
               [(f"benches.{b}", netlist_c, "benches_c") for b in names]
        rows, self.benches_c = [], {}
        with cf.ThreadPoolExecutor(max_workers=max(1, self.jobs // 2)) as pool:
            for short, folder, code, data in pool.map(bench, jobs):
                ok = not (data is None or data.get("error") or code not in (0, 1))
                if folder == "benches_c":
                    self.benches_c[short] = data if ok else None
                    continue
                self.benches[short] = data if ok else None
                if not ok:
                    rows.append(row(short if short != "dcproof" else "DC proof", False,
                                    f"could not run (exit {code}): {(data or {}).get('error', '')}"))
                elif short == "dcproof":
                    rows += [dict(g) for g in data.get("gates", [])]
        corners = list(spec.section("2 corners")["figure_corners"])
        facts = bench_facts(self.cell)
        kind = facts["kind"]
        gates, self.figures, self.judged = figures.judge_benches(self.benches, corners, kind,
                                                                 facts["tails"])
        _, self.figures_c, _ = figures.judge_benches(self.benches_c, corners, kind, facts["tails"])
        if self.cell in MODEL_CELLS:   # 4.3: C3's samples against the bit-level C++ model
            gates += dffmodel.judge(self.benches.get("function"), corners, self.build / "model")
        return rows + gates

    def corners(self):
        out = self.build / "corners"
        return self.step("corners applied", "checks.corners", ["--benches", self.build / "benches",
                         "--out", out, "--cell", self.cell], out / "corners.json")

    def guarded(self, name, fn):
        """A step's rows; an exception becomes a failing row with its message.
        Its wall time goes to self.times (signoff.json step_seconds, make ci-time)."""
        t0 = time.monotonic()
        try:
            return fn()
        except Exception as e:   # a step that raised fails its gate, never the run
            tb = traceback.format_exception_only(type(e), e)[-1].strip()
            return [row(name, False, f"could not run: raised {tb}")]
        finally:
            self.times[name] = round(time.monotonic() - t0, 1)

    def run(self):
        self.figures, self.judged = [], {}
        layout_steps = [("DRC cell", self.drc_cell), ("arrays", self.array), ("LVS", self.lvs),
                        ("pin labels", self.pins), ("LEF", self.lef), ("kit XOR", self.xor),
                        ("match (drawn)", self.match_drawn), ("match (router)", self.match_router),
                        (centroid.GATE, self.centroid),
                        ("electromigration", self.em), ("extraction", self.extraction)]
        gates = []
        with cf.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            for rows in pool.map(lambda s: self.guarded(*s), layout_steps):
                gates += rows
        gates += self.guarded("benches", self.run_benches)
        gates += self.guarded("corners applied", self.corners)
        return gates


def size_of(layout):
    if layout.is_file():
        first = layout.read_text().split("\n", 1)[0].split()
        if len(first) == 4 and first[0] == "cell":
            return [int(first[2]), int(first[3])]
    return None


def signoff(cell, build, jobs, runner=Signoff):
    s = runner(cell, build, jobs)
    gates = s.guarded("sign-off", s.run)
    summary = {"cell": cell, "run": report.run_id(), "gates": gates,
               "figures": getattr(s, "figures", []), "size_nm": size_of(s.layout),
               "pairs": s.pairs, "results": s.results, "benches": s.benches,
               "judged": getattr(s, "judged", {}), "step_seconds": getattr(s, "times", {}),
               "figures_c": getattr(s, "figures_c", [])}
    ok, added = rollup(gates, required(cell))
    summary["gates"] = gates + added
    summary["verdict"] = "pass" if ok else "fail"
    try:
        # the flip-flop's report sets it beside the latch's last sign-off in this build
        latch = read_json(s.build.parent / "cml_latch" / "signoff.json") if cell == "cml_dff" else None
        report.write(cell, summary, ROOT / "reports" / f"{cell}.md", latch)
    except Exception as e:   # the report's own failure is a gate, named in signoff.json
        summary["gates"].append(row("report", False, f"could not write reports/{cell}.md: "
                                                     f"{type(e).__name__}: {e}"))
        summary["verdict"] = "fail"
    s.build.mkdir(parents=True, exist_ok=True)
    (s.build / "signoff.json").write_text(json.dumps(summary, indent=1, default=str) + "\n")
    return summary


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--build", required=True)
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("JOBS", "2")))
    a = ap.parse_args(argv)
    s = signoff(a.cell, a.build, a.jobs)
    for g in s["gates"]:
        print(f"{a.cell} {g['name']}: {str(g.get('verdict')).upper()} {g.get('reason', '')}")
    for f in s["figures"]:
        print(f"{a.cell} figure {f['name']} ({f.get('corner')}): {f.get('value')} {f.get('unit', '')} "
              f"limit {f.get('limit')}: {f.get('verdict')}")
    return 0 if s["verdict"] == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
