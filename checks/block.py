"""The block of specification 6.2: every built row cell placed and routed by
OpenROAD, merged with the cells' GDS, signed off with the kit's DRC and LVS.

python3 -m checks.block site    [--out lef/agil_site.lef]   write the site LEF
python3 -m checks.block route   --build build/block          OpenROAD: DEF
python3 -m checks.block merge   --build build/block          KLayout: block GDS
python3 -m checks.block signoff --build build/block [--jobs J] [--report R]
Each step writes its verdict (route.json, signoff.json) and exits 1 on a
fail; a step that cannot run (a missing tool, file or section, a crash, a
line it cannot read) fails naming it, never passes.

route: blocks/<TOP>.tcl in `openroad -exit`, one thread, through
  checks/kitrun.py as the kit's tools run: its own session and TMPDIR, a
  watchdog of OPENROAD_S s, once more after a hang or a crash. Fails when
  openroad is not on PATH, crashed or hung in both runs, exited non-zero or
  did not reach the script's last line;
  on any ERROR line, and on any WARNING line whose code KNOWN_WARNINGS does
  not list (named, with its line); when the detailed router's last count of
  violations is not 0 or its DRC report lists one; when the DEF is missing,
  cannot be read (readers/lefdef.py), or differs from the Verilog netlist:
  a component missing, extra or of another master, a net missing or with
  other connections, a signal net without wiring (unrouted), a block pin
  not placed, GND or VEE without rails and straps.
merge: klayout/merge_def.py (the DEF with the cells' stored GDS; its own
  self-check against both).
signoff: the gates, each a row of signoff.json:
  site LEF       lef/agil_site.lef equals site_lef_text(template)
  block netlist  the Verilog uses every cell of checks/cells.py, each pin of
                 every instance is connected (the ports of the cell's Verilog
                 model), no net has one connection only, every block port is used
  OpenROAD       route.json passed
  DRC block      checks/drc.py on the block GDS (5.2: 0 items)
  LVS block      the kit's LVS (strict ports) against the Verilog written as
                 SPICE with the cells' hand schematics as subcircuits (5.3)
  electromigration (block)  rails, straps, strap vias and signal routes (5.7;
                 rails() says how)
  pairs measured every differential pair's legs measured on the block GDS
                 (checks/match.py's leg); each pair's mismatch is a figure
                 against 5.4's tolerance, a miss an unmet-list row
Timing (6.3) is not run yet: it needs the Liberty files (issue 9); timing()
is the hook, and the unmet list keeps its row.
"""
import argparse
import concurrent.futures as cf
import fractions
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

from checks import cells, drc, em, kitrun, lvs, match, pins, report
from readers import kit, lefdef, netlist, spec, verilog

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = "cml_shiftreg_div2"
VERILOG = ROOT / "blocks" / f"{TOP}.v"
TCL = ROOT / "blocks" / f"{TOP}.tcl"
SITE_LEF = ROOT / "lef" / "agil_site.lef"
TEMPLATE = ROOT / "template" / "slice.tmpl"
PY = sys.executable
F = fractions.Fraction
OPENROAD_S = 600      # the watchdog; the run takes about 20 s alone
DONE = "AGIL block: done"   # the Tcl script's last line
# Warnings the OpenROAD log may hold, and why each does no harm; any other
# WARNING fails the route step naming its line, any ERROR always does.
KNOWN_WARNINGS = {
    "ORD-2011": "LEF master has no liberty cell: the Liberty files are not built yet (issue 9), "
                "nothing is timed",
    "GRT-0300": "timing is not available (no Liberty yet): the global router weighs no net as critical",
    "DRT-0349": "LEF58_ENCLOSURE with no CUTCLASS: a rule of the kit's technology LEF, read as "
                "the kit ships it, that the detailed router skips (the kit's DRC checks the "
                "enclosures)",
}
POWER = ("GND", "VEE")
REQUIRED = ["site LEF", "block netlist", "OpenROAD", "DRC block", "LVS block",
            "electromigration (block)", "pairs measured"]


class BlockError(Exception):
    pass


def cell_lefs():
    return [ROOT / "lef" / f"{c}.lef" for c in cells.CELLS]


def block_lefs(site=SITE_LEF, cell_lef_files=None):
    """The project's LEFs in reading order: the site, then the cells."""
    return [pathlib.Path(site)] + [pathlib.Path(p) for p in (cell_lef_files or cell_lefs())]


# ---------------------------------------------------------------- site LEF

def template_site(template):
    name = None
    for raw in pathlib.Path(template).read_text().splitlines():
        w = raw.split("#")[0].split()
        if len(w) >= 2 and w[0] == "site":
            name = w[1]
    if name is None:
        raise BlockError(f"{template}: no 'site <name>' line")
    return name


def um(nm):
    s = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if s == "-0" else s


def site_lef_text(template=TEMPLATE):
    """The site LEF from the template: its site name, routing grid by slice height."""
    nums = lvs.template_numbers(template)
    for k in ("grid", "slice_height"):
        if k not in nums:
            raise BlockError(f"{template}: no numeric '{k}'")
    name = template_site(template)
    return "\n".join([
        "VERSION 5.8 ;",
        f"# {name}: the routing grid by the slice height of template/slice.tmpl, written by",
        "# python3 -m checks.block site. SYMMETRY X: a row may be flipped about its",
        "# axis, so that abutting rows share a rail (GND on GND, VEE on VEE).",
        "# USEMINSPACING OBS OFF: the kit's technology LEF leaves it at LEF's default",
        "# (ON), under which the router kept only the least spacing to the cells'",
        "# obstructions: it drew a wire 0.225 um from a wide Metal2 obstruction (the",
        "# kit's DRC M2.e wants 0.24 um) in the first routed block.",
        "USEMINSPACING OBS OFF ;",
        f"SITE {name}",
        "  CLASS CORE ;",
        "  SYMMETRY X ;",
        f"  SIZE {um(nums['grid'])} BY {um(nums['slice_height'])} ;",
        f"END {name}",
        "",
        "END LIBRARY",
        ""])


