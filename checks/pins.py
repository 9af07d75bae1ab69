"""Pin-label gate: each top-level pin label of a cell's GDS sits on the net
the hand schematic gives that name.

python3 -m checks.pins --gds G --cell C --schematic S --ports V --layout L
                       --footprints F --out-dir D
(V: the cell's Verilog model, whose module header is its interface; L: the
layout.txt agil wrote; F: the footprints.txt of the kit PCell variants)
Writes D/pins.json; prints the verdict; exits 0 on pass, 1 on fail.

Nets are those of checks/gdsnets.py (KLayout LayoutToNetlist on Metal1-3,
Via1-2; Cont left out, so a device terminal's metal joins only what is drawn
onto it). Labels are the top-level texts on Metal1-3, datatype 25. The kit
LVS deck is not used. For cell C:
1. every label lands on a net: drawn metal of its own layer under its point
   (a label on no metal fails);
2. each interface port (the Verilog module header) has exactly one label and
   every label names an interface port (a missing, unknown or duplicated
   label fails, naming it);
3. no net carries two different label names (a short, or a label over
   another net's wire);
4. the right net: every device terminal the schematic puts on net X is
   probed in the extraction (LayoutToNetlist.probe_net at the centre of each
   of the terminal's shapes from footprints.txt, on its layer, placed as
   klayout/assemble.py places the inst of layout.txt: Trans(x, y) * (M90 if
   MY else R0)) and must give the net under label X; no terminal the
   schematic puts on another net (another port or an internal net) may give
   it. A problem names the label, the terminal and the net found.
Before probing, each schematic device must have an inst of the same PCell in
layout.txt, that inst must be an instance of the GDS top cell (same PCell,
origin, orientation and bounding box as its footprint), and each terminal
shape of its footprint must be drawn metal in that instance's cell; otherwise
the probes would read another layout, and the check fails.
Anything that cannot be read (GDS, cell, schematic, interface, layout.txt,
footprints.txt, a garbled line) fails with file:line where there is one.
"""
import argparse
import importlib.util
import json
import pathlib
import sys

import klayout.db as db

from checks import gate
from checks.gdsnets import METALS, GdsError, Nets
from readers import netlist
from readers.verilog import VerilogError, read_ports

ROOT = pathlib.Path(__file__).resolve().parent.parent
GATE = "pin labels"
# the terminal of each SPICE node, in node order (None: the substrate, no shape)
TERMINALS = {"npn13G2": ("C", "B", "E", None), "rppd": ("1", "2", None),
             "rsil": ("1", "2", None), "rhigh": ("1", "2", None), "ptap1": ("1", None)}
FOOTPRINT_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                    "Via1", "Via2", "Via3", "Via4")


class PinsError(Exception):
    pass


