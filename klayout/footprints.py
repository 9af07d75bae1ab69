# Device footprints read from the kit's SG13_dev PCells (never retyped).
# klayout -zz -r klayout/footprints.py -rd devices=devices.txt -rd out=footprints.txt
# For every PCell variant in devices.txt: its bounding box, its terminal
# shapes (the drawn metal under the PCell's own pin shapes) and every other
# metal and via shape, with the terminal it connects to, as boxes in nm.
import os
import sys

import pya

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
        "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}
GDS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
       "Metal5": (67, 0), "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0),
       "Via4": (66, 0)}
PINS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
TEXT = (63, 0)  # the PCell's own terminal texts (C, B, E on npn13G2)


def fail(msg):
    sys.stderr.write(f"footprints.py: {msg}\n")
    sys.exit(1)


def read_devices(path):
    devices = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] != "device" or len(words) < 2:
                fail(f"{path}:{n}: expected 'device <pcell> <param>=<value> ...'")
            params = {}
            for w in words[2:]:
                if "=" not in w:
                    fail(f"{path}:{n}: '{w}' is not <param>=<value>")
                k, v = w.split("=", 1)
                params[k] = v
            devices.append((words[1], params, " ".join(words[1:])))
    if not devices:
        fail(f"{path}: no devices")
    return devices


def boxes(layout, cell, layer):
    """Every shape on a layer of the cell and its children, as boxes."""
    li = layout.find_layer(*layer)
    out = []
    if li is None:
        return out
    region = pya.Region(cell.begin_shapes_rec(li))
    for poly in region.each():
        if poly.is_box():
            out.append(poly.bbox())
        else:
            for t in poly.decompose_trapezoids(pya.Polygon.TD_simple):
                if not t.is_box():
                    fail(f"non-Manhattan shape on {layer} in {cell.name}")
                out.append(t.bbox())
    return out


def terminal_names(layout, cell, pcell, pins):
    """Name each pin box: by the PCell's own text inside it, else by position."""
    li = layout.find_layer(*TEXT)
    texts = []
    if li is not None:
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                texts.append((t.string, pya.Point(t.x, t.y)))
            it.next()
    names = []
    for layer, box in pins:
        inside = [s for s, p in texts if box.contains(p) and len(s) <= 2]
        names.append(inside[0] if len(inside) == 1 else None)
    if pcell in ("rppd", "rsil", "rhigh"):
        # terminal 1 is the pin below the body (y < 0), 2 the one above
        names = ["1" if box.center().y < 0 else "2" for _, box in pins]
    elif pcell == "ptap1":
        names = ["1" for _ in pins]
    if None in names or (len(set(names)) != len(names) and pcell != "ptap1"):
        fail(f"{pcell}: cannot name its pins {names}")
    return names


def footprint(layout, lib, pcell, params, key, out):
    decl = lib.layout().pcell_declaration(pcell)
    if decl is None:
        fail(f"{pcell}: no such PCell in SG13_dev")
    known = {p.name for p in decl.get_parameters()}
    for k in params:
        if k not in known:
            fail(f"{pcell}: unknown parameter {k}")
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        fail(f"{pcell} {params}: PCell did not build")
    pins = []
    for metal, layer in PINS.items():
        for b in boxes(layout, cell, layer):
            pins.append((metal, b))
    names = terminal_names(layout, cell, pcell, pins)
    shapes = {name: boxes(layout, cell, GDS[name]) for name in METALS + list(VIAS)}
    # Connectivity: a shape belongs to a terminal when it touches the
    # terminal's pin on the same layer, or through a via, transitively.
    owner = {(name, i): "-" for name in shapes for i in range(len(shapes[name]))}
    frontier = []
    for (metal, pbox), term in zip(pins, names):
        for i, b in enumerate(shapes[metal]):
            if b.overlaps(pbox) and owner[(metal, i)] == "-":
                owner[(metal, i)] = term
                frontier.append((metal, i))
    while frontier:
        name, i = frontier.pop()
        term, b = owner[(name, i)], shapes[name][i]
        near = [name] + ([m for m in VIAS[name]] if name in VIAS else
                         [v for v, ms in VIAS.items() if name in ms])
        for other in near:
            for j, c in enumerate(shapes[other]):
                if owner[(other, j)] == "-" and (c.overlaps(b) or c.touches(b)):
                    owner[(other, j)] = term
                    frontier.append((other, j))
    bb = cell.bbox()
    out.append(f"footprint {key}")
    out.append(f"bbox {bb.left} {bb.bottom} {bb.right} {bb.top}")
    terms = set()
    for (metal, pbox), term in zip(pins, names):
        for i, b in enumerate(shapes[metal]):
            if b.overlaps(pbox) and (metal, i) not in terms:
                terms.add((metal, i))
                out.append(f"term {term} {metal} {b.left} {b.bottom} {b.right} {b.top}")
    for name in METALS + list(VIAS):
        for i, b in enumerate(shapes[name]):
            if (name, i) not in terms:
                out.append(f"shape {name} {b.left} {b.bottom} {b.right} {b.top} {owner[(name, i)]}")
    out.append("end")


def main():
    dev_path = globals().get("devices")
    out_path = globals().get("out")
    if not dev_path or not out_path:
        fail("usage: klayout -zz -r footprints.py -rd devices=FILE -rd out=FILE")
    lib = pya.Library.library_by_name("SG13_dev")
    if lib is None:
        fail("library SG13_dev not found: is KLAYOUT_PATH the kit's klayout folder?")
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    if layout.dbu != 0.001:
        fail(f"layout dbu {layout.dbu}, expected 0.001")
    out = ["# footprints read from the kit's SG13_dev PCells by klayout/footprints.py"]
    for pcell, params, key in read_devices(dev_path):
        footprint(layout, lib, pcell, params, key, out)
    tmp = out_path + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(out) + "\n")
    os.replace(tmp, out_path)


main()
