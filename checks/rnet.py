"""Wire resistance: each net's resistor network from the drawn metal, and
the extracted netlist with it merged in (part of the extraction gate,
checks/pex.py, which runs it after klayout-pex).

Networks (networks()): nets from the GDS by checks/gdsnets.Nets (KLayout's
LayoutToNetlist, Metal1-3 and Via1-2; Cont left out, so a device terminal's
metal joins only what is drawn onto it). For each net of the hand
schematic (sub! aside), KLayout's pex module (RNetExtractor, square
counting) on the net's shapes on Metal1-3 and Via1-2, the sub-cells' metal
included, with these ports: the pin label of a port net (a vertex port at
the label), and every device terminal the schematic puts on the net (a
polygon port: the terminal's shape from footprints.txt, placed as
klayout/assemble.py places the inst of layout.txt). Sheet resistances and
via resistances per cut come from tech/wire_resistance.yaml (the kit's
process specification, 2.13 and 2.14); a via's resistance is given to the
module per area, the cut's size from the kit's DRC deck (checks/em.py's
cut_rules). Each net fails, naming it, when: its terminals or its pin lie
on more than one drawn net; a port got no node in the network (the module
drops such ports silently); a port's nodes do not all join the others (the
network falls apart); a number is not finite and positive.

The network file (write_networks/read_networks), a line each:
    net <net> anchor <port>        the port a net's capacitance hangs on
    port <net> <port> <node>       every port of the net and its node
    r <net> <node> <node> <ohms>
    end                            the last line: a truncated file has none
A port is `pin` (the label) or `<device>.<terminal>`; a node is a port's
name or `n<k>` (an inner node). A net's anchor is its pin, else its first
terminal in the schematic's order.

Merged netlist (merge()): klayout-pex's netlist with each device terminal
on its own node of its net's network (`<net>.<device>.<terminal>`; a port
net's pin node is the port itself), the network's resistors between them
(`RW<k>`), and klayout-pex's coupling capacitances kept, each end attached
to its net's anchor node (the README states this rule); sub! stays as it
is. With scale 0 every resistor is a short: each net is one node again,
the capacitance-only netlist under other node names (the test of 0.1 %).
"""
import collections
import math
import pathlib

import yaml

from checks import pins
from checks.gdsnets import METALS, VIAS, Nets
from readers import netlist

ROOT = pathlib.Path(__file__).resolve().parent.parent
TECH = ROOT / "tech" / "wire_resistance.yaml"
SUBSTRATE = "sub!"
PIN = "pin"


class RnetError(Exception):
    pass


def tech(path=None):
    """({metal: ohm per square}, {via: ohm per cut}) of the resistance file."""
    path = pathlib.Path(path or TECH)
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise RnetError(f"{path}: no readable resistance file ({e})")
    out = []
    for key, names in (("sheet_ohm_per_square", METALS), ("via_ohm_per_cut", VIAS)):
        given = (data or {}).get(key) if isinstance(data, dict) else None
        if not isinstance(given, dict):
            raise RnetError(f"{path}: no '{key}' section")
        vals = {}
        for n in names:
            v = given.get(n)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
                raise RnetError(f"{path}: {key} {n} is not a positive number: {v!r}")
            vals[n] = float(v)
        out.append(vals)
    return tuple(out)


def extractor_tech(sheet, via, cuts):
    """KLayout's RExtractorTech: layer ids 1.. for Metal1-3 and Via1-2 (in
    that order); a via's resistance per area (ohm um^2) = per cut x cut area."""
    import klayout.pex as kp
    ids = {n: i for i, n in enumerate([*METALS, *VIAS], 1)}
    t = kp.RExtractorTech()
    for m, r in sheet.items():
        c = kp.RExtractorTechConductor()
        c.layer, c.resistance = ids[m], r
        c.algorithm = kp.RExtractorTechConductor.SquareCounting
        t.add_conductor(c)
    for v, (_ld, lo, hi) in VIAS.items():
        a_nm = cuts[v][0]
        x = kp.RExtractorTechVia()
        x.cut_layer, x.bottom_conductor, x.top_conductor = ids[v], ids[lo], ids[hi]
        x.resistance = via[v] * (a_nm / 1000.0) ** 2
        t.add_via(x)
    return t, ids


