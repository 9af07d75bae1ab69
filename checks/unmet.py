"""The one list of unmet items: every cell, figure, view and fault of the
specification not yet built, and every measured figure that missed its
limit (with its value and the run that measured it).

python3 -m checks.unmet --build build     prints the list; always exits 0
(the gates, not this list, fail CI). A cell whose sign-off summary is
missing is listed as such, never taken as met.
"""
import argparse
import json
import pathlib
import sys

# The specification's cells built so far (spec.yaml 1 cells -> the cell's folder).
BUILT = {"C1_gilbert_gain": "gilbert_gain", "C2_cml_latch": "cml_latch", "C3_ms_dff": "cml_dff"}
# Everything else of the specification, with why.
NOT_BUILT = [
    ("cell", "C4 CML output driver with preamp (4.8)", "not drawn yet"),
    ("cell", "C5 bias mirror (4.9)", "not drawn yet; the latch benches bias VB from an ideal 1 mA mirror reference instead"),
    ("cell", "C6 100 ohm differential termination (4.10)", "not drawn yet"),
    ("cell", "D1 comparator channel (1.2, 4.11) and its block LEF", "needs C4-C6 (C1, C3 are built)"),
    ("cell", "N1 emitter-follower level shift with calibration inputs", "next release (1.3)"),
    ("cell", "N2 CML XOR", "next release (1.3)"),
    ("cell", "N3 CML AND", "next release (1.3)"),
    ("cell", "N4 divide-by-2", "next release (1.3)"),
    ("cell", "N5 clock-return buffer", "next release (1.3)"),
    ("cell", "N6 Monte Carlo input offset per channel (4.12)", "next release (1.3)"),
    ("cell", "N7 8-channel array with a length-matched clock spine", "next release (1.3)"),
    *[("cell", f"{c}{s} drive variant at {k:g} x the tail current (1.5)", "not drawn yet (issue 21)")
      for c in ("cml_latch", "cml_dff") for s, k in (("_x05", 0.5), ("_x2", 2.0))],
    ("target", "C3 divide-by-2 rate on the extracted netlist at least 0.80 of the same bench on "
     "the hand schematic (4.13, typical)",
     "not measured: the divide-by-2 bench runs on the extracted netlist only"),
    ("target", "C2 CLK->Q on the extracted netlist at most 1.20 x the hand schematic's (4.13, typical)",
     "not measured: the delay bench runs on the extracted netlist only"),
    ("target", "C3 CLK->Q on the extracted netlist at most 1.20 x the hand schematic's (4.13, typical)",
     "not measured: the delay bench runs on the extracted netlist only"),
    ("target", "C3_x2 divide-by-2 >= 70 GHz (4.13, typical)", "cml_dff_x2 is not drawn yet (1.5)"),
    ("target", "D1 samples correctly at >= 20 GS/s (4.13, typical)", "D1 is not built yet"),
    ("view", "gilbert_gain Liberty (1.4)",
     "not built: C1 is a linear stage with no clock; a Liberty view of it would hold its delay arcs "
     "IN -> OUT, which no bench measures yet"),
    ("cell", "D1's chain of two C1 stages",
     "C1's inputs sit one V_BE below its outputs (IN high -0.85 V, its output high 0 V), so a C1 "
     "drives a C1 only through a level shift (an emitter follower, as N1 or the paper's first stage "
     "has); the benches load C1 with a second C1 through ideal 0.85 V shifts"),
    ("figure", "wire resistance at the temperature of each corner (2.4)",
     "the networks use the process specification's 2.13 sheet resistance at its measuring "
     "temperature for every corner; its temperature coefficients (3400-3500 ppm/K) are not applied"),
    ("figure", "5.5 width beside a hand-placed first version",
     "no hand-placed first version of the latch, the flip-flop or the gain cell was drawn"),
    ("check", "5.7 the currents of a net whose wiring has a loop, from its resistor network (issue 8, part 5)",
     "not built: the electromigration gate fails such a net, naming the loop; no built cell has one"),
    ("test", "the array LVS fails on Via1s erased inside Q7's PCell (tests/test_array.py::"
     "test_via_fault_inside_a_pcell_fails_the_array_lvs, xfail, not strict)",
     "the kit's LVS does not always catch it: an Nx=2 npn13G2 with one emitter finger cut off is "
     "extracted with either finger as its emitter, so the array matched in the clean-clone run of "
     "6b562ea and failed in 28 later runs on the same GDS; the check the test asks for is not "
     "deterministic with the kit deck as installed"),
    ("check", "5.2 abutment arrays of every cell pair",
     "built for the pairs of built cells (cml_latch, cml_dff and gilbert_gain, each with itself and "
     "with each other); the cells not drawn yet have none"),
    ("block", "6.2 OpenSTA reads the Liberty of every row cell",
     "OpenSTA reads the Liberty files of cml_latch and cml_dff (liberty/sta.py); gilbert_gain has "
     "none (its row above); the rest of 6.2, the OpenROAD block cml_shiftreg_div2 of every built "
     "row cell and its merged GDS through 5.2 and 5.3, is built and signed off by checks/block.py"),
    ("block", "block timing (6.3)",
     "the block cml_shiftreg_div2 is not timed: the SDC from spec.yaml (liberty/sta.py) times the "
     "two-cell netlist liberty/block.v only, without routed parasitics (checks/block.py timing() is "
     "the block's hook); its fast corner-RC pair has no Liberty file: 2.2's figure corners are "
     "typical and slow"),
]
# Rows that stay on the list until build/liberty/liberty.json (liberty/check.py)
# holds each gate row named, passing ("Liberty regenerated" at every figure corner).
LIBERTY_ROWS = [
    ("fault", "F10 a Liberty delay halved", ["Liberty regenerated"]),
    ("view", "cml_latch Liberty (1.4, 6.1: regeneration within 1 %/0.5 ps, Verilog delays from "
     "Liberty, one arc re-simulated)", ["Liberty regenerated", "Verilog specify (cml_latch)",
                                        "re-simulation (cml_latch)", "OpenSTA"]),
    ("view", "cml_dff Liberty (1.4, 6.1: regeneration within 1 %/0.5 ps, Verilog delays from "
     "Liberty, one arc re-simulated)", ["Liberty regenerated", "Verilog specify (cml_dff)",
                                        "re-simulation (cml_dff)", "OpenSTA"]),
]


