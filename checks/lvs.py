"""LVS gate (specification 5.3): the kit's run_lvs.py (KLayout deck,
--run_mode=deep) against the hand schematic, plus the port-order check.

python3 -m checks.lvs --gds G --schematic S --cell C --ports P --run-dir D
(P: the cell's Verilog model, whose module header is its interface)
Writes D/lvs.json; prints the verdict; exits 0 on pass, 1 on fail.

- run_lvs.py exits 0 on a mismatch, so its exit code is never the verdict:
  pass needs "Congratulations! Netlists match." in the KLayout LVS log AND
  the summary line "| Status | PASS |" in run_lvs.py's own log; a log
  without either line fails.
- Tolerance: the kit deck sets none on npn13G2 (le, we, Nx), rppd/rsil
  (w, l) or ptap1; KLayout compares the numbers with its own rounding (the
  kit notes: a 1e-6 relative change matches, 1e-5 fails). This step adds
  no tolerance of its own.
- The kit deck matches top-level ports by name, so it does not see two
  ports swapped in the .subckt line. The port-order check does: the
  schematic's .subckt ports, in order, must equal the cell's interface,
  the module header of its Verilog model (cells/C/C.v). The pin labels of
  the GDS top cell must be the same set of names.

Array LVS (run_array): python3 -m checks.lvs --array-top C_array --gds A
--schematic cells/C/C.spice --cell C --run-dir D [--template T]
runs the kit's run_lvs.py on the 2 x 2 abutment array A (klayout/array.py)
against a flat schematic written to D/C_array.spice from the cell's hand
schematic: the rails the abutment joins (from the template's rail facts
and the array's arrangement) are shared nets, the substrate one net. A
pair array (klayout/array.py with two cells, A B / flipped B A):
--array-top A_B_pair --schematic cells/A/A.spice,cells/B/B.spice --cell A,B,
the flat schematic written from both cells' hand schematics, the same
rails joined (GND through the array, VEE and VB along each row). The
array has no top-level labels, so run_lvs.py runs with the kit's
--ignore_top_ports_mismatch (no top-level port names to compare); the
devices and nets are compared as in the cell LVS. Same verdict reading;
writes D/lvs.json with gate "LVS array".
"""
import argparse
import json
import pathlib
import re
import sys

from checks import gate, kitrun
from readers import netlist
from readers.kit import KitError, klayout_env, lvs_script, python_exe
from readers.verilog import VerilogError, read_ports

TOLERANCE = None  # W/L tolerance of the LVS setup: none, exact match
MATCH = "Congratulations! Netlists match."
STATUS = re.compile(r"\|\s*Status\s*\|\s*(\S+)\s*\|")
LABEL_LAYERS = ((8, 25), (10, 25), (30, 25))   # Metal1-3 pin text


TEMPLATE = pathlib.Path(__file__).resolve().parent.parent / "template" / "slice.tmpl"


class LvsError(Exception):
    pass