class Network:
    """One net's resistor network: ports {port: node}, elements [(a, b, ohms)]."""

    def __init__(self, net, anchor):
        self.net, self.anchor = net, anchor
        self.ports, self.elements = {}, []

    def nodes(self):
        return {n for a, b, _ in self.elements for n in (a, b)} | set(self.ports.values())

    def apart(self):
        """Ports whose node is not joined to the anchor's through the elements."""
        parent = {n: n for n in self.nodes()}

        def find(n):
            while parent[n] != n:
                parent[n] = parent[parent[n]]
                n = parent[n]
            return n
        for a, b, _ in self.elements:
            parent[find(a)] = find(b)
        root = find(self.ports[self.anchor])
        return [p for p, n in self.ports.items() if find(n) != root]

    def resistance(self, a, b):
        """Effective resistance between the nodes of ports a and b (ohm); a
        resistor of 0 ohm joins its two nodes into one."""
        import numpy as np
        parent = {n: n for n in self.nodes()}

        def find(n):
            while parent[n] != n:
                n = parent[n]
            return n
        for x, y, r in self.elements:
            if r == 0:
                parent[find(x)] = find(y)
        names = sorted({find(n) for n in parent})
        at = {n: i for i, n in enumerate(names)}
        g = np.zeros((len(names), len(names)))
        for x, y, r in self.elements:
            i, j = at[find(x)], at[find(y)]
            if r == 0 or i == j:
                continue
            g[i, i] += 1 / r
            g[j, j] += 1 / r
            g[i, j] -= 1 / r
            g[j, i] -= 1 / r
        i, j = at[find(self.ports[a])], at[find(self.ports[b])]
        if i == j:
            return 0.0
        keep = [k for k in range(len(names)) if k != j]   # b grounded, 1 A into a
        rhs = np.zeros(len(names))
        rhs[i] = 1.0
        v = np.linalg.solve(g[np.ix_(keep, keep)], rhs[keep])
        return float(v[keep.index(i)])

    def largest_from_anchor(self):
        """(port, ohms): the port furthest from the anchor in resistance."""
        found = [(self.resistance(self.anchor, p), p) for p in self.ports if p != self.anchor]
        if not found:
            return None, 0.0
        r, p = max(found)
        return p, r


def device_terminals(schematic, cell, layout, footprints):
    """{net: [(port, layer, placed box)]} of every schematic device terminal
    with a shape, in the schematic's order, and the schematic subckt."""
    sub = netlist.one(schematic, cell)
    insts = pins.read_insts(layout, cell)
    fps = pins.read_footprints(footprints)
    problems = []
    found = collections.OrderedDict()
    for dev, term, node, _pts, fp, inst in pins.terminals(sub, insts, fps, schematic, layout, problems):
        _no, _pcell, x, y, orient, _params = inst
        t = pins.placement(x, y, orient)
        for layer, box, _fno in fp.terms[term]:
            found.setdefault(node, []).append((f"{dev}.{term}", layer, t * box))
    if problems:
        raise RnetError("; ".join(problems))
    return found, sub


def networks(gds, cell, schematic, layout, footprints, res=None, cuts=None):
    """({net: Network}, problems) of every net of the schematic but sub!."""
    import klayout.db as db
    from checks import em
    sheet, via = tech(res)
    rtech, ids = extractor_tech(sheet, via, cuts or em.cut_rules())
    terms, sub = device_terminals(schematic, cell, layout, footprints)
    nets = Nets(gds, cell)
    probe = pins.Probe(nets, cell)
    labels = {}
    for text, metal, point in nets.labels:
        labels.setdefault(text, []).append((metal, point))
    out, problems = {}, []
    for net in [p for p in sub.ports if p != SUBSTRATE] + [n for n in terms if n not in sub.ports]:
        if net == SUBSTRATE:
            continue
        ports = []   # (port, layer id, vertex point | polygon)
        for metal, point in labels.get(net, []):
            ports.append((PIN, metal, point))
        for name, layer, box in terms.get(net, []):
            ports.append((name, layer, db.Polygon(box)))
        if not ports:
            problems.append(f"net {net}: no pin and no device terminal to hang a network on")
            continue
        drawn = set()
        for name, layer, where in ports:
            p = where if isinstance(where, db.Point) else where.bbox().center()
            key, found, path = probe.at(layer, (p.x, p.y))
            drawn.add(None if found is None else (found.circuit().name, found.cluster_id, bool(path)))
        top = [k for k in drawn if k is not None and k[0] == cell and not k[2]]
        if len(drawn) != 1 or len(top) != 1:
            problems.append(f"net {net}: its pin and terminals lie on {len(drawn)} drawn nets, "
                            "not one top-level net")
            continue
        l2n_net = nets.l2n.netlist().circuit_by_name(cell).net_by_cluster_id(top[0][1])
        geo = {ids[l]: nets.shapes(l2n_net, l, True) for l in ids}
        nw, why = extract_net(net, ports, geo, rtech, ids, nets.layout.dbu)
        problems += why
        if nw is not None:
            out[net] = nw
    return out, problems


