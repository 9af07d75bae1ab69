"""The Liberty gates (specification 6.1, 6.2), run by `make` once every
built cell is characterised and re-simulated.

python3 -m liberty.check --build build [--lib lib]
Rows of build/liberty/liberty.json (exit 1 on any failing row):
- "Liberty regenerated (<corner>)": the committed lib/agil_<corner>.lib
  against build/liberty/agil_<corner>.lib (liberty/write.py): the same
  groups, attributes and table indices; every number within 6.1's
  liberty_regen (times: 1 % or 0.5 ps, the larger; other numbers 1 %). A
  miss names cell, arc and entry.
- "Verilog specify (<cell>)": the block in cells/<cell>/<cell>.v equals
  the one liberty/verilog.py makes from the committed Liberty files.
- "OpenSTA": liberty/sta.py on the committed files.
- "re-simulation (<cell>)": benches/resim.py's runs at both corners:
  the 6.1 arc against the committed table interpolated at its point,
  within arc_resim (5 % or 2 ps, the larger), delay and transition of
  both edges; and every entry type of the regenerated file against the
  second bench: cell_rise, cell_fall, rise_transition, fall_transition at
  the table points it ran (ENTRY_TIME), each arc's timing_sense and
  timing_type (from which way Q_P went for which way the input went, and
  that Q stayed on the other clock edge), setup and hold (the value passes
  at itself plus a margin and fails one bisection step and the margin
  below it), every pin's capacitance (ENTRY_CAP; VB: ENTRY_VB, a 10 mV step
  against the characterisation's small-signal value) and
  cell_leakage_power (ENTRY_POWER).
- "corners applied (characterisation)": every deck of both benches
  applied its corner (checks/corners.py's check of each deck and log).
ENTRY_* are this project's: the two benches agree within 0.0002 ps, 0.001
fF and 0.005 % (the run of README "Liberty"), so these catch a factor of
2, rise and fall exchanged wherever they differ by more, a wrong timing
sense or edge, setup written as hold, and the least written for the
greatest over states.
"""
import argparse
import json
import pathlib
import sys

from checks import cells as built_cells, corners as corner_check
from liberty import sta, verilog
from readers import liberty, spec

ROOT = pathlib.Path(__file__).resolve().parent.parent
PS, FF = 1e-12, 1e-15
ENTRY_TIME = (0.001, 0.01)      # relative, ps: the larger
ENTRY_CAP = (0.001, 0.01)       # relative, fF
ENTRY_VB = 0.05                 # relative
ENTRY_POWER = 0.0002            # relative
STILL = 0.1                     # of the output swing: Q did not move on that clock edge
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
               "rise_constraint", "fall_constraint")
TIME_ATTRS = ("default_max_transition",)
# the arcs of Q_P: the benches' name -> the related pin
ARC_PIN = {"d_to_q": "D_P", "clk_to_q": "CLK_P"}


def row(name, problems, notes=()):
    return {"name": name, "verdict": "fail" if problems else "pass",
            "reason": "; ".join(list(problems)[:8] + ([f"and {len(problems) - 8} more"] if len(problems) > 8 else [])),
            "notes": list(notes)}


def regen_tolerance():
    t = spec.section("6 views and block")["liberty_regen"]
    return t["relative"], t["absolute"] / PS


def within(a, b, rel, ab=0.0):
    """|a - b| at most the larger of rel x |b| and ab; exactly the limit is
    within (1e-9 of the unit allowed for the binary rounding of decimals)."""
    return abs(a - b) - max(rel * abs(b), ab) <= 1e-9