def layout_pins(gds, cell, layers=LABEL_LAYERS):
    """Names of the pin labels (text on `layers`, Metal1-3's by default) in
    the GDS top cell."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise LvsError(f"{gds}: no cell {cell}")
    names = set()
    for ln, dt in layers:
        li = ly.find_layer(ln, dt)
        if li is not None:
            for s in top.shapes(li).each():
                if s.is_text():
                    names.add(s.text.string)
    return names


def port_order(schematic, cell, ports, pins=None):
    """Problems of the port-order check (spec 5.3)."""
    sub = netlist.one(schematic, cell)
    problems = []
    if sub.ports != ports:
        problems.append(f"schematic .subckt {cell} ports '{' '.join(sub.ports)}' differ from "
                        f"the interface '{' '.join(ports)}'")
    if pins is not None and pins != set(ports):
        problems.append(f"layout pins {sorted(pins)} differ from the interface {sorted(ports)}")
    return problems


def mismatches(lvsdb, devices=None):
    """The devices, nets and pins LVS did not match, by schematic name where
    there is one, read from the .lvsdb cross-reference. KLayout names a
    schematic device without its element letter (RL1 -> L1): `devices` maps
    (class, that name) back to the schematic's name."""
    import klayout.db as db
    ncr = db.NetlistCrossReference
    names = {ncr.Match: None, ncr.Mismatch: "mismatch", ncr.NoMatch: "no match",
             ncr.MatchWithWarning: "parameters differ", ncr.Skipped: "skipped"}
    data = db.LayoutVsSchematic()
    data.read(str(lvsdb))
    x, found = data.xref(), []
    for cp in x.each_circuit_pair():
        for kind, pairs in (("device", x.each_device_pair(cp)), ("net", x.each_net_pair(cp)),
                            ("pin", x.each_pin_pair(cp))):
            for p in pairs:
                status = names.get(p.status(), str(p.status()))
                a, b = p.first(), p.second()
                if not (a and b):   # the xref can call a one-sided pin a match
                    status = "missing in the " + ("layout" if b else "schematic")
                elif kind == "net" and not a.expanded_name().startswith("$") and \
                        a.expanded_name().upper() != b.expanded_name().upper():
                    # matched by topology, but the layout's label names another net
                    status = f"labelled {a.expanded_name()} in the layout"
                if status is None:
                    continue
                name = (b or a).expanded_name()
                if kind == "device":
                    cls = (b or a).device_class().name
                    if b and devices:
                        name = devices.get((cls.upper(), name), name)
                    name = f"{cls} {name}"
                side = "schematic" if b else "layout"
                found.append(f"{kind} {name} ({side}): {status}")
    return found


def device_map(lvsdb, schematic_sub):
    """Layout device name -> schematic device name, from an .lvsdb of a run
    that matched (KLayout drops the element letter: Q7 is '7' of NPN13G2)."""
    import klayout.db as db
    names = {(d.model.upper(), d.name[1:]): d.name for d in schematic_sub.devices}
    data = db.LayoutVsSchematic()
    data.read(str(lvsdb))
    x, found = data.xref(), {}
    for cp in x.each_circuit_pair():
        for p in x.each_device_pair(cp):
            a, b = p.first(), p.second()
            if a and b:
                found[a.expanded_name()] = names.get((b.device_class().name.upper(), b.expanded_name()),
                                                     b.expanded_name())
    return found


def verdict(lvs_log, driver_log):
    """Problems read from the KLayout LVS log and run_lvs.py's log."""
    problems = []
    if MATCH not in lvs_log:
        problems.append("KLayout LVS log has no 'Congratulations! Netlists match.'")
    if "Netlists don't match" in lvs_log:
        problems.append("KLayout LVS: netlists don't match")
    status = STATUS.findall(driver_log)
    if len(status) != 1:
        problems.append(f"run_lvs.py log has {len(status)} summary status lines, expected 1")
    elif status[0] != "PASS":
        problems.append(f"run_lvs.py summary status {status[0]}")
    return problems


def kit_lvs(gds, schematic, topcell, run_dir, result, extra=()):
    """Run the kit's run_lvs.py (--run_mode=deep, plus `extra`) on `topcell`
    of `gds` against `schematic`; the problems read from its two logs are
    added to result["problems"]. Returns the .lvsdb path."""
    script = lvs_script()
    if not script.is_file():
        raise KitError(f"{script}: the kit's run_lvs.py is missing")
    run_dir.mkdir(parents=True, exist_ok=True)
    # outputs are named after the GDS file (kit notes), not the top cell
    base = pathlib.Path(gds).name.split(".")[0]
    cmd = [python_exe(), str(script), f"--layout={pathlib.Path(gds).resolve()}",
           f"--netlist={pathlib.Path(schematic).resolve()}", f"--topcell={topcell}",
           f"--run_dir={run_dir.resolve()}", "--run_mode=deep", *extra]
    result["command"] = " ".join(cmd)
    # the LVS deck sets no thread count: KLayout's default, one (checks/kitrun.py)
    result["watchdog_s"] = seconds = kitrun.watchdog(kitrun.shape_count(gds, topcell))

    def clean():   # a stale log must not be read as this run's
        for pat in (f"{base}.log", f"{base}.lvsdb", f"{base}_extracted.cir", "lvs_run_*.log"):
            for old in run_dir.glob(pat):
                old.unlink()
    for old in run_dir.glob("run_lvs.*[0-9].out"):
        old.unlink()   # an earlier run's hang or crash record
    r = kitrun.run(cmd, run_dir, seconds, klayout_env(), "the kit's run_lvs.py", clean,
                       "run_lvs.out")
    result["notes"] += r["notes"]
    if r["failure"]:
        raise LvsError(r["failure"])
    lvs_log = run_dir / f"{base}.log"
    drivers = sorted(run_dir.glob("lvs_run_*.log"))
    if not lvs_log.is_file() or len(drivers) != 1:
        raise LvsError(f"run_lvs.py left no {lvs_log.name} or not one lvs_run_*.log "
                       f"(exit {r['returncode']}, see run_lvs.out)")
    result["problems"] += verdict(lvs_log.read_text(errors="replace"),
                                  drivers[0].read_text(errors="replace"))
    return run_dir / f"{base}.lvsdb"