def liberty_rows(build):
    """The Liberty rows of LIBERTY_ROWS not yet built in this build, with
    why; and the OpenSTA netlist's negative slacks (figures)."""
    from readers import spec
    path = pathlib.Path(build) / "liberty" / "liberty.json"
    try:
        gates = {g["name"]: g for g in json.loads(path.read_text())["gates"]}
    except (OSError, ValueError, KeyError, TypeError):
        return [(k, what, f"not built in this build (no readable {path})") for k, what, _ in LIBERTY_ROWS]
    corners = list(spec.section("2 corners")["figure_corners"])
    rows = []
    for kind, what, need in LIBERTY_ROWS:
        names = [n2 for n in need for n2 in
                 ([f"{n} ({c})" for c in corners] if n == "Liberty regenerated" else [n])]
        why = [f"{n}: no row" if n not in gates else f"{n}: {gates[n].get('verdict')} {gates[n].get('reason', '')}"
               for n in names if gates.get(n, {}).get("verdict") != "pass"]
        if why:
            rows.append((kind, what, "; ".join(why)))
    sta = pathlib.Path(build) / "liberty" / "sta" / "sta.json"
    try:
        slacks = json.loads(sta.read_text()).get("slacks_ps", {})
    except (OSError, ValueError):
        slacks = {}
    for corner, s in slacks.items():
        for kind, v in s.items():
            if v is not None and v < 0:
                rows.append(("figure", f"OpenSTA {'setup' if kind == 'max' else 'hold'} slack of liberty/block.v "
                             f"under 6.3 ({corner})", f"{v:g} ps (build/liberty/sta/sta.log)"))
    return rows