def fnum(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


# ---- committed against regenerated
def compare(committed, regenerated):
    """Problems of a committed Liberty file against the regenerated one."""
    rel, ab = regen_tolerance()
    try:
        a, b = liberty.read(committed), liberty.read(regenerated)
    except liberty.LibertyError as e:
        return [f"could not read: {e}"]
    problems = []

    def key(g):
        if g.name == "timing":
            return (g.name, g.attrs.get("related_pin"), g.attrs.get("timing_type", "combinational"))
        return (g.name, tuple(g.args))

    def label(path, g):
        if g.name == "cell":
            return f"cell {g.args[0]}"
        if g.name == "timing":
            pin = path.rsplit("pin ", 1)[-1].split(",")[0]
            return (f"arc {g.attrs.get('related_pin')}->{pin} "
                    f"({g.attrs.get('timing_type', 'combinational')})")
        return f"{g.name} {' '.join(g.args)}".strip()

    def walk(x, y, path, time):
        for k in sorted(set(x.attrs) | set(y.attrs)):
            va, vb = x.attrs.get(k), y.attrs.get(k)
            if va is None or vb is None:
                problems.append(f"{path}: {k} {'missing' if va is None else 'not in the regenerated file'}")
                continue
            na, nb = fnum(va), fnum(vb)
            if na is not None and nb is not None:
                ok = within(na, nb, rel, ab if k in TIME_ATTRS else 0.0)
            else:
                ok = va == vb
            if not ok:
                problems.append(f"{path}: {k} committed {va}, regenerated {vb}")
        ca, cb = dict((n, v) for n, v in x.complex), dict((n, v) for n, v in y.complex)
        for k in sorted(set(ca) | set(cb)):
            if k not in ca or k not in cb:
                problems.append(f"{path}: {k} {'missing' if k not in ca else 'not in the regenerated file'}")
                continue
            if k == "values":
                va, vb = x.values(k), y.values(k)
                if [len(r) for r in va] != [len(r) for r in vb]:
                    problems.append(f"{path}: values are {len(va)} x {len(va[0]) if va else 0}, "
                                    f"regenerated {len(vb)} x {len(vb[0]) if vb else 0}")
                    continue
                for i, (ra, rb) in enumerate(zip(va, vb)):
                    for j, (p, q) in enumerate(zip(ra, rb)):
                        if not within(p, q, rel, ab if time else 0.0):
                            problems.append(f"{path}[{i}][{j}]: committed {p:g}, regenerated {q:g} "
                                            f"(more than {rel:.0%}{f' and {ab:g} ps' if time else ''})")
            elif k in ("index_1", "index_2"):
                if x.values(k) != y.values(k):
                    problems.append(f"{path}: {k} committed {x.values(k)[0]}, regenerated {y.values(k)[0]}")
            elif ca[k] != cb[k]:
                problems.append(f"{path}: {k} committed {ca[k]}, regenerated {cb[k]}")
        ga = {key(g): g for g in x.groups}
        gb = {key(g): g for g in y.groups}
        if len(ga) != len(x.groups):
            problems.append(f"{path}: a group twice")
        for k in list(gb) + [k for k in ga if k not in gb]:
            if k not in ga:
                problems.append(f"{path}, {label(path, gb[k])}: missing from the committed file")
            elif k not in gb:
                problems.append(f"{path}, {label(path, ga[k])}: not in the regenerated file")
            else:
                g = ga[k]
                sub = label(path, g) if path == "library" or g.name in ("cell",) else f"{path}, {label(path, g)}"
                walk(g, gb[k], sub, time or g.name in TIME_TABLES)

    walk(a, b, "library", False)
    return problems


# ---- against the second bench
def arc_types(lib, cell):
    """{resim arc name: timing group} of Q_P's arcs."""
    out = {}
    for t in lib.one("cell", cell).one("pin", "Q_P").sub("timing"):
        for name, pin in ARC_PIN.items():
            if t.attrs.get("related_pin") == pin:
                out[name] = t
    return out


def resim_problems(cell, data, regen, committed):
    """Problems of one cell's second-bench results against the regenerated
    Liberty files (regen: {corner: parsed}) and, for the 6.1 arc, the
    committed ones."""
    s6 = spec.section("6 views and block")["arc_resim"]
    problems, notes = [], []
    for corner, c in (data.get("corners") or {}).items():
        lib, com = regen[corner], committed[corner]
        at = f"{corner}"
        # the 6.1 arc, between the indices, against the committed table
        arc = c.get("arc") or {}
        try:
            t = arc_types(com, cell)[arc["arc"]]
            for e, m in arc["edges"].items():
                for entry, v in ((f"cell_{e}", m["delay"]), (f"{e}_transition", m["transition"])):
                    want = liberty.table(com, t, entry).lookup(arc["transition_s"] / PS, arc["load_f"] / FF)
                    ok = within(v / PS, want, s6["relative"], s6["absolute"] / PS)
                    notes.append(f"{at} 6.1 arc {arc['arc']} {entry} at {arc['transition_s'] / PS:g} ps, "
                                 f"{arc['load_f'] / FF:g} fF: simulated {v / PS:.3f} ps, table {want:.3f} ps")
                    if not ok:
                        problems.append(f"{at}: {arc['arc']} {entry} simulated {v / PS:.3f} ps, the committed "
                                        f"table gives {want:.3f} ps (more than 5 % and 2 ps apart)")
        except (KeyError, TypeError, liberty.LibertyError) as e:
            problems.append(f"{at}: no 6.1 arc to compare ({type(e).__name__}: {e})")
        # every table entry type at the points run
        types = arc_types(lib, cell)
        for g in c.get("grid") or []:
            i, j = g["point"]
            for name, edges in g["arcs"].items():
                t = types.get(name)
                if t is None:
                    problems.append(f"{at}: no arc {name} on Q_P")
                    continue
                for e, m in edges.items():
                    for entry, v in ((f"cell_{e}", m["delay"]), (f"{e}_transition", m["transition"])):
                        want = liberty.table(lib, t, entry).values[i][j]
                        if not within(v / PS, want, *ENTRY_TIME):
                            problems.append(f"{at} arc {ARC_PIN[name]}->Q_P {entry}[{i}][{j}]: "
                                            f"{want:g} ps, the second bench {v / PS:.4f} ps")
                # the sense and the edge
                same = [m["rise"] == m["input_rise"] for m in edges.values()]
                ins = [m["input_rise"] for m in edges.values()]
                if name == "d_to_q":
                    want = ("combinational", "positive_unate" if all(same) else
                            "negative_unate" if not any(same) else "non_unate")
                else:
                    swing = min(abs(m["swing"]) for m in edges.values())
                    still = all(v < STILL * swing for v in g.get("still_v", [1]))
                    edge = "rising" if all(ins) else "falling" if not any(ins) else "both"
                    want = (f"{edge}_edge" if still else "combinational", "non_unate")
                have = (t.attrs.get("timing_type", "combinational"), t.attrs.get("timing_sense"))
                if have != want:
                    problems.append(f"{at} arc {ARC_PIN[name]}->Q_P: timing_type/timing_sense "
                                    f"{have[0]}/{have[1]}, the second bench shows {want[0]}/{want[1]}")
        # setup and hold: the values the bench ran must be the file's, and hold there
        for what, edges in (c.get("constraints") or {}).items():
            for e, r in edges.items():
                kind = "setup" if what == "setup" else "hold"
                if not r.get("ok"):
                    problems.append(f"{at} {kind} ({e} D) {r.get('value', 0) / PS:.4f} ps: "
                                    f"{'does not pass just above it' if not r['above']['passes'] else 'still passes below it'} "
                                    "in the second bench")
        if c.get("constraints"):
            for tt in [t for t in lib.one("cell", cell).one("pin", "D_P").sub("timing")]:
                what = tt.attrs.get("timing_type", "").split("_")[0]
                for e in ("rise", "fall"):
                    v = liberty.table(lib, tt, f"{e}_constraint").values[0][0]
                    ran = ((c["constraints"].get(what) or {}).get(e) or {}).get("value")
                    if ran is None or abs(ran / PS - v) > 1e-6:
                        problems.append(f"{at} {tt.attrs.get('timing_type')} {e}: the file's {v:g} ps was "
                                        f"not what the second bench ran ({None if ran is None else ran / PS})")
        # capacitance and power
        pins = c.get("pins") or {}
        cl = lib.one("cell", cell)
        for pin, v in (pins.get("capacitance") or {}).items():
            want = liberty.number(cl.one("pin", pin), "capacitance")
            ok = (within(v / FF, want, ENTRY_VB) if pin == "VB" else within(v / FF, want, *ENTRY_CAP))
            if not ok:
                problems.append(f"{at} pin {pin} capacitance {want:g} fF, the second bench {v / FF:.4f} fF")
        if "power_w" in pins:
            want = liberty.number(cl, "cell_leakage_power")
            if not within(pins["power_w"] * 1e6, want, ENTRY_POWER):
                problems.append(f"{at} cell_leakage_power {want:g} uW, the second bench "
                                f"{pins['power_w'] * 1e6:.2f} uW")
        else:
            problems.append(f"{at}: no capacitance and power from the second bench")
    if not data.get("corners"):
        problems.append("no second-bench results")
    return problems, notes


def corners_problems(build, cell):
    problems = []
    figure = spec.section("2 corners")["figure_corners"]
    for bench in ("char", "resim"):
        for cn, corner in figure.items():
            decks = sorted((pathlib.Path(build) / cell / bench / cn).rglob("*.sp"))
            if not decks:
                problems.append(f"{cell} {bench}/{cn}: no deck")
            for d in decks:
                log = d.with_suffix(".log")
                if not log.is_file():
                    problems.append(f"{d}: no ngspice log beside it")
                    continue
                problems += [f"{d}: {p}" for p in
                             corner_check.check_deck(d.read_text(), log.read_text(errors="replace"), corner)]
    return problems


def read_json(path):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError):
        return None