def site_gate(site=SITE_LEF, template=TEMPLATE):
    try:
        want = site_lef_text(template)
        if not pathlib.Path(site).is_file():
            return row("site LEF", False, f"{site}: missing")
        got = pathlib.Path(site).read_text()
        if got != want:
            a, b = got.splitlines(), want.splitlines()
            i = next((k for k in range(max(len(a), len(b)))
                      if (a[k] if k < len(a) else None) != (b[k] if k < len(b) else None)), 0)
            return row("site LEF", False, f"{site} line {i + 1} differs from the one the template "
                       f"gives: '{a[i] if i < len(a) else '<end>'}' vs '{b[i] if i < len(b) else '<end>'}'")
        return row("site LEF", True)
    except (BlockError, lvs.LvsError, OSError) as e:
        return row("site LEF", False, f"could not run: {e}")


def row(name, ok, reason=""):
    return {"name": name, "verdict": "pass" if ok else "fail", "reason": reason}


# ---------------------------------------------------------------- netlist

def cell_ports(cell):
    """The interface of a built cell: the module header of its Verilog model."""
    return verilog.read_ports(ROOT / "cells" / cell / f"{cell}.v")


def netlist_problems(mod, built=None):
    """What is wrong with the block's structural netlist against the built cells."""
    built = list(cells.CELLS if built is None else built)
    problems = []
    used = {m for m, _n, _c, _l in mod.instances}
    for c in built:
        if c not in used:
            problems.append(f"built cell {c} is not in the block")
    count = {}
    for _d, p in mod.ports:
        count[p] = count.get(p, 0) + 1
    for master, name, conns, no in mod.instances:
        if master not in built:
            problems.append(f"line {no}: {name} is a {master}, not a built cell")
            continue
        want = cell_ports(master)
        for p in want:
            if p not in conns:
                problems.append(f"line {no}: {name}.{p} is not connected")
        for p in conns:
            if p not in want:
                problems.append(f"line {no}: {name} has no pin {p}")
        for p, net in conns.items():
            if net not in mod.wires and net not in count:
                problems.append(f"line {no}: {name}.{p} on net {net}, neither a wire nor a port")
            count[net] = count.get(net, 0) + 1
    for net, n in sorted(count.items()):
        if n < 2:
            problems.append(f"net {net} has one connection only")
    return problems


def netlist_gate(verilog_path=VERILOG):
    try:
        mod = verilog.read_structural(verilog_path)
        problems = netlist_problems(mod)
        if mod.name != TOP:
            problems.append(f"{verilog_path}: module {mod.name}, not {TOP}")
        return row("block netlist", not problems, "; ".join(problems))
    except (verilog.VerilogError, OSError) as e:
        return row("block netlist", False, f"could not run: {e}")


def block_nets(mod):
    """{net: {(instance, pin)} | ('PIN', port)} of the Verilog, as the DEF writes them."""
    nets = {p: {("PIN", p)} for _d, p in mod.ports}
    for _m, name, conns, _l in mod.instances:
        for pin, net in conns.items():
            nets.setdefault(net, set()).add((name, pin))
    return nets


# ---------------------------------------------------------------- route (OpenROAD)

WARN = re.compile(r"\[(WARNING|ERROR|CRITICAL)\s+([A-Z]+-\d+)\]")


def log_problems(text):
    """The OpenROAD log's lines that fail the step: ERROR (and CRITICAL), a
    WARNING whose code KNOWN_WARNINGS lacks, a line naming an error or a
    warning without a code (Tcl's 'Error:', OpenSTA's 'Warning:'), and no
    DONE line (the script did not run to its end)."""
    problems = []
    for no, line in enumerate(text.splitlines(), 1):
        m = WARN.search(line)
        if m:
            if m.group(1) != "WARNING" or m.group(2) not in KNOWN_WARNINGS:
                problems.append(f"log line {no}: {line.strip()}")
        elif not line.lstrip().startswith("[INFO") and re.search(r"\b(error|warning)s?\b", line, re.I):
            problems.append(f"log line {no}: {line.strip()}")
    if DONE not in text:
        problems.append(f"the log has no '{DONE}' line: the script did not run to its end")
    return problems


def router_problems(text, drc_report):
    """The detailed router's own verdict: its last violation count and its DRC report."""
    problems = []
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        problems.append("the log has no detailed-routing violation count")
    elif int(counts[-1]) != 0:
        problems.append(f"the detailed router left {counts[-1]} violation(s)")
    rpt = pathlib.Path(drc_report)
    if not rpt.is_file():
        problems.append(f"{rpt.name}: the detailed router's DRC report is missing")
    elif rpt.read_text().strip():
        first = rpt.read_text().strip().splitlines()[0]
        problems.append(f"{rpt.name} lists violations (first: {first})")
    return problems


def def_problems(d, mod):
    """The DEF against the Verilog netlist: components, nets, wiring, pins, power."""
    problems = []
    want = {name: master for master, name, _c, _l in mod.instances}
    for name, master in sorted(want.items()):
        c = d.components.get(name)
        if c is None:
            problems.append(f"component {name} is not in the DEF")
        elif c.master != master:
            problems.append(f"component {name} is a {c.master}, the netlist's a {master}")
        elif c.status not in ("PLACED", "FIXED"):
            problems.append(f"component {name} is not placed")
    for name in sorted(set(d.components) - set(want)):
        problems.append(f"component {name} is in the DEF, not in the netlist")
    for net, conns in sorted(block_nets(mod).items()):
        n = d.nets.get(net)
        if n is None:
            problems.append(f"net {net} is not in the DEF")
            continue
        if set(n.conns) != conns:
            problems.append(f"net {net} connects {sorted(n.conns)} in the DEF, {sorted(conns)} in the netlist")
        if net not in POWER and not n.paths:
            problems.append(f"net {net} is unrouted (no wiring in the DEF)")
    for net in sorted(set(d.nets) - set(block_nets(mod))):
        problems.append(f"net {net} is in the DEF, not in the netlist")
    for _dir, p in mod.ports:
        pin = d.pins.get(p)
        if pin is None or pin.status not in ("PLACED", "FIXED") or not pin.shapes:
            problems.append(f"block pin {p} is not placed")
    for net in POWER:
        s = d.specialnets.get(net)
        shapes = {p.shape for p in s.paths} if s else set()
        if not {"FOLLOWPIN", "STRIPE"} <= shapes:
            problems.append(f"{net} has no rails (FOLLOWPIN) or no straps (STRIPE) in the DEF")
    return problems