def extract_net(net, ports, geo, rtech, ids, dbu):
    """(Network or None, problems) of one net: ports [(port, layer, a
    db.Point (vertex port) or db.Polygon (polygon port))], geo {layer id:
    Region}. The anchor is the pin when there is one, else the first port."""
    import klayout.db as db
    import klayout.pex as kp
    vertex, polygon, index = {}, {}, {}
    for name, layer, where in ports:
        bucket, kind = (vertex, "V") if isinstance(where, db.Point) else (polygon, "P")
        bucket.setdefault(ids[layer], []).append(where)
        index[(kind, ids[layer], len(bucket[ids[layer]]) - 1)] = name
    rnw = kp.RNetExtractor(dbu).extract(rtech, geo, vertex, polygon)
    names = [name for name, _l, _w in ports]
    nw = Network(net, PIN if PIN in names else names[0])
    node_name, problems = {}, []
    for k, n in enumerate(rnw.each_node(), 1):
        kind = {"VertexPort": "V", "PolygonPort": "P"}.get(str(n.type()))
        if kind is None:   # an inner node, numbered in the module's order
            node_name[n.object_id()] = f"n{k}"
            continue
        port = index.get((kind, n.layer(), n.port_index()))
        if port is None:
            return None, [f"net {net}: a port node the extraction was not given ({n.to_s()})"]
        node_name[n.object_id()] = port   # a port's nodes are one node: it is one terminal
        nw.ports[port] = port
    for e in rnw.each_element():
        r = e.resistance()
        if not math.isfinite(r) or r < 0:
            return None, [f"net {net}: a resistance of {r} ohm"]
        nw.elements.append((node_name[e.a().object_id()], node_name[e.b().object_id()], r))
    lost = sorted(set(names) - set(nw.ports))
    if lost:
        return None, [f"net {net}: port(s) {', '.join(lost)} got no node in the network (off the "
                      "drawn metal, or on a layer without a conductor)"]
    apart = nw.apart()
    if apart:
        return None, [f"net {net}: the network falls apart: {', '.join(apart)} not joined to "
                      f"{nw.anchor}"]
    return nw, problems