def _assemble():
    """klayout/assemble.py as a module: it reads layout.txt (parse) and the
    boxes and parameters of such lines (box, param_words)."""
    spec = importlib.util.spec_from_file_location("agil_assemble", ROOT / "klayout" / "assemble.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


ASM = _assemble()


class Footprint:
    def __init__(self, pcell, params, path, line):
        self.pcell, self.params, self.path, self.line = pcell, params, path, line
        self.bbox = None
        self.terms = {}   # name -> [(layer, Box, line)]


def _box(words, where):
    try:
        return ASM.box(words, "box")
    except ASM.LayoutError as e:
        raise PinsError(f"{where}: {e}")


def _params(words, where):
    try:
        return ASM.param_words(words)
    except ASM.LayoutError as e:
        raise PinsError(f"{where}: {e}")


def read_footprints(path):
    """{(pcell, frozenset(params)): Footprint} from footprints.txt (docs/flow.md)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PinsError(f"{path}: no footprints.txt")
    found, cur = {}, None
    for no, raw in enumerate(path.read_text().split("\n"), 1):
        where = f"{path}:{no}"
        w = raw.split()
        if not w or w[0].startswith("#"):
            continue
        if w[0] == "footprint":
            if cur is not None:
                raise PinsError(f"{where}: footprint inside footprint {cur.pcell} (no 'end')")
            if len(w) < 2:
                raise PinsError(f"{where}: expected 'footprint <pcell> <param>=<value> ...'")
            cur = Footprint(w[1], _params(w[2:], where), path, no)
            key = (cur.pcell, frozenset(cur.params.items()))
            if key in found:
                raise PinsError(f"{where}: footprint {' '.join(w[1:])} given twice")
            found[key] = cur
        elif cur is None:
            raise PinsError(f"{where}: '{w[0]}' outside a footprint block")
        elif w[0] == "bbox":
            if len(w) != 5 or cur.bbox is not None:
                raise PinsError(f"{where}: expected one 'bbox <x0> <y0> <x1> <y1>'")
            cur.bbox = _box(w[1:5], where)
        elif w[0] == "term":
            if len(w) != 7:
                raise PinsError(f"{where}: expected 'term <name> <layer> <x0> <y0> <x1> <y1>'")
            if w[2] not in FOOTPRINT_LAYERS:
                raise PinsError(f"{where}: term layer '{w[2]}' is not one of {' '.join(FOOTPRINT_LAYERS)}")
            cur.terms.setdefault(w[1], []).append((w[2], _box(w[3:7], where), no))
        elif w[0] == "shape":
            if len(w) != 7 or w[1] not in FOOTPRINT_LAYERS:
                raise PinsError(f"{where}: expected 'shape <layer> <x0> <y0> <x1> <y1> <term|->'")
            _box(w[2:6], where)
        elif w[0] == "end":
            if len(w) != 1:
                raise PinsError(f"{where}: expected 'end'")
            if cur.bbox is None:
                raise PinsError(f"{where}: footprint {cur.pcell} has no bbox line")
            cur = None
        else:
            raise PinsError(f"{where}: unknown keyword '{w[0]}'")
    if cur is not None:
        raise PinsError(f"{path}: footprint {cur.pcell} (line {cur.line}) has no 'end' (truncated?)")
    if not found:
        raise PinsError(f"{path}: no footprint")
    return found


def read_insts(path, cell):
    """{dev: (line, pcell, x, y, orient, params)} from layout.txt, read by
    klayout/assemble.py's own parser."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PinsError(f"{path}: no layout.txt")
    try:
        (name, _w, _h), insts, _shapes, _pins = ASM.parse(str(path))
    except ASM.LayoutError as e:
        raise PinsError(str(e))
    if name != cell:
        raise PinsError(f"{path}: the cell line names {name}, not {cell}")
    found = {}
    for no, dev, pcell, x, y, orient, params in insts:
        if dev in found:
            raise PinsError(f"{path}:{no}: inst {dev} given twice (first at line {found[dev][0]})")
        found[dev] = (no, pcell, x, y, orient, params)
    return found


def placement(x, y, orient):
    """The instance transform klayout/assemble.py uses."""
    return db.Trans(x, y) * (db.Trans.M90 if orient == "MY" else db.Trans.R0)


class Probe:
    """Net identity and description of LayoutToNetlist.probe_net results."""

    def __init__(self, nets, cell):
        self.nets, self.cell = nets, cell
        self.dbu = nets.layout.dbu

    def at(self, layer, point):
        """(key, net, path) of the net under an integer point (nm) on a
        Metal layer; (None, None, None) on no metal. key tells nets apart
        across the hierarchy (a device-internal net of two instances of one
        PCell variant differs by its subcircuit path; where KLayout gives no
        subcircuit, the probe's own layer and point stand for it)."""
        path = []
        net = self.nets.l2n.probe_net(self.nets.layers[layer],
                                      db.DPoint(point[0] * self.dbu, point[1] * self.dbu), path)
        if net is None:
            return None, None, None
        if any(sc is None for sc in path):
            where = ("unresolved", layer, point)
        else:
            where = tuple((sc.circuit_ref().name, sc.id()) for sc in path)
        return (where, net.circuit().name, net.cluster_id), net, path

    def name(self, net, path):
        if not path and net.circuit().name == self.cell:
            return f"{self.cell} net {net.expanded_name()}"
        if path and all(sc is not None for sc in path):
            where = "/".join(f"{sc.circuit_ref().name}:{sc.expanded_name()}" for sc in path)
        else:
            where = net.circuit().name
        return f"net {net.expanded_name()} inside {where} (device metal not joined to {self.cell})"


def um(v):
    s = f"{v / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if s == "-0" else s


def at_text(layer, p):
    return f"{layer} at {um(p[0])} {um(p[1])} um"


def check_instance(nets, gds, layout, dev, inst, fp):
    """Problems if the layout.txt inst is not the GDS instance the probes assume."""
    no, pcell, x, y, orient, _params = inst
    t = placement(x, y, orient)
    for i in nets.top.each_inst():
        c = i.cell
        base = c.basic_name() if c.is_proxy() else c.name.split("$")[0]
        if i.is_regular_array() or base != pcell or i.cell_inst.trans != t or c.bbox() != fp.bbox:
            continue
        problems = []
        for term, shapes in sorted(fp.terms.items()):
            for layer, box, fno in shapes:
                if layer not in METALS:
                    continue
                li = nets.layout.find_layer(*METALS[layer])
                drawn = db.Region(c.begin_shapes_rec(li)) if li is not None else db.Region()
                if not (db.Region(box) - drawn).is_empty():
                    problems.append(f"{fp.path}:{fno}: {dev}: terminal {term} {layer} box "
                                    f"{box} is not drawn metal of {c.name} in {gds}")
        return problems
    return [f"{layout}:{no}: inst {dev} {pcell} at {x} {y} {orient}: {gds} has no such "
            f"instance of {nets.top.name} (same PCell, origin, orientation and footprint bbox)"]


def terminals(sub, insts, footprints, schematic, layout, problems):
    """[(dev, term, node, [(layer, point)], footprint, inst)] of every
    schematic device terminal with a shape: the centre of each terminal
    shape, placed by the device's layout.txt inst. What does not fit is
    added to problems."""
    out = []
    for d in sub.devices:
        where = f"{schematic}:{d.line}"
        if d.model not in TERMINALS:
            problems.append(f"{where}: {d.name}: no terminal names known for model {d.model}")
            continue
        names = TERMINALS[d.model]
        if len(d.nodes) != len(names):
            problems.append(f"{where}: {d.name}: {d.model} has {len(d.nodes)} nodes, expected {len(names)}")
            continue
        if d.name not in insts:
            problems.append(f"{where}: {d.name}: no inst line in {layout}")
            continue
        no, pcell, x, y, orient, params = insts[d.name]
        if pcell != d.model:
            problems.append(f"{layout}:{no}: inst {d.name} is a {pcell}, the schematic's "
                            f"{d.name} a {d.model}")
            continue
        fp = footprints.get((pcell, frozenset(params.items())))
        if fp is None:
            problems.append(f"{layout}:{no}: inst {d.name}: no footprint "
                            f"{pcell} {' '.join(f'{k}={v}' for k, v in params.items())}")
            continue
        t = placement(x, y, orient)
        for term, node in zip(names, d.nodes):
            if term is None:
                continue
            shapes = fp.terms.get(term)
            if not shapes:
                problems.append(f"{fp.path}:{fp.line}: footprint {pcell} has no terminal {term} "
                                f"(needed for {d.name} node {node})")
                continue
            pts = []
            for layer, box, fno in shapes:
                if layer not in METALS:
                    problems.append(f"{fp.path}:{fno}: terminal {term} on {layer}, "
                                    f"outside the extracted Metal1-3")
                    continue
                b = (t * box).to_dtype(1.0)
                pts.append((layer, (b.center().x, b.center().y)))
            out.append((d.name, term, node, pts, fp, (no, pcell, x, y, orient, params)))
    return out


def check(gds, cell, schematic, ports_file, layout, footprints_file):
    """(problems, labels) of the four rules; PinsError, GdsError, ... on what
    cannot be read."""
    ports = read_ports(ports_file)
    sub = netlist.one(schematic, cell)
    footprints = read_footprints(footprints_file)
    insts = read_insts(layout, cell)
    nets = Nets(gds, cell)
    probe = Probe(nets, cell)
    problems = []

    # 1. each label on a net
    placed = []   # (text, layer, point, key, description)
    for text, layer, p in nets.labels:
        pt = (p.x, p.y)
        key, net, path = probe.at(layer, pt)
        if key is None:
            problems.append(f"label {text} ({at_text(layer, pt)}): on no {layer} shape (no net)")
            placed.append((text, layer, pt, None, f"no net ({at_text(layer, pt)})"))
        else:
            placed.append((text, layer, pt, key, probe.name(net, path)))

    # 2. one label a port, only ports
    for port in ports:
        mine = [l for l in placed if l[0] == port]
        if not mine:
            problems.append(f"port {port}: no label in {gds}")
        elif len(mine) > 1:
            problems.append(f"label {port}: duplicated, {len(mine)} labels at "
                            + ", ".join(at_text(l[1], l[2]) for l in mine))
    for text, layer, pt, _k, _d in placed:
        if text not in ports:
            problems.append(f"label {text} ({at_text(layer, pt)}): not a port of the interface "
                            f"'{' '.join(ports)}' ({ports_file})")

    # 3. no net with two names
    by_net = {}
    for text, _layer, _pt, key, desc in placed:
        if key is not None:
            by_net.setdefault(key, (desc, set()))[1].add(text)
    for desc, names in by_net.values():
        if len(names) > 1:
            problems.append(f"{desc} carries labels {' and '.join(sorted(names))} "
                            f"(a short, or a label over another net's wire)")

    # 4. the right net, by the schematic's device terminals
    terms = terminals(sub, insts, footprints, schematic, layout, problems)
    seen = set()
    for dev, _term, _node, _pts, fp, inst in terms:
        if dev not in seen:
            seen.add(dev)
            problems += check_instance(nets, gds, layout, dev, inst, fp)
    probed = []   # (dev, term, node, layer, point, key, description)
    for dev, term, node, pts, _fp, _inst in terms:
        for layer, pt in pts:
            key, net, path = probe.at(layer, pt)
            desc = probe.name(net, path) if key is not None else f"no net ({at_text(layer, pt)})"
            probed.append((dev, term, node, layer, pt, key, desc))
    nodes = {node for _d, _t, node, *_rest in probed}
    for port in ports:
        if port not in nodes:
            problems.append(f"port {port}: the schematic {schematic} puts no device terminal "
                            f"on it, so its label cannot be checked")
    for text, layer, pt, key, desc in placed:
        if text not in ports or key is None:
            continue
        for dev, term, node, tl, tp, tkey, tdesc in probed:
            if node == text and tkey != key:
                problems.append(f"label {text} ({at_text(layer, pt)}) is on {desc}; terminal "
                                f"{dev}.{term} of net {text} ({at_text(tl, tp)}) is on {tdesc}")
            elif node != text and tkey == key:
                problems.append(f"label {text} ({at_text(layer, pt)}) is on {desc}, which also "
                                f"holds terminal {dev}.{term} of net {node} ({at_text(tl, tp)})")

    # the labels' nets, with the terminals found on them
    labels = {}
    for text, _layer, _pt, key, desc in placed:
        on = sorted({f"{dev}.{term}" for dev, term, *_r, tkey, _td in probed
                     if key is not None and tkey == key})
        if key is not None:
            desc = f"{desc} ({' '.join(on) or 'no device terminal'})"
        labels[text] = desc if text not in labels else f"{labels[text]}; {desc}"
    return problems, labels


def run(gds, cell, schematic, ports_file, layout, footprints, out_dir):
    out_dir = pathlib.Path(out_dir)
    result = {"gate": GATE, "cell": cell, "gds": str(gds), "verdict": "fail",
              "problems": [], "labels": {}}
    try:
        for p, what in ((schematic, "schematic"), (ports_file, "interface (Verilog model)")):
            if not pathlib.Path(p).is_file():
                raise PinsError(f"{p}: no {what}")
        result["problems"], result["labels"] = check(gds, cell, schematic, ports_file, layout,
                                                     footprints)
    except (PinsError, GdsError, VerilogError, netlist.NetlistError, OSError, RuntimeError) as e:
        result["problems"].append(str(e))
    if not result["problems"]:
        result["verdict"] = "pass"
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "pins.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--schematic", required=True)
    ap.add_argument("--ports", required=True, help="the interface: the Verilog model cells/C/C.v")
    ap.add_argument("--layout", required=True, help="layout.txt written by agil")
    ap.add_argument("--footprints", required=True, help="footprints.txt of the PCell variants")
    ap.add_argument("--out-dir", required=True)
    a = ap.parse_args(argv)
    r = run(a.gds, a.cell, a.schematic, a.ports, a.layout, a.footprints, a.out_dir)
    details = [f"{name}: {desc}" for name, desc in sorted(r["labels"].items())]
    return gate.report(f"pins {a.cell}", r, details)


if __name__ == "__main__":
    sys.exit(main())
