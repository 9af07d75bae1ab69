"""KLayout XOR of a cell against every cell of a kit GDS (specification 5.6).

python3 klayout/xor_kit.py --gds G --cell C --kit K [--layers "Activ 1/0,GatPoly 5/0,Metal1 8/0"]
Each cell is flattened, and the union of the compared layers is moved to
the origin (its bbox's lower-left corner) before the XOR. Prints one line a
kit cell, "<kit cell> <xor area um2 per layer> equal|differs", closest first.
compare() is what checks/xor.py calls.
"""
import argparse
import sys

import klayout.db as db

DEFAULT_LAYERS = ["Activ 1/0", "GatPoly 5/0", "Metal1 8/0"]


class XorError(Exception):
    pass


def parse_layers(specs):
    """'Name L/D' strings -> [(name, L, D)]."""
    out = []
    for s in specs:
        try:
            name, ld = s.split()
            layer, dt = (int(v) for v in ld.split("/"))
        except ValueError:
            raise XorError(f"layer '{s}' is not '<name> <layer>/<datatype>'")
        out.append((name, layer, dt))
    if not out:
        raise XorError("no layers to compare")
    return out


def shapes(ly, cell, layers):
    """Flattened regions of the layers, moved so their joint bbox starts at 0,0."""
    regs = []
    for _n, layer, dt in layers:
        li = ly.find_layer(layer, dt)
        regs.append(db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region())
    box = db.Box()
    for r in regs:
        box += r.bbox()
    if box.empty():
        return regs
    move = db.Trans(-box.left, -box.bottom)
    return [r.transformed(move) for r in regs]


def compare(gds, cell_name, kit_gds, layers):
    """[(kit cell, [xor area um2 per layer])], closest (smallest total) first."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(cell_name)
    if cell is None:
        raise XorError(f"{gds}: no cell {cell_name}")
    mine = shapes(ly, cell, layers)
    kit = db.Layout()
    kit.read(str(kit_gds))
    out = []
    for kc in kit.each_cell():
        theirs = shapes(kit, kc, layers)
        um2 = ly.dbu * ly.dbu
        areas = []
        for a, b in zip(mine, theirs):
            if abs(ly.dbu - kit.dbu) > 1e-12:
                b = b.transformed(db.ICplxTrans(kit.dbu / ly.dbu))
            areas.append((a ^ b).area() * um2)
        out.append((kc.name, areas))
    if not out:
        raise XorError(f"{kit_gds}: no cells")
    return sorted(out, key=lambda t: (sum(t[1]), t[0]))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--kit", required=True)
    ap.add_argument("--layers", default=",".join(DEFAULT_LAYERS))
    a = ap.parse_args(argv)
    try:
        layers = parse_layers(a.layers.split(","))
        for name, areas in compare(a.gds, a.cell, a.kit, layers):
            verdict = "equal" if not any(areas) else "differs"
            print(name, " ".join(f"{n}={v:.4f}" for (n, _l, _d), v in zip(layers, areas)), verdict)
    except (XorError, OSError, RuntimeError) as e:
        print(f"xor_kit: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