def guarded(name, fn):
    try:
        return fn()
    except Exception as e:   # a row that raised fails with its message
        return row(name, [f"could not run: {type(e).__name__}: {e}"])


def run(build, lib_dir, names=None):
    build, lib_dir = pathlib.Path(build), pathlib.Path(lib_dir)
    names = names or built_cells.LIBERTY
    regen_dir = build / "liberty"
    corners = list(spec.section("2 corners")["figure_corners"])
    rows = []
    for c in corners:
        rows.append(guarded(f"Liberty regenerated ({c})", lambda c=c: row(
            f"Liberty regenerated ({c})", compare(lib_dir / f"agil_{c}.lib", regen_dir / f"agil_{c}.lib"))))

    def spec_rows():
        libs = verilog.read_libs(lib_dir)
        return [row(f"Verilog specify ({n})", verilog.check(n, libs, ROOT / "cells" / n / f"{n}.v"))
                for n in names]
    try:
        rows += spec_rows()
    except Exception as e:
        rows += [row(f"Verilog specify ({n})", [f"could not run: {type(e).__name__}: {e}"]) for n in names]

    def sta_row():
        r = sta.run(lib_dir, regen_dir / "sta")
        notes = [f"corner {c}: worst setup slack {s.get('max')} ps, worst hold slack {s.get('min')} ps"
                 for c, s in r.get("slacks_ps", {}).items()] + r.get("notes", []) + \
                [f"limit violator: {v}" for v in r.get("violators", [])]
        return row("OpenSTA", r["problems"], notes)
    rows.append(guarded("OpenSTA", sta_row))

    def resim_row(n):
        data = read_json(build / n / "resim" / "resim.json")
        if data is None:
            return row(f"re-simulation ({n})", [f"could not run: no {build / n / 'resim' / 'resim.json'}"])
        if data.get("error"):
            return row(f"re-simulation ({n})", [f"could not run: {data['error']}"])
        regen = {c: liberty.read(regen_dir / f"agil_{c}.lib") for c in corners}
        com = {c: liberty.read(lib_dir / f"agil_{c}.lib") for c in corners}
        problems, notes = resim_problems(n, data, regen, com)
        missing = [c for c in corners if c not in (data.get("corners") or {})]
        return row(f"re-simulation ({n})", problems + [f"no results at corner {c}" for c in missing], notes)
    for n in names:
        rows.append(guarded(f"re-simulation ({n})", lambda n=n: resim_row(n)))
    rows.append(guarded("corners applied (characterisation)", lambda: row(
        "corners applied (characterisation)", [p for n in names for p in corners_problems(build, n)])))
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", default="build")
    ap.add_argument("--lib", default=str(ROOT / "lib"))
    a = ap.parse_args(argv)
    rows = run(a.build, a.lib)
    out = pathlib.Path(a.build) / "liberty"
    out.mkdir(parents=True, exist_ok=True)
    ok = all(r["verdict"] == "pass" for r in rows)
    (out / "liberty.json").write_text(json.dumps({"gates": rows, "verdict": "pass" if ok else "fail"},
                                                 indent=1) + "\n")
    for r in rows:
        print(f"liberty {r['name']}: {r['verdict'].upper()} {r['reason']}")
        for n in r["notes"]:
            print(f"  {n}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