def write_networks(nws, path):
    lines = ["# resistor networks of the drawn metal, written by checks/rnet.py (ohm)"]
    for nw in nws.values():
        lines.append(f"net {nw.net} anchor {nw.anchor}")
        lines += [f"port {nw.net} {p} {n}" for p, n in nw.ports.items()]
        lines += [f"r {nw.net} {a} {b} {r:.9g}" for a, b, r in nw.elements]
    lines.append("end")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_networks(path):
    """{net: Network} of a network file; RnetError with file:line otherwise."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RnetError(f"{path}: no network file")
    nws, ended = {}, False
    for no, raw in enumerate(path.read_text().splitlines(), 1):
        w = raw.split()
        where = f"{path}:{no}"
        if not w or w[0].startswith("#"):
            continue
        if ended:
            raise RnetError(f"{where}: a line after 'end'")
        if w[0] == "end" and len(w) == 1:
            ended = True
        elif w[0] == "net" and len(w) == 4 and w[2] == "anchor":
            if w[1] in nws:
                raise RnetError(f"{where}: net {w[1]} given twice")
            nws[w[1]] = Network(w[1], w[3])
        elif w[0] in ("port", "r") and len(w) == (4 if w[0] == "port" else 5):
            if w[1] not in nws:
                raise RnetError(f"{where}: net {w[1]} before its 'net' line")
            nw = nws[w[1]]
            if w[0] == "port":
                nw.ports[w[2]] = w[3]
                continue
            try:
                r = float(w[4])
            except ValueError:
                r = float("nan")
            if not math.isfinite(r) or r < 0:
                raise RnetError(f"{where}: net {w[1]}: '{w[4]}' is not a resistance")
            nw.elements.append((w[2], w[3], r))
        else:
            raise RnetError(f"{where}: not a network line: {raw.strip()!r}")
    if not ended:
        raise RnetError(f"{path}: no 'end' line (truncated?)")
    for nw in nws.values():
        if nw.anchor not in nw.ports:
            raise RnetError(f"{path}: net {nw.net}: its anchor {nw.anchor} is not one of its ports")
        ends = {n for a, b, _ in nw.elements for n in (a, b)}
        if len(nw.ports) > 1 and not set(nw.ports.values()) <= ends:
            raise RnetError(f"{path}: net {nw.net}: a port node without a resistor")
        if nw.apart():
            raise RnetError(f"{path}: net {nw.net}: the network falls apart ({', '.join(nw.apart())})")
    return nws


def merge(pex_path, cell, names, schematic, nws, out, scale=1.0):
    """Write the merged netlist (see the docstring) to `out`; returns the
    number of resistors written. names: pex.json's device map (X$k -> the
    schematic's device)."""
    ext = netlist.one(pex_path, cell)
    sch = netlist.one(schematic, cell)
    by_name = {d.name: d for d in sch.devices}
    # klayout-pex's net -> the schematic's, through each device's nodes in order
    net_of, node_of = {}, {}
    for d in ext.devices:
        s = by_name.get(names.get(d.name, ""))
        if s is None or s.model != d.model or len(s.nodes) != len(d.nodes):
            raise RnetError(f"{pex_path}:{d.line}: device {d.name} maps to no schematic device "
                            f"of its model ({names.get(d.name)})")
        terms = pins.TERMINALS[d.model]
        for pos, (x, n) in enumerate(zip(d.nodes, s.nodes)):
            if net_of.setdefault(x, n) != n:
                raise RnetError(f"{pex_path}:{d.line}: net {x} is {net_of[x]} and {n} in the schematic")
            if terms[pos] is not None:
                node_of[(d.name, pos)] = (n, f"{s.name}.{terms[pos]}")
    # the nodes: every port of a network is its own node, joined by shorts (scale 0) per net
    parent = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    def node(net, name):
        if name == PIN:
            return net
        return f"{net}.{name}"
    resistors = []
    for nw in nws.values():
        for a, b, r in nw.elements:
            na, nb = node(nw.net, a), node(nw.net, b)
            if r * scale > 0:
                resistors.append((na, nb, r * scale))
            else:   # a short: one node
                ra, rb = find(na), find(nb)
                if ra != rb:   # a port name (the pin) stays the node's name
                    keep, drop = (ra, rb) if ra == nw.net or rb != nw.net else (rb, ra)
                    parent[drop] = keep
    lines = [f"* {cell}: klayout-pex's netlist {pathlib.Path(pex_path).name} with the resistor "
             f"networks of checks/rnet.py merged in (resistances x {scale:g})",
             f".subckt {cell} {' '.join(ext.ports)}"]
    for d in ext.devices:
        nodes = []
        for pos, x in enumerate(d.nodes):
            if (d.name, pos) in node_of:
                net, port = node_of[(d.name, pos)]
                if net not in nws or port not in nws[net].ports:
                    raise RnetError(f"net {net}: no network port for {port}")
                nodes.append(find(node(net, nws[net].ports[port])))
            else:
                nodes.append(x)   # the substrate
        params = " ".join(f"{k}={v}" for k, v in d.params.items())
        lines.append(" ".join([d.name, *nodes, d.model, params]).rstrip())
    for k, (a, b, r) in enumerate(resistors, 1):
        if find(a) != find(b):
            lines.append(f"RW{k} {find(a)} {find(b)} {r:.9g}")
    for name, a, b, f in ext.caps:
        ends = []
        for x in (a, b):
            if x == SUBSTRATE:
                ends.append(x)
                continue
            net = net_of.get(x, x if x in nws else None)
            if net not in nws:
                raise RnetError(f"{pex_path}: capacitor {name} on {x}, a net without a network")
            ends.append(find(node(net, nws[net].ports[nws[net].anchor])))
        lines.append(f"{name} {ends[0]} {ends[1]} {f:.9g}")
    lines.append(f".ends {cell}")
    pathlib.Path(out).write_text("\n".join(lines) + "\n")
    return sum(1 for l in lines if l.startswith("RW"))
