# Assemble a cell's GDS from layout.txt (format: docs/flow.md).
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#   klayout -zz -r klayout/assemble.py -rd layout=L -rd gds=G
# Places every inst as a kit SG13_dev PCell sub-cell (kept as a sub-cell: the
# kit's LVS and klayout-pex read it so), draws shape and pin boxes, writes G.
# A malformed line prints "file:line: message", exits 1 and leaves no G.
# Blank lines and lines starting with '#' are skipped.
import os
import sys

import pya

LAYERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Via1": 19, "Via2": 29}
PIN_LAYERS = ("Metal1", "Metal2", "Metal3")
PIN_DT, LABEL_DT = 2, 25
LIB = "SG13_dev"


class LayoutError(Exception):
    pass


def to_int(word, what):
    try:
        return int(word)
    except ValueError:
        raise LayoutError(f"{what} '{word}' is not an integer (nm)")


def box(words, what):
    x0, y0, x1, y1 = (to_int(w, what) for w in words)
    if x0 >= x1 or y0 >= y1:
        raise LayoutError(f"{what}: empty or reversed box {x0} {y0} {x1} {y1}")
    return pya.Box(x0, y0, x1, y1)


def param_words(words):
    """{name: value} of '<name>=<value>' words (each name once)."""
    params = {}
    for pv in words:
        k, eq, v = pv.partition("=")
        if not eq or not k or not v:
            raise LayoutError(f"parameter '{pv}' is not <name>=<value>")
        if k in params:
            raise LayoutError(f"parameter '{k}' given twice")
        params[k] = v
    return params


def parse(path):
    """Return (cell, insts, shapes, pins) or raise LayoutError with file:line."""
    cell, insts, shapes, pins = None, [], [], []
    with open(path) as f:
        lines = f.read().split("\n")
    for no, raw in enumerate(lines, 1):
        words = raw.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            key = words[0]
            if key != "cell" and cell is None:
                raise LayoutError("the first line must be 'cell <name> <width> <height>'")
            if key == "cell":
                if cell is not None:
                    raise LayoutError("a second 'cell' line")
                if len(words) != 4:
                    raise LayoutError("expected 'cell <name> <width> <height>'")
                w, h = to_int(words[2], "width"), to_int(words[3], "height")
                if w <= 0 or h <= 0:
                    raise LayoutError("cell width and height must be positive")
                cell = (words[1], w, h)
            elif key == "inst":
                if len(words) < 6:
                    raise LayoutError("expected 'inst <dev> <pcell> <x> <y> <R0|MY> <param>=<value> ...'")
                dev, pcell = words[1], words[2]
                x, y = to_int(words[3], "x"), to_int(words[4], "y")
                if words[5] not in ("R0", "MY"):
                    raise LayoutError(f"orientation '{words[5]}' is not R0 or MY")
                insts.append((no, dev, pcell, x, y, words[5], param_words(words[6:])))
            elif key in ("shape", "pin"):
                if len(words) != 7:
                    raise LayoutError(f"expected '{key} <layer> <x0> <y0> <x1> <y1> <net>'")
                layers = PIN_LAYERS if key == "pin" else LAYERS
                if words[1] not in layers:
                    raise LayoutError(f"{key} layer '{words[1]}' is not one of {' '.join(layers)}")
                item = (words[1], box(words[2:6], key), words[6])
                (pins if key == "pin" else shapes).append(item)
            elif key == "route":
                if len(words) != 7:
                    raise LayoutError("expected 'route <net> <layer> <x0> <y0> <x1> <y1>'")
                if words[2] not in LAYERS:
                    raise LayoutError(f"route layer '{words[2]}' is not one of {' '.join(LAYERS)}")
                for w in words[3:7]:
                    to_int(w, "route coordinate")
            else:
                raise LayoutError(f"unknown keyword '{key}'")
        except LayoutError as e:
            raise LayoutError(f"{path}:{no}: {e}")
    if cell is None:
        raise LayoutError(f"{path}:1: no 'cell' line")
    return cell, insts, shapes, pins


def pcell_params(path, no, pcell, params):
    """Convert the string parameters to the declaration's types; reject unknown ones."""
    lib = pya.Library.library_by_name(LIB, "sg13g2")
    if lib is None:
        raise LayoutError(f"library {LIB} not found (is KLAYOUT_PATH the kit's klayout dir?)")
    decl = lib.layout().pcell_declaration(pcell)
    if decl is None:
        raise LayoutError(f"{path}:{no}: '{pcell}' is not a PCell of {LIB}")
    types = {p.name: p.type for p in decl.get_parameters()}
    out = {}
    for k, v in params.items():
        if k not in types:
            raise LayoutError(f"{path}:{no}: {pcell} has no parameter '{k}'")
        try:
            if types[k] == pya.PCellParameterDeclaration.TypeInt:
                out[k] = int(v)
            elif types[k] == pya.PCellParameterDeclaration.TypeDouble:
                out[k] = float(v)
            else:
                out[k] = v
        except ValueError:
            raise LayoutError(f"{path}:{no}: {pcell} parameter {k}={v} is not a number")
    return out


def build(path):
    (name, _w, _h), insts, shapes, pins = parse(path)
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    top = ly.create_cell(name)
    for no, dev, pcell, x, y, orient, params in insts:
        sub = ly.create_cell(pcell, LIB, pcell_params(path, no, pcell, params))
        if sub is None:
            raise LayoutError(f"{path}:{no}: {dev}: {pcell} could not be created")
        if sub.bbox().empty():   # the kit PCell raised: KLayout leaves the cell empty
            raise LayoutError(f"{path}:{no}: {dev}: {pcell} {params} did not evaluate (empty cell)")
        t = pya.Trans(x, y) * (pya.Trans.M90 if orient == "MY" else pya.Trans.R0)
        top.insert(pya.CellInstArray(sub.cell_index(), t))
    for layer, b, _net in shapes:
        top.shapes(ly.layer(LAYERS[layer], 0)).insert(b)
    for layer, b, net in pins:
        num = LAYERS[layer]
        top.shapes(ly.layer(num, 0)).insert(b)
        top.shapes(ly.layer(num, PIN_DT)).insert(b)
        top.shapes(ly.layer(num, LABEL_DT)).insert(pya.Text(net, pya.Trans(b.center().x, b.center().y)))
    return ly


def write_gds(ly, path):
    """Write through a temporary name, so a failed write leaves no file."""
    tmp = path + ".tmp"
    opt = pya.SaveLayoutOptions()
    opt.format = "GDS2"
    try:
        ly.write(tmp, opt)
        os.replace(tmp, path)
    finally:
        if os.path.exists(tmp):
            os.remove(tmp)


def main():
    layout = globals().get("layout")
    gds = globals().get("gds")
    if not layout or not gds:
        raise LayoutError("usage: klayout -zz -r klayout/assemble.py -rd layout=L -rd gds=G")
    if os.path.exists(gds):
        os.remove(gds)   # a failed run must leave no GDS, not a stale one
    if not os.path.isfile(layout):
        raise LayoutError(f"{layout}: no such file")
    write_gds(build(layout), gds)


if __name__ == "__main__":   # klayout -r runs it as __main__; lef.py imports parse()
    try:
        main()
    except LayoutError as e:
        sys.stderr.write(f"{e}\n")
        sys.stderr.flush()
        sys.exit(1)