def figures_of_log(text):
    """(wire length in um, design area in um2, utilisation in %) from the log."""
    wl = re.findall(r"^Total wire length = ([\d.]+) um\.", text, re.M)
    area = re.findall(r"^Design area ([\d.]+) um\^2 ([\d.]+)% utilization\.", text, re.M)
    return (float(wl[-1]) if wl else None,
            float(area[-1][0]) if area else None, float(area[-1][1]) if area else None)


def route(build, lefs=None, verilog_path=VERILOG, tcl=TCL, openroad="openroad", seconds=OPENROAD_S):
    """Run the Tcl script in OpenROAD into build/; returns route.json's dict."""
    build = pathlib.Path(build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    lefs = [pathlib.Path(p).resolve() for p in (lefs or block_lefs())]
    log, def_path, rpt = build / "openroad.log", build / f"{TOP}.def", build / "drt.rpt"
    for old in (log, def_path, rpt):
        if old.exists():
            old.unlink()   # a stale DEF or log is never read as this run's
    result = {"gate": "OpenROAD", "verdict": "fail", "problems": [], "def": str(def_path),
              "log": str(log), "lefs": [str(p) for p in lefs], "tcl": str(tcl)}
    try:
        exe = shutil.which(openroad)
        if exe is None:
            raise BlockError(f"{openroad}: not on PATH (OpenROAD is needed for the block)")
        for p in [tcl, verilog_path, *lefs]:
            if not pathlib.Path(p).is_file():
                raise BlockError(f"{p}: missing")
        env = kitrun.env(dict(os.environ), build / "tmp")
        env.update(AGIL_TECH_LEF=str(kit.tech_lef()), AGIL_LEFS=" ".join(map(str, lefs)),
                   AGIL_VERILOG=str(pathlib.Path(verilog_path).resolve()), AGIL_OUT=str(build))
        if not kit.tech_lef().is_file():
            raise BlockError(f"{kit.tech_lef()}: the kit's technology LEF is missing")
        (build / "tmp").mkdir(exist_ok=True)
        cmd = [exe, "-exit", str(pathlib.Path(tcl).resolve())]
        result["command"] = " ".join(cmd)
        t0 = time.monotonic()
        r = kitrun.run(cmd, build, seconds, env, "OpenROAD", out_name=log.name, cwd=build,
                       clean=lambda: [p.unlink() for p in (def_path, rpt) if p.exists()])
        result["seconds"] = round(time.monotonic() - t0, 1)
        result["notes"] = r["notes"]
        if r["failure"]:
            raise BlockError(f"{r['failure']} ({log.name})")
        text, code = r["output"], r["returncode"]
        if code != 0:
            result["problems"].append(f"openroad exited {code} ({log.name})")
        result["problems"] += log_problems(text)
        result["problems"] += router_problems(text, rpt)
        d = lefdef.read_def(def_path)
        if d.design != TOP:
            result["problems"].append(f"{def_path.name}: DESIGN {d.design}, not {TOP}")
        result["problems"] += def_problems(d, verilog.read_structural(verilog_path))
        wl, area, util = figures_of_log(text)
        if wl is None or area is None:
            result["problems"].append("the log has no 'Total wire length' or 'Design area' line")
        result.update(wire_um=wl, cell_area_um2=area, utilisation_pct=util)
        x0, y0, x1, y1 = d.die
        result["die_um"] = [(x1 - x0) / 1000, (y1 - y0) / 1000]
        result["rows"] = len(d.rows)
        result["placement"] = {c.name: [c.master, c.x, c.y, c.orient] for c in d.components.values()}
    except (BlockError, lefdef.DefError, verilog.VerilogError, kit.KitError, kitrun.KitRunError,
            OSError) as e:
        result["problems"].append(str(e))
    if not result["problems"]:
        result["verdict"] = "pass"
    (build / "route.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


# ---------------------------------------------------------------- merge (KLayout)

def merge(build, lefs=None, gdss=None, out=None):
    """klayout/merge_def.py on build/<TOP>.def; (ok, message)."""
    build = pathlib.Path(build)
    lefs = [kit.tech_lef(), *(lefs or block_lefs())]
    gdss = gdss or [ROOT / "build" / c / f"{c}.gds" for c in cells.CELLS]
    out = pathlib.Path(out or build / f"{TOP}.gds")
    cmd = [PY, str(ROOT / "klayout" / "merge_def.py"), "--def", str(build / f"{TOP}.def"),
           "--lef", ",".join(map(str, lefs)), "--gds", ",".join(map(str, gdss)),
           "--map", str(kit.layer_map()), "--top", TOP, "--out", str(out)]
    p = subprocess.run(cmd, capture_output=True, text=True)
    return p.returncode == 0 and out.is_file(), (p.stdout + p.stderr).strip()


# ---------------------------------------------------------------- LVS

def write_schematic(mod, out, built=None):
    """The block's Verilog as SPICE: each cell's hand schematic as a subcircuit
    with the substrate sub! added as its last port (the cells extracted from
    the layout carry a substrate pin), and the top with one X line an instance,
    its nodes in the cell's .subckt port order, sub! joined through the block."""
    built = list(cells.CELLS if built is None else built)
    used = []
    for m, _n, _c, _l in mod.instances:
        if m not in used:
            used.append(m)
    lines = [f"* {mod.name}: written by checks/block.py from {VERILOG.relative_to(ROOT)} and the "
             f"cells' hand schematics"]
    order = {}
    for c in used:
        if c not in built:
            raise BlockError(f"{c} is not a built cell")
        path = ROOT / "cells" / c / f"{c}.spice"
        sub = netlist.one(path, c)
        order[c] = sub.ports
        text = path.read_text()
        head = re.compile(rf"^\.subckt\s+{c}\b[^\n]*$", re.M | re.I)
        if len(head.findall(text)) != 1:
            raise BlockError(f"{path}: not one '.subckt {c}' line")
        lines.append(head.sub(lambda m: m.group(0) + " sub!", text))
    lines.append(f".subckt {mod.name} {' '.join(p for _d, p in mod.ports)}")
    for m, name, conns, _l in mod.instances:
        open_ = [p for p in order[m] if p not in conns]
        if open_:
            raise BlockError(f"instance {name}: {' '.join(open_)} not connected")
        nodes = [conns[p] for p in order[m]]
        lines.append(f"X{name} {' '.join(nodes)} sub! {m}")
    lines.append(f".ends {mod.name}")
    pathlib.Path(out).write_text("\n".join(lines) + "\n")


LABELS = ((8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25))   # Metal1-5, TopMetal1 text


def block_labels(gds):
    """The names of the top cell's pin labels (the DEF's pins, drawn by the merge)."""
    try:
        return lvs.layout_pins(gds, TOP, LABELS)
    except lvs.LvsError as err:
        raise BlockError(str(err))


def lvs_block(gds, run_dir, verilog_path=VERILOG):
    """The kit's LVS of the block GDS against its Verilog as SPICE (strict ports)."""
    run_dir = pathlib.Path(run_dir)
    result = {"gate": "LVS block", "cell": TOP, "verdict": "fail", "problems": [], "notes": []}
    try:
        if not pathlib.Path(gds).is_file():
            raise BlockError(f"{gds}: no block GDS")
        run_dir.mkdir(parents=True, exist_ok=True)
        mod = verilog.read_structural(verilog_path)
        sch = run_dir / f"{TOP}.spice"
        write_schematic(mod, sch)
        result["schematic"] = str(sch)
        pins_ = block_labels(gds)
        ports = {p for _d, p in mod.ports}
        if not ports <= pins_:
            result["problems"].append(f"block pins {sorted(ports - pins_)} have no label in the GDS")
        lvsdb = lvs.kit_lvs(gds, sch, TOP, run_dir, result)
        if result["problems"] and lvsdb.is_file():
            result["mismatches"] = lvs.mismatches(lvsdb)
    except (BlockError, lvs.LvsError, kit.KitError, kitrun.KitRunError, verilog.VerilogError,
            netlist.NetlistError, OSError, RuntimeError) as e:
        result["problems"].append(str(e))
    return lvs.finish(result, run_dir)


# ---------------------------------------------------------------- electromigration

def em_limits():
    """Lines (Metal1-5: narrow range, its current, A/m), TopMetal1 (A/m) and
    cuts (Via1-4, TopVia1: A a cut) of spec.yaml 5.7, read by checks/em.py."""
    try:
        return em.limits(("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"),
                         ("Via1", "Via2", "Via3", "Via4", "TopVia1"), ("TopMetal1",))
    except em.EmError as err:
        raise BlockError(str(err))


def line_limit(lim, width_nm):
    """A line's limit (A): its narrow range's current up to that range's
    upper width, A/m times the width above it (checks/em.py's rule)."""
    return em.line_limit(lim, width_nm)[0]


class Taps:
    """A cell's rail taps: per rail net [(device, terminal, x0, x1, [amps a
    state])], x in the cell (nm), from the hand schematic, layout.txt,
    footprints.txt and the currents file; the rail pins' centre y (LEF) and
    the cell's size."""

    def __init__(self, cell, build_root, lef_file):
        from benches import currents as bench_currents
        b = pathlib.Path(build_root) / cell
        schematic = ROOT / "cells" / cell / f"{cell}.spice"
        sub = netlist.one(schematic, cell)
        insts = pins.read_insts(b / "layout.txt", cell)
        fps = pins.read_footprints(b / "footprints.txt")
        try:
            cur = bench_currents.read(b / "currents" / "currents.txt")
        except bench_currents.CurrentsError as e:
            raise BlockError(str(e))
        problems = []
        self.cell, self.taps = cell, {n: [] for n in POWER}
        for dev, term, node, _pts, fp, inst in pins.terminals(sub, insts, fps, schematic,
                                                               b / "layout.txt", problems):
            if node not in POWER:
                continue
            if (dev, term) not in cur["i"]:
                raise BlockError(f"{b / 'currents' / 'currents.txt'}: no current of {dev} {term}")
            t = pins.placement(inst[2], inst[3], inst[4])
            xs = [x for _l, box, _n in fp.terms[term] for x in ((t * box).left, (t * box).right)]
            self.taps[node].append((dev, term, min(xs), max(xs), [abs(a) for a in cur["i"][(dev, term)]]))
        if problems:
            raise BlockError(f"{cell}: " + "; ".join(problems))
        for net in POWER:   # the taps carry the port's whole current, or a tap is missing
            port = cur["ports"].get(net)
            if not self.taps[net] or port is None:
                raise BlockError(f"{cell}: no {net} taps or no {net} port current")
            for k, amps in enumerate(port):
                got = sum(t[4][k] for t in self.taps[net])
                if abs(got - abs(amps)) > max(1e-8, 1e-4 * abs(amps)):
                    raise BlockError(f"{cell}: its {net} taps carry {got:.6e} A in state {k + 1}, "
                                     f"its port {abs(amps):.6e} A")
        macro = lefdef.read_macro(lef_file)
        self.width, self.height = macro.width, macro.height
        rects = lef_rects(lef_file)
        self.rail_y = {}
        for net in POWER:
            ys = {(b.bottom + b.top) // 2 for _l, b in rects.get(net, [])}
            if len(ys) != 1:
                raise BlockError(f"{lef_file}: pin {net} is not one rail")
            self.rail_y[net] = ys.pop()
        self.height_of = {net: min(b.height() for _l, b in rects[net]) for net in POWER}
        self.port_max = {p: max(abs(a) for a in v) for p, v in cur["ports"].items()}


def lef_rects(lef_file):
    from checks import lef as lefcheck
    try:
        return lefcheck.lef_pins(lef_file)
    except lefcheck.LefError as e:
        raise BlockError(str(e))


def placed_x(comp, taps, x0, x1):
    """A cell's x range (x0, x1) in the block, by its DEF orientation."""
    if comp.orient in ("N", "FS"):
        return comp.x + x0, comp.x + x1
    if comp.orient in ("FN", "S"):
        return comp.x + taps.width - x1, comp.x + taps.width - x0
    raise BlockError(f"component {comp.name}: orientation {comp.orient} is not N, FS, FN or S")


def placed_rail_y(comp, taps, net):
    y = taps.rail_y[net]
    return comp.y + (y if comp.orient in ("N", "FN") else taps.height - y)


def window_current(users, a, b):
    """The most the taps within [a, b] draw: per cell, the largest sum over its
    states (a cell is in one state at a time), summed over the cells; and the
    cells that have a tap there."""
    total, names = F(0), []
    for name, taps in users:
        inside = [t for t in taps if t[1] > a and t[0] < b]
        if inside:
            names.append(name)
            # the decimals as written (%.6e), exactly: a current equal to its limit passes
            total += max(sum(F(repr(float(t[2][k]))) for t in inside) for k in range(len(inside[0][2])))
    return total, names


def stack_capacity(d, vias, lim):
    """The least capacity (A) of the via stack from Metal1 to TopMetal1 and the layer."""
    need = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
    have = {}
    for v in vias:
        rule = d.vias.get(v)
        if rule is None:
            raise BlockError(f"via {v} is not among the DEF's generated vias")
        have[rule["layers"][1]] = rule["rowcol"][0] * rule["rowcol"][1]
    missing = [c for c in need if c not in have]
    if missing:
        return None, f"no {' '.join(missing)}"
    caps = [(have[c] * lim[c], c) for c in need]
    return min(caps)


def rails(d, taps_of, lim):
    """Electromigration items of the block's power wiring (5.7).

    A rail is a Metal1 FOLLOWPIN of GND or VEE (the cells' own rails lie
    under it): its width is the narrower of the followpin and the cells'
    rail pins. A strap feeds the rail where a STRIPE on TopMetal1 crosses it
    with a via of every layer from Via1 to TopVia1 at the crossing. The
    cells whose rail pin of that net lies on the rail draw their current at
    their taps (the rail-net terminals of the hand schematic: load heads on
    GND, tail-resistor heads and the tap on VEE; placed by layout.txt, the
    current of each in every state from the cell's currents file). Between
    two feeds (or a feed and the rail's end) the rail carries at most what
    the taps in between draw (even if one feed took it all): a tap counts
    when it overlaps the stretch grown by half a strap width at each feed,
    so a tap under a strap counts on both sides. Per cell the largest sum
    over its states, summed over the cells of both rows that share the rail.
    Items: each such stretch of rail (Metal1 j_max x width); each feed's via
    stack with the taps of both stretches beside it (the least of its cut
    layers: cuts x the per-cut limit); each strap with the sum of its feeds
    (TopMetal1 j_max x width); each signal net with the sum of the largest
    port currents of its cells' pins against the least a wire (the narrow
    range's current) or a cut of the layers it uses carries. A rail without
    a feed, a cell on no rail, a feed missing a cut layer: the gate fails."""
    items, problems = [], []
    for net in POWER:
        s = d.specialnets.get(net)
        if s is None:
            problems.append(f"{net}: no special net in the DEF")
            continue
        rails_ = [p for p in s.paths if p.shape == "FOLLOWPIN" and p.layer == "Metal1"]
        straps = [p for p in s.paths if p.shape == "STRIPE" and p.layer == "TopMetal1"]
        vias = {}
        for p in s.paths:
            for x, y, v in p.vias:
                vias.setdefault((x, y), []).append(v)
        placed = {}
        for c in d.components.values():
            t = taps_of[c.master]
            placed[c.name] = (c, t, placed_rail_y(c, t, net))
        on_rail = set()
        strap_load = {}
        for r in rails_:
            (x0, y), (x1, _y) = r.points[0], r.points[-1]
            x0, x1 = min(x0, x1), max(x0, x1)
            feeds = []
            for st in straps:
                (sx, sy0), (_sx, sy1) = st.points[0], st.points[-1]
                if min(sy0, sy1) <= y <= max(sy0, sy1) and x0 <= sx <= x1:
                    cap = stack_capacity(d, vias.get((sx, y), []), lim)
                    feeds.append((sx, st.width, cap, st))
            feeds.sort(key=lambda f: f[0])
            users = []
            for name, (c, t, ry) in placed.items():
                if ry != y:
                    continue
                cx0, cx1 = placed_x(c, t, 0, t.width)
                if not (x0 <= cx0 and cx1 <= x1):
                    continue
                on_rail.add(name)
                users.append((name, [(*placed_x(c, t, a, b), amps) for _d, _t, a, b, amps in t.taps[net]]))
            if not users:
                continue
            width = min([r.width] + [taps_of[d.components[n].master].height_of[net] for n, _u in users])
            where = f"{net} rail y={um(y)}"
            if not feeds:
                problems.append(f"{where}: no strap feeds it")
                continue
            ends = [(x0, 0)] + [(fx, w // 2) for fx, w, _c, _s in feeds] + [(x1, 0)]
            for (a, ga), (b, gb) in zip(ends, ends[1:]):
                cur, names = window_current(users, a - ga, b + gb)
                limit = line_limit(lim["Metal1"], width)
                items.append(item("rail", f"{where} x={um(a)}..{um(b)}", "Metal1", cur, limit,
                                  cells=names, width_um=width / 1000))
            for k, (fx, w, cap, st) in enumerate(feeds):
                a = ends[k][0] - ends[k][1]
                b = ends[k + 2][0] + ends[k + 2][1]
                cur, names = window_current(users, a, b)
                if cap[0] is None:
                    problems.append(f"{where}: the feed at x={um(fx)} has {cap[1]}")
                    continue
                items.append(item("strap via", f"{where} x={um(fx)}", cap[1], cur, cap[0], cells=names))
                strap_load.setdefault(id(st), [st, F(0)])[1] += cur
        for name in sorted(set(placed) - on_rail):
            problems.append(f"component {name}: its {net} rail lies on no {net} rail of the DEF")
        for st, cur in strap_load.values():
            items.append(item("strap", f"{net} strap x={um(st.points[0][0])}", "TopMetal1", cur,
                              lim["TopMetal1"]["j"] * F(st.width) / 10 ** 9))
    for net in sorted(d.nets):
        n = d.nets[net]
        if net in POWER or not n.paths:
            continue
        cur = sum(F(repr(float(taps_of[d.components[i].master].port_max.get(p, 0.0))))
                  for i, p in n.conns if i != "PIN")
        layers = {p.layer for p in n.paths}
        cuts = {d.vias[v]["layers"][1] if v in d.vias else cut_of(v) for p in n.paths for _x, _y, v in p.vias}
        limits = [(lim[m]["i_narrow"], m) for m in layers if m in lim] + \
                 [(lim[c], c) for c in cuts if c in lim]
        unknown = sorted((layers | cuts) - set(lim))
        if unknown or not limits:
            problems.append(f"net {net}: no limit for {' '.join(unknown) or 'its wiring'}")
            continue
        limit, what = min(limits)
        items.append(item("route", f"net {net}", what, cur, limit))
    return items, problems


def cut_of(via):
    """The cut layer of one of the technology LEF's fixed vias (Via1_..., Via2_YX, TopVia1...)."""
    m = re.match(r"^(Via[1-4]|TopVia[12])", via)
    return m.group(1) if m else via


def item(kind, where, layer, current, limit, **more):
    current = F(repr(current)) if isinstance(current, float) else F(current)
    ok = current <= limit
    ratio = float(current / limit) if limit else math.inf
    return {"kind": kind, "where": where, "layer": layer, "current_A": float(current),
            "limit_A": float(limit), "ratio": round(ratio, 4), "pass": ok, **more}


def em_gate(def_path, lef_files=None, build_root=ROOT / "build"):
    result = {"gate": "electromigration (block)", "verdict": "fail", "problems": [], "items": []}
    try:
        d = lefdef.read_def(def_path)
        lim = em_limits()
        lefs = {pathlib.Path(p).stem: p for p in (lef_files or cell_lefs())}
        taps = {}
        for m in sorted({c.master for c in d.components.values()}):
            if m not in lefs:
                raise BlockError(f"component master {m}: no LEF")
            taps[m] = Taps(m, build_root, lefs[m])
        items, problems = rails(d, taps, lim)
        result["items"], result["problems"] = items, problems
        for it in items:
            if not it["pass"]:
                result["problems"].append(f"{it['kind']} {it['where']} ({it['layer']}): "
                                          f"{it['current_A']:.4e} A over {it['limit_A']:.4e} A")
        rail_items = [i for i in items if i["kind"] == "rail"]
        if rail_items:
            worst = max(rail_items, key=lambda i: i["ratio"])
            result["rail_worst"] = worst
            result["rail_cells_max"] = max(len(i["cells"]) for i in rail_items)
        if items:
            result["worst"] = max(items, key=lambda i: i["ratio"])
        else:
            result["problems"].append("no item judged")
    except (BlockError, lefdef.DefError, pins.PinsError, netlist.NetlistError, spec.SpecError,
            OSError) as e:
        result["problems"].append(f"could not run: {e}")
    if not result["problems"]:
        result["verdict"] = "pass"
    return result


# ---------------------------------------------------------------- pairs

def pairs_of(mod):
    """[(P, N)]: the netlist's nets named <x>_P with a <x>_N beside them."""
    names = set(block_nets(mod))
    return sorted((n, n[:-2] + "_N") for n in names if n.endswith("_P") and n[:-2] + "_N" in names)


def pin_centre(d, comp, pin, lef_file):
    """(metal, x, y) of the centre of an instance pin's first LEF rectangle in the block."""
    rects = lef_rects(lef_file).get(pin)
    if not rects:
        raise BlockError(f"{lef_file}: no pin {pin}")
    layer, b = rects[0]
    macro = lefdef.read_macro(lef_file)
    cx2, cy2 = b.left + b.right, b.bottom + b.top           # twice the centre, in nm
    x2 = 2 * comp.x + (cx2 if comp.orient in ("N", "FS") else 2 * macro.width - cx2)
    y2 = 2 * comp.y + (cy2 if comp.orient in ("N", "FN") else 2 * macro.height - cy2)
    return layer, x2 / 2, y2 / 2


def pair_row(p, n, len_p, len_n, lim):
    """A pair's figure: met when the mismatch is at most 5.4's tolerance."""
    tol = match.tolerance(len_p, len_n, lim)
    return {"p": p, "n": n, "len_p": match.num(len_p), "len_n": match.num(len_n),
            "mismatch": match.num(abs(len_p - len_n)), "tol": tol, "met": abs(len_p - len_n) <= tol}


def pairs_gate(gds, def_path, verilog_path=VERILOG, lef_files=None):
    """Each pair's legs on the block GDS: from its block pin's label, or for
    a net without a pin from its first instance pin in the DEF's order, to
    every cell pin on it (checks/match.py's leg on Metal1-5). The gate passes
    when every pair is measured; each pair's mismatch against 5.4's tolerance
    is a figure."""
    from checks.gdsnets import BLOCK_METALS, BLOCK_VIAS, GdsError, Nets
    result = {"gate": "pairs measured", "verdict": "fail", "problems": [], "pairs": []}
    try:
        mod = verilog.read_structural(verilog_path)
        d = lefdef.read_def(def_path)
        lefs = {pathlib.Path(p).stem: p for p in (lef_files or cell_lefs())}
        nets = Nets(gds, TOP, BLOCK_METALS, BLOCK_VIAS)
        lim = match.limits()
        labelled = {t for t, _m, _p in nets.labels}
        for p, n in pairs_of(mod):
            legs = []
            try:
                for name in (p, n):
                    if name in labelled:
                        legs.append(match.leg(nets, name, *match.pin(nets, name)) + (f"pin {name}",))
                        continue
                    inst, pin = next((i, q) for i, q in d.nets[name].conns if i != "PIN")
                    comp = d.components[inst]
                    metal, x, y = pin_centre(d, comp, pin, lefs[comp.master])
                    net = nets.net_at(metal, match.db_point(x, y))
                    if net is None:
                        raise match.MatchError(f"net {name}: {inst}.{pin} at ({x},{y}) is on no metal")
                    legs.append(match.leg(nets, name, metal, match.db_point(x, y), net, (x, y))
                                + (f"{inst}.{pin}",))
            except (match.MatchError, BlockError, KeyError, StopIteration) as e:
                result["problems"].append(f"pair {p} {n}: could not be measured: {e}")
                continue
            (lp, _tp, sp), (ln, _tn, sn) = legs
            result["pairs"].append({**pair_row(p, n, lp, ln, lim), "start_p": sp, "start_n": sn})
        if not result["pairs"]:
            result["problems"].append("no pair measured")
    except (BlockError, match.MatchError, GdsError, lefdef.DefError, verilog.VerilogError,
            spec.SpecError, OSError, RuntimeError) as e:
        result["problems"].append(f"could not run: {e}")
    if not result["problems"]:
        result["verdict"] = "pass"
    return result


def pair_figures(pairs_result, run):
    return [{"name": f"pair {r['p']} {r['n']} mismatch (5.4, routed by OpenROAD)", "value": r["mismatch"],
             "unit": "nm", "limit": f"<= {r['tol']} nm", "corner": "-",
             "verdict": "met" if r["met"] else "unmet",
             "why": "OpenROAD routes each leg on its own (no pair routing)" if not r["met"] else ""}
            for r in pairs_result["pairs"]]


# ---------------------------------------------------------------- timing (hook)

LIBERTY = [ROOT / "lib" / "agil_typical.lib", ROOT / "lib" / "agil_slow.lib"]


def timing():
    """The hook for 6.3 (issue 9): OpenSTA on the routed block with the
    Liberty files, an SDC written from spec.yaml "6 views and block"."6.3
    block", slack per corner. Not built: returns what the report says; the
    unmet list keeps the row 'block timing (6.3)', and no gate row is
    claimed for it."""
    missing = [str(p.relative_to(ROOT)) for p in LIBERTY if not p.is_file()]
    return {"run": False, "why": f"not run: needs the Liberty files ({', '.join(missing) or 'lib/'}, "
                                 f"issue 9); no SDC is written yet"}


# ---------------------------------------------------------------- sign-off

def signoff(build, jobs=2, report_path=ROOT / "reports" / "block.md"):
    build = pathlib.Path(build)
    gds, def_path = build / f"{TOP}.gds", build / f"{TOP}.def"
    gates, t0 = [], time.monotonic()
    gates.append(site_gate())
    gates.append(netlist_gate())
    try:
        r = json.loads((build / "route.json").read_text())
        gates.append(row("OpenROAD", r.get("verdict") == "pass", "; ".join(r.get("problems", []))))
    except (OSError, ValueError) as e:
        r = {}
        gates.append(row("OpenROAD", False, f"could not run: no readable route.json ({e})"))
    if not gds.is_file():
        gates.append(row("merge", False, f"{gds}: no block GDS"))
    with cf.ThreadPoolExecutor(max_workers=max(1, min(2, jobs))) as pool:
        fut_drc = pool.submit(drc.run, gds, TOP, build / "drc")
        fut_lvs = pool.submit(lvs_block, gds, build / "lvs")
        em_res = em_gate(def_path)
        pr = pairs_gate(gds, def_path)
        d_res, l_res = fut_drc.result(), fut_lvs.result()
    gates.append(row("DRC block", d_res["verdict"] == "pass",
                     "; ".join(d_res["problems"] + [f"{k}: {v}" for k, v in d_res.get("rules", {}).items()])))
    gates.append(row("LVS block", l_res["verdict"] == "pass",
                     "; ".join(l_res["problems"] + l_res.get("mismatches", [])[:10])))
    gates.append(row("electromigration (block)", em_res["verdict"] == "pass", "; ".join(em_res["problems"])))
    gates.append(row("pairs measured", pr["verdict"] == "pass", "; ".join(pr["problems"])))
    names = [g["name"] for g in gates]
    for want in REQUIRED:
        if want not in names:
            gates.append(row(want, False, "no result"))
    run = report.run_id()
    data = {"cell": "block", "top": TOP, "run": run, "gates": gates,
            "figures": pair_figures(pr, run), "route": r, "drc": d_res, "lvs": l_res, "em": em_res,
            "pairs": pr, "timing": timing(), "seconds": round(time.monotonic() - t0, 1)}
    try:
        write_report(data, report_path)
    except (OSError, KeyError, TypeError, ValueError) as e:
        gates.append(row("report", False, f"{report_path}: cannot be written ({e})"))
    (build / "signoff.json").write_text(json.dumps(data, indent=1) + "\n")
    return data


def write_report(s, path):
    r, em_res, pr = s["route"], s["em"], s["pairs"]
    counts = {}
    for master, *_rest in r.get("placement", {}).values():
        counts[master] = counts.get(master, 0) + 1
    out = [f"# Block {s['top']} (specification 6.2)", "",
           f"Run: {s['run']}; the block's steps `python3 -m checks.block route`, `merge` and "
           f"`signoff`. Every figure below is from that run.", "",
           "## Cells, area, wire", "",
           "| cells used | " + ", ".join(f"{m} x {n}" for m, n in sorted(counts.items())) + " |",
           "|---|---|",
           f"| placement | " + "; ".join(f"{k} {v[0]} at ({um(v[1])}, {um(v[2])}) um {v[3]}"
                                        for k, v in sorted(r.get("placement", {}).items())) + " |",
           f"| die | {r.get('die_um', ['?', '?'])[0]} x {r.get('die_um', ['?', '?'])[1]} um, "
           f"{r.get('rows', '?')} rows of AGILSite |",
           f"| cell area | {r.get('cell_area_um2')} um2, utilisation {r.get('utilisation_pct')} % "
           f"(OpenROAD's report_design_area) |",
           f"| signal wire length | {r.get('wire_um')} um (the detailed router's total) |",
           f"| OpenROAD run | {r.get('seconds')} s, one thread |", "",
           "## Gates", "", "| gate | verdict | reason |", "|---|---|---|"]
    for g in s["gates"]:
        out.append(f"| {g['name']} | {g['verdict'].upper()} | {g['reason'] or '-'} |")
    d = s["drc"]
    out += ["", f"DRC (5.2, the kit's run_drc.py, --no_density, main and maximal decks): "
                f"{d.get('items')} items. LVS (5.3, the kit's run_lvs.py, strict ports, against "
                f"{VERILOG.relative_to(ROOT)} written as SPICE): {s['lvs']['verdict'].upper()}.", "",
            "## Differential pairs (5.4, drawn on the block GDS)", "",
            "OpenROAD routes each leg on its own, so the legs differ; a pair over the tolerance "
            "is an unmet-list figure.", "",
            "| pair | leg P (um) | leg N (um) | mismatch (um) | tolerance (um) | verdict |",
            "|---|---|---|---|---|---|"]
    for p in pr["pairs"]:
        out.append(f"| {p['p']} {p['n']} | {p['len_p'] / 1000:.3f} | {p['len_n'] / 1000:.3f} | "
                   f"{p['mismatch'] / 1000:.3f} | {p['tol'] / 1000:.3f} | "
                   f"{'met' if p['met'] else 'UNMET'} |")
    out += ["", "## Electromigration of the block's power wiring (5.7)", ""]
    if em_res.get("rail_worst"):
        w = em_res["rail_worst"]
        out.append(f"Worst rail stretch between two straps: {w['where']}, {w['current_A'] * 1e3:.3f} mA "
                   f"against {w['limit_A'] * 1e3:.3f} mA (Metal1 {w['width_um']} um), drawn by "
                   f"{len(w['cells'])} cell(s) ({', '.join(w['cells'])}); at most "
                   f"{em_res['rail_cells_max']} cells between two straps on any rail.")
    if em_res.get("worst"):
        w = em_res["worst"]
        out.append(f"Worst item of all: {w['kind']} {w['where']} ({w['layer']}), ratio {w['ratio']}.")
    out += ["", "| kind | items | worst ratio |", "|---|---|---|"]
    for kind in ("rail", "strap via", "strap", "route"):
        its = [i for i in em_res["items"] if i["kind"] == kind]
        if its:
            out.append(f"| {kind} | {len(its)} | {max(i['ratio'] for i in its)} |")
    out += ["", "## Timing (6.3)", "", f"Slack per corner: {s['timing']['why']}.", ""]
    pathlib.Path(path).write_text("\n".join(out))


def rollup(data):
    bad = [g for g in data["gates"] if g["verdict"] != "pass"]
    return [f"{g['name']}: {g['reason']}" for g in bad]


# ---------------------------------------------------------------- command line

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="step", required=True)
    s = sub.add_parser("site")
    s.add_argument("--out", default=str(SITE_LEF))
    for name in ("route", "merge", "signoff"):
        p = sub.add_parser(name)
        p.add_argument("--build", required=True)
        p.add_argument("--jobs", type=int, default=2)
        p.add_argument("--report", default=str(ROOT / "reports" / "block.md"))
    a = ap.parse_args(argv)
    if a.step == "site":
        pathlib.Path(a.out).write_text(site_lef_text())
        return 0
    if a.step == "route":
        r = route(a.build)
        print(f"block route (OpenROAD): {r['verdict'].upper()}")
        for p in r["problems"]:
            print(f"  {p}")
        return 0 if r["verdict"] == "pass" else 1
    if a.step == "merge":
        ok, msg = merge(a.build)
        print(f"block merge: {'PASS' if ok else 'FAIL'}\n  {msg}")
        return 0 if ok else 1
    data = signoff(a.build, a.jobs, pathlib.Path(a.report))
    bad = rollup(data)
    for g in data["gates"]:
        print(f"  {g['name']}: {g['verdict'].upper()}{' - ' + g['reason'] if g['reason'] else ''}")
    for f in data["figures"]:
        print(f"  figure {f['name']}: {f['value']} nm, {f['limit']}: {f['verdict']}")
    print(f"block sign-off: {'FAIL' if bad else 'PASS'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
