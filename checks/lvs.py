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
"""
import argparse
import json
import pathlib
import re
import subprocess
import sys

from checks import gate, netlist
from checks.kit import KitError, klayout_env, lvs_script, python_exe

TIMEOUT = 3600   # a hung run is a fail, not a wait
TOLERANCE = None  # W/L tolerance of the LVS setup: none, exact match
MATCH = "Congratulations! Netlists match."
STATUS = re.compile(r"\|\s*Status\s*\|\s*(\S+)\s*\|")
LABEL_LAYERS = ((8, 25), (10, 25), (30, 25))   # Metal1-3 pin text


class LvsError(Exception):
    pass


MODULE = re.compile(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;", re.S)
PORT = re.compile(r"^(?:(?:input|output|inout)\s+)?(?:(?:wire|reg|logic)\s+)?(\w+)$")


def read_ports(path):
    """The cell's interface: the port list of its Verilog model's module
    header (ANSI style), in order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LvsError(f"{path}: no Verilog model")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    m = MODULE.search(text)
    if not m:
        raise LvsError(f"{path}: no 'module NAME (...);' header")
    line = text[:m.start()].count("\n") + 1
    ports = []
    for item in m.group(2).split(","):
        pm = PORT.match(item.strip())
        if not pm:
            raise LvsError(f"{path}:{line}: cannot read port '{item.strip()}'")
        if pm.group(1) in ports:
            raise LvsError(f"{path}:{line}: port {pm.group(1)} listed twice")
        ports.append(pm.group(1))
    return ports


def layout_pins(gds, cell):
    """Names of the pin labels (Metal1-3 text) in the GDS top cell."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise LvsError(f"{gds}: no cell {cell}")
    names = set()
    for ln, dt in LABEL_LAYERS:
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


def run(gds, schematic, cell, ports_file, run_dir):
    run_dir = pathlib.Path(run_dir)
    result = {"gate": "lvs", "cell": cell, "verdict": "fail", "problems": [],
              "tolerance": "none (exact W/L match)"}
    try:
        for p, what in ((gds, "GDS"), (schematic, "schematic")):
            if not pathlib.Path(p).is_file():
                raise LvsError(f"{p}: no {what}")
        ports = read_ports(ports_file)
        result["problems"] += port_order(schematic, cell, ports, layout_pins(gds, cell))
        script = lvs_script()
        if not script.is_file():
            raise KitError(f"{script}: the kit's run_lvs.py is missing")
        run_dir.mkdir(parents=True, exist_ok=True)
        # outputs are named after the GDS file (kit notes), not the top cell
        base = pathlib.Path(gds).name.split(".")[0]
        for pat in (f"{base}.log", f"{base}.lvsdb", f"{base}_extracted.cir", "lvs_run_*.log"):
            for old in run_dir.glob(pat):
                old.unlink()   # a stale log must not be read as this run's
        cmd = [python_exe(), str(script), f"--layout={pathlib.Path(gds).resolve()}",
               f"--netlist={pathlib.Path(schematic).resolve()}", f"--topcell={cell}",
               f"--run_dir={run_dir.resolve()}", "--run_mode=deep"]
        result["command"] = " ".join(cmd)
        proc = subprocess.run(cmd, env=klayout_env(), capture_output=True, text=True,
                              timeout=TIMEOUT)
        (run_dir / "run_lvs.out").write_text(proc.stdout + proc.stderr)
        lvs_log = run_dir / f"{base}.log"
        drivers = sorted(run_dir.glob("lvs_run_*.log"))
        if not lvs_log.is_file() or len(drivers) != 1:
            raise LvsError(f"run_lvs.py left no {lvs_log.name} or not one lvs_run_*.log "
                           f"(exit {proc.returncode}, see run_lvs.out)")
        result["problems"] += verdict(lvs_log.read_text(errors="replace"),
                                      drivers[0].read_text(errors="replace"))
        lvsdb = run_dir / f"{base}.lvsdb"
        if result["problems"] and lvsdb.is_file():
            names = {(d.model.upper(), d.name[1:]): d.name
                     for d in netlist.one(schematic, cell).devices}
            result["mismatches"] = mismatches(lvsdb, names)
    except (LvsError, KitError, netlist.NetlistError, OSError, RuntimeError,
            subprocess.TimeoutExpired) as e:
        result["problems"].append(str(e))
    if not result["problems"]:
        result["verdict"] = "pass"
    if run_dir.is_dir():
        (run_dir / "lvs.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--schematic", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--ports", required=True, help="the interface: the Verilog model cells/C/C.v")
    ap.add_argument("--run-dir", required=True)
    a = ap.parse_args(argv)
    r = run(a.gds, a.schematic, a.cell, a.ports, a.run_dir)
    return gate.report(f"lvs {a.cell}", r, r.get("mismatches", []))


if __name__ == "__main__":
    sys.exit(main())