def finish(result, run_dir):
    """Verdict from the problems; writes run_dir/lvs.json whatever happened."""
    if not result["problems"]:
        result["verdict"] = "pass"
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "lvs.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def run(gds, schematic, cell, ports_file, run_dir):
    run_dir = pathlib.Path(run_dir)
    result = {"gate": "lvs", "cell": cell, "verdict": "fail", "problems": [], "notes": [],
              "tolerance": "none (exact W/L match)"}
    try:
        for p, what in ((gds, "GDS"), (schematic, "schematic")):
            if not pathlib.Path(p).is_file():
                raise LvsError(f"{p}: no {what}")
        ports = read_ports(ports_file)
        result["problems"] += port_order(schematic, cell, ports, layout_pins(gds, cell))
        lvsdb = kit_lvs(gds, schematic, cell, run_dir, result)
        if result["problems"] and lvsdb.is_file():
            names = {(d.model.upper(), d.name[1:]): d.name
                     for d in netlist.one(schematic, cell).devices}
            result["mismatches"] = mismatches(lvsdb, names)
    except (LvsError, KitError, kitrun.KitRunError, VerilogError, netlist.NetlistError, OSError,
            RuntimeError) as e:
        result["problems"].append(str(e))
    return finish(result, run_dir)


# ---- LVS of the 2 x 2 abutment array (klayout/array.py, specification 5.2)
#
# The arrangement klayout/array.py builds: two columns a row, each cell
# abutting the next at the cell width; row 0 as drawn at y = 0, row 1
# mirrored about X and placed at y = 2 x slice_height.
ARRAY_ROWS, ARRAY_COLS = 2, 2
# The template's rail facts (template/slice.tmpl, README "Template numbers"):
# the nets drawn as full-width rails, and where a rail's centre sits in the
# cell: the GND rail on the top edge (slice_height), the VEE rail on the
# bottom edge (0), the VB rail on its Metal3 track (vb_y). Signal pins lie
# inside the cell and reach no edge.
ARRAY_RAILS = (("GND", "slice_height"), ("VEE", 0), ("VB", "vb_y"))
# The substrate terminal of each kit device (node index in its SPICE line,
# docs/flow.md "SPICE node order"); cap_cmim has none.
SUBSTRATE_NODE = {"npn13G2": 3, "rppd": 2, "rsil": 2, "rhigh": 2, "ptap1": 1}
# The array has no top-level labels, so its top-level layout nets have no
# names; the kit deck's strict port mode (flag_missing_ports) would compare
# the names of the schematic top circuit's pins (simplify turns every named
# net of a pinless top circuit into a pin) with those unnamed nets. The
# kit's own switch turns only that name check off; devices, nets and their
# connections are still compared one to one.
ARRAY_LVS_OPTIONS = ("--ignore_top_ports_mismatch",)