def figure_rows(build):
    rows = []
    build = pathlib.Path(build)
    cells = sorted(p.parent.name for p in build.glob("*/signoff.json"))
    for cell_dir in sorted(p for p in build.iterdir() if (p / "layout.txt").exists() or
                           (p / "devices.txt").exists()) if build.is_dir() else []:
        if cell_dir.name not in cells:
            rows.append(("run", f"{cell_dir.name} sign-off", "no signoff.json: the run did not finish, nothing of it counts as met"))
    for cell in cells:
        data = json.loads((build / cell / "signoff.json").read_text())
        run = data.get("run", "unknown run")
        for f in data.get("figures", []):
            if f.get("verdict") != "met":
                rows.append(("figure", f"{cell} {f['name']} ({f.get('corner', '-')})",
                             f"{f.get('value')} {f.get('unit', '')}, limit {f.get('limit')}: "
                             f"{f.get('verdict')} (run: {run})"))
        for g in data.get("gates", []):
            if g.get("verdict") != "pass":
                rows.append(("gate", f"{cell} {g['name']}", f"{g.get('verdict')}: {g.get('reason', '')} (run: {run})"))
    return rows


def datasheet_rows(build):
    """1.4: a built cell whose datasheet (build/C/datasheet.pdf, made by
    `make` after its sign-off and read back by checks/datasheet.py) is not
    in this build."""
    build = pathlib.Path(build)
    return [("view", f"{cell} one-page datasheet (1.4)",
             f"no {build / cell / 'datasheet.pdf'} in this build (`make` writes it after the sign-off)")
            for cell in BUILT.values() if not (build / cell / "datasheet.pdf").is_file()]


def ci_time_rows(runs_file=None):
    """6.4: the newest clean-clone run of .ci/run on the specification's
    core count (reports/ci-runs.tsv, checks/citime.py) against its limit."""
    from checks import citime
    from readers import spec
    s = spec.section("6 views and block")
    limit, cores = s["ci_minutes_max"], s["ci_cores"]
    try:
        run = citime.newest(citime.read_runs(runs_file), cores)
    except citime.CiTimeError as e:
        return [("figure", f"6.4 CI time on {cores} cores", f"unreadable: {e}")]
    if run is None:
        return [("figure", f"6.4 CI time on {cores} cores",
                 "not measured on a clean clone (python3 -m checks.citime clone --cores 0,1)")]
    minutes = run["seconds"] / 60
    what = f"{minutes:.1f} min, limit {limit} min (run: .ci/run on a clean clone of {run['commit']}, {run['date']})"
    if run["exit"] != 0:
        return [("figure", f"6.4 CI time on {cores} cores", f"{what}: that run failed (exit {run['exit']})")]
    if minutes > limit:
        return [("figure", f"6.4 CI time on {cores} cores", f"{what}: over the limit")]
    return []


def block_rows(build):
    """The block's sign-off (checks/block.py): missing, it is a row; its failed
    gates and unmet figures come with the cells' (figure_rows)."""
    if not (pathlib.Path(build) / "block" / "signoff.json").is_file():
        return [("run", "block sign-off (6.2)",
                 "no build/block/signoff.json: the block was not signed off, nothing of it counts as met")]
    return []


def rows(build):
    return [*NOT_BUILT, *liberty_rows(build), *datasheet_rows(build), *figure_rows(build),
            *block_rows(build), *ci_time_rows()]


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", default="build")
    a = ap.parse_args(argv)
    rs = rows(a.build)
    print(f"UNMET LIST: {len(rs)} rows (no release while it holds a row)")
    for kind, what, why in rs:
        print(f"- [{kind}] {what}: {why}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
