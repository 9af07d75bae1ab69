"""Write a cell's LEF macro from its GDS and layout.txt.

python3 klayout/lef.py --gds G --layout L --template T --out O
SIZE from the layout.txt cell line, CLASS CORE, SYMMETRY X Y, SITE from the
template's 'site <name>' line. PINs are the layout.txt pin boxes, by net:
GND USE POWER, VEE USE GROUND (both INOUT, SHAPE ABUTMENT); D*, CLK*, IN*,
VB DIRECTION INPUT; Q*, OUT* DIRECTION OUTPUT; any other net is an error. OBS is all
other drawn metal of the GDS (flattened) on Metal1-3. Exits 1 with a
message on any error and leaves no output file.
"""
import argparse
import os
import pathlib
import sys

import pya

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from assemble import LAYERS, PIN_LAYERS, LayoutError, parse  # noqa: E402


def direction(net):
    """(DIRECTION, USE, power) of a pin by its net name."""
    if net == "GND":
        return "INOUT", "POWER", True
    if net == "VEE":
        return "INOUT", "GROUND", True
    if net.startswith(("D", "CLK", "IN")) or net == "VB":
        return "INPUT", "SIGNAL", False
    if net.startswith(("Q", "OUT")):
        return "OUTPUT", "SIGNAL", False
    raise LayoutError(f"pin {net}: no DIRECTION rule (GND, VEE, D*, CLK*, IN*, VB, Q*, OUT*)")


def template_site(path):
    with open(path) as f:
        for no, raw in enumerate(f, 1):
            words = raw.split("#", 1)[0].split()
            if words and words[0] == "site":
                if len(words) != 2:
                    raise LayoutError(f"{path}:{no}: expected 'site <name>'")
                return words[1]
    raise LayoutError(f"{path}: no 'site <name>' line")


def um(v):
    s = f"{v / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if s == "-0" else s


def rect(b):
    return f"RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;"


def boxes(region):
    """Manhattan region as sorted rectangles."""
    out = []
    for p in region.merged().decompose_trapezoids_to_region(pya.Polygon.TD_htrapezoids).each():
        if not p.is_box():
            raise LayoutError(f"non-rectangular piece {p} (non-Manhattan metal?)")
        out.append(p.bbox())
    return sorted(out, key=lambda b: (b.bottom, b.left, b.top, b.right))


def lef_text(gds, layout, template):
    (name, w, h), _insts, _shapes, pins = parse(layout)
    site = template_site(template)
    ly = pya.Layout()
    ly.read(gds)
    top = ly.cell(name)
    if top is None:
        raise LayoutError(f"{gds}: no cell {name}")
    if not pins:
        raise LayoutError(f"{layout}: no pin lines")
    out = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
           f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
           f"  SIZE {um(w)} BY {um(h)} ;", "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    for net in sorted({n for _l, _b, n in pins}):
        d, use, power = direction(net)
        out += [f"  PIN {net}", f"    DIRECTION {d} ;", f"    USE {use} ;"]
        if power:
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        for layer in PIN_LAYERS:
            rs = pya.Region([b for l, b, n in pins if l == layer and n == net])
            if not rs.is_empty():
                out.append(f"      LAYER {layer} ;")
                out += [f"        {rect(b)}" for b in boxes(rs)]
        out += ["    END", f"  END {net}"]
    obs = []
    for layer in PIN_LAYERS:
        li = ly.find_layer(LAYERS[layer], 0)
        metal = pya.Region(top.begin_shapes_rec(li)) if li is not None else pya.Region()
        rest = metal - pya.Region([b for l, b, _n in pins if l == layer])
        if not rest.is_empty():
            obs.append(f"    LAYER {layer} ;")
            obs += [f"      {rect(b)}" for b in boxes(rest)]
    if obs:
        out += ["  OBS"] + obs + ["  END"]
    out += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Write a cell's LEF macro")
    ap.add_argument("--gds", required=True)
    ap.add_argument("--layout", required=True)
    ap.add_argument("--template", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    if os.path.exists(a.out):
        os.remove(a.out)
    try:
        for p in (a.gds, a.layout, a.template):
            if not os.path.isfile(p):
                raise LayoutError(f"{p}: no such file")
        text = lef_text(a.gds, a.layout, a.template)
    except (LayoutError, RuntimeError) as e:
        print(f"lef: {e}", file=sys.stderr)
        return 1
    tmp = a.out + ".tmp"
    with open(tmp, "w", newline="\n") as f:
        f.write(text)
    os.replace(tmp, a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