def template_numbers(path):
    """{key: int} of the numeric 'key value' lines of the slice template."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LvsError(f"{path}: no template")
    numbers = {}
    for raw in path.read_text().splitlines():
        words = raw.split("#")[0].split()
        if len(words) >= 2:
            try:
                numbers[words[0]] = int(words[1])
            except ValueError:
                pass   # a named value (a layer, a site, a policy)
    return numbers


def array_nets(sub, template):
    """How the abutment joins the cell's nets: (rail net -> array net name
    per row, the substrate net names). A rail reaches the cell's left and
    right edges, so the cells of a row share it; rails of the two rows are
    one net where they land on the same y (row 1: y -> 2 x height - y)."""
    nums = template_numbers(template)
    rails = {}
    for net, where in ARRAY_RAILS:
        if isinstance(where, str) and where not in nums:
            raise LvsError(f"{template}: no numeric '{where}' (the {net} rail)")
        rails[net] = nums[where] if isinstance(where, str) else where
    if "slice_height" not in nums:
        raise LvsError(f"{template}: no numeric 'slice_height'")
    h = nums["slice_height"]
    missing = [n for n in rails if n not in sub.ports]
    if missing:
        raise LvsError(f".subckt {sub.name}: the rail net(s) {' '.join(missing)} are not ports")
    joined = {}
    for net, y in rails.items():
        ys = [y if r == 0 else 2 * h - y for r in range(ARRAY_ROWS)]
        if len(set(ys)) == 1:
            joined[net] = [net] * ARRAY_ROWS          # one net through the array
        else:
            joined[net] = [f"{net}_row{r}" for r in range(ARRAY_ROWS)]   # one net a row
    substrate = set()
    for d in sub.devices:
        if d.model in SUBSTRATE_NODE:
            substrate.add(d.nodes[SUBSTRATE_NODE[d.model]])
    if len(substrate) > 1:
        raise LvsError(f".subckt {sub.name}: more than one substrate net {sorted(substrate)}")
    return joined, substrate


def array_arrangement(count):
    """The cell (index into the array's cells) at each row and column, as
    klayout/array.py places them: one cell A: A A / A A; two cells A, B:
    A B / B A (row 1 mirrored about X, each row read from x = 0)."""
    if count == 1:
        return [[0] * ARRAY_COLS for _ in range(ARRAY_ROWS)]
    if count == 2:
        return [[0, 1], [1, 0]]
    raise LvsError(f"an abutment array holds one cell or a pair, not {count} cells")


def as_list(value):
    """One schematic or cell name, or a list of them: a list."""
    if isinstance(value, (str, pathlib.PurePath)):
        return [value]
    return list(value)


def write_array_schematic(schematic, cell, top, template, out):
    """Write the flat schematic of the 2 x 2 array `top` to `out`: of one
    cell (`schematic` and `cell` one each: A A / A A) or of a pair (two
    each, A and B: A B / B A, klayout/array.py's arrangement). Every device
    of each instance's hand schematic once per instance (named
    <device>_r<row>c<col>), its nets prefixed r<row>c<col>_, except the rail
    nets, which take the array net the abutment makes (array_nets: GND one
    net through the array, VEE and VB one net a row, whichever cell holds
    them), and the substrate net, which is one net for the whole array (the
    substrate is one body; every ptap1 ties its row's VEE to it; a pair
    whose cells name it differently gets the first cell's name). The top
    subckt has no ports: the array has no top-level labels. Returns
    {(class, KLayout device name): schematic device name} for the mismatch
    report."""
    schematics, cells = as_list(schematic), as_list(cell)
    if len(schematics) != len(cells):
        raise LvsError(f"{len(schematics)} schematic(s) for {len(cells)} cell(s)")
    if len(cells) == 2 and cells[0] == cells[1]:
        raise LvsError("a pair needs two different cells")
    rows = array_arrangement(len(cells))
    subs, nets = [], []
    for s, c in zip(schematics, cells):
        sub = netlist.one(s, c)
        subs.append(sub)
        nets.append(array_nets(sub, template))
    joined = nets[0][0]   # the rails come from the template: the same for every cell
    substrate = next((sorted(sb)[0] for _, sb in nets if sb), None)
    what = cells[0] if len(cells) == 1 else f"{cells[0]} and {cells[1]}"
    order = " / ".join(" ".join(cells[i] for i in row) for row in rows)
    lines = [f"* {top}: the {ARRAY_ROWS} x {ARRAY_COLS} abutment array of {what} ({order}), "
             f"written by checks/lvs.py from "
             f"{', '.join(pathlib.Path(s).name for s in schematics)}",
             "* (row 1 mirrored about X at 2 x height); the rails the abutment joins:",
             *[f"*   {net}: {' '.join(names)}" for net, names in joined.items()],
             f"* substrate: {substrate or '(none)'}, one net for the array",
             f".subckt {top}"]
    names = {}
    for r, row in enumerate(rows):
        for c, i in enumerate(row):
            tag = f"r{r}c{c}"
            sub, (rails, own_substrate) = subs[i], nets[i]
            for d in sub.devices:
                nodes = [rails[n][r] if n in rails else substrate if n in own_substrate
                         else f"{tag}_{n}" for n in d.nodes]
                name = f"{d.name}_{tag}"
                names[(d.model.upper(), name[1:].upper())] = name
                params = [f"{k}={v}" for k, v in d.params.items()]
                lines.append(" ".join([name, *nodes, d.model, *params]))
    lines.append(f".ends {top}")
    pathlib.Path(out).write_text("\n".join(lines) + "\n")
    return names


def run_array(gds, top, schematic, cell, run_dir, template=TEMPLATE):
    """LVS of the abutment array `top` in `gds` (klayout/array.py's output)
    against the array schematic written from the hand schematic of its cell,
    or of its two cells for a pair (`schematic` and `cell` lists of two:
    A, B), to run_dir/<top>.spice. Returns {gate: "LVS array", verdict,
    problems, ...} and writes run_dir/lvs.json."""
    run_dir = pathlib.Path(run_dir)
    schematics, cells = as_list(schematic), as_list(cell)
    result = {"gate": "LVS array", "cell": top, "cells": [str(c) for c in cells],
              "gds": str(gds), "verdict": "fail", "problems": [], "notes": [],
              "tolerance": "none (exact W/L match)", "options": list(ARRAY_LVS_OPTIONS)}
    try:
        for p, what in ((gds, "array GDS"), *((s, "schematic") for s in schematics),
                        (template, "template")):
            if not pathlib.Path(p).is_file():
                raise LvsError(f"{p}: no {what}")
        run_dir.mkdir(parents=True, exist_ok=True)
        sch = run_dir / f"{top}.spice"
        names = write_array_schematic(schematics, cells, top, template, sch)
        result["schematic"] = str(sch)
        lvsdb = kit_lvs(gds, sch, top, run_dir, result, ARRAY_LVS_OPTIONS)
        if result["problems"] and lvsdb.is_file():
            result["mismatches"] = mismatches(lvsdb, names)
    except (LvsError, KitError, kitrun.KitRunError, netlist.NetlistError, OSError,
            RuntimeError) as e:
        result["problems"].append(str(e))
    return finish(result, run_dir)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--schematic", required=True,
                    help="the cell's hand schematic; array LVS of a pair: A.spice,B.spice")
    ap.add_argument("--cell", required=True, help="the cell; array LVS of a pair: A,B")
    ap.add_argument("--ports", help="the interface: the Verilog model cells/C/C.v (cell LVS)")
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--array-top", help="array LVS: the top cell of the abutment array in --gds "
                    "(klayout/array.py's output); --schematic and --cell are the cell's, or "
                    "the pair's two, in the order given to klayout/array.py")
    ap.add_argument("--template", default=str(TEMPLATE), help="array LVS: the slice template")
    a = ap.parse_args(argv)
    if a.array_top:
        schematics, cells = a.schematic.split(","), a.cell.split(",")
        if len(schematics) != len(cells) or not 1 <= len(cells) <= 2:
            ap.error("array LVS: --schematic A.spice[,B.spice] and --cell A[,B], as many of each")
        r = run_array(a.gds, a.array_top, schematics if len(cells) == 2 else schematics[0],
                      cells if len(cells) == 2 else cells[0], a.run_dir, a.template)
        return gate.report(f"lvs array {a.array_top}", r, r.get("mismatches", []))
    if not a.ports:
        ap.error("--ports is required for the cell LVS")
    r = run(a.gds, a.schematic, a.cell, a.ports, a.run_dir)
    return gate.report(f"lvs {a.cell}", r, r.get("mismatches", []))


if __name__ == "__main__":
    sys.exit(main())
