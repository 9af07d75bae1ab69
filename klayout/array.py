# Abutment array for DRC and LVS (specification 5.2).
#   python3 klayout/array.py --gds A.gds[,B.gds] --layout A.txt[,B.txt] --out X.gds
# One cell A: a 2 x 2 array named A_array:  A A / flipped A A.
# Two cells A, B: named A_B_pair:           A B / flipped B A.
# Columns abut side by side at the cell width (layout.txt 'cell' line); the
# second row is mirrored about X and placed at 2 * height, so the rails
# abut like to like (GND on GND). Exits 1 with a message on any error and
# leaves no output file.
#
# Shapes as written: the script runs in plain Python (klayout.db), where the
# kit's PCell library is not registered, so reading a cell GDS keeps every
# kit PCell sub-cell with the shapes stored in the file (KLayout calls such
# a cell a defunct proxy) instead of evaluating the PCell again. A cell that
# comes back bound to a library or PCell (the script run where the kit
# library is loaded, e.g. under `klayout -zz`) is an error. Every cell is
# copied into the array as a plain static cell, so the array GDS carries no
# PCell or library context that a later reader could re-evaluate.
#
# Self-check before the output is kept: the written array is read back; no
# cell may be a proxy (no context in the file), the top cell must hold the
# four instances at the places above, and each instance, flattened per
# layer, must XOR to nothing against its cell GDS read as written, moved to
# that place (texts compared as strings and positions).
import argparse
import os
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from assemble import write_gds  # noqa: E402


class ArrayError(Exception):
    pass


def cell_line(path):
    """(name, width, height) from the layout.txt 'cell' line."""
    if not os.path.isfile(path):
        raise ArrayError(f"{path}: no such file")
    with open(path) as f:
        for no, raw in enumerate(f, 1):
            words = raw.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] != "cell" or len(words) != 4:
                raise ArrayError(f"{path}:{no}: expected 'cell <name> <width> <height>' first")
            try:
                w, h = int(words[2]), int(words[3])
            except ValueError:
                raise ArrayError(f"{path}:{no}: width and height must be integers")
            if w <= 0 or h <= 0:
                raise ArrayError(f"{path}:{no}: width and height must be positive")
            return words[1], w, h
    raise ArrayError(f"{path}: no 'cell' line")


def read_as_written(gds, name):
    """Layout of `gds` and its cell `name`, every cell with the shapes stored
    in the file: a cell bound to a live library or PCell was re-evaluated."""
    if not os.path.isfile(gds):
        raise ArrayError(f"{gds}: no such file")
    src = db.Layout()
    try:
        src.read(gds)
    except RuntimeError as e:
        raise ArrayError(f"{gds}: cannot read ({e})")
    cell = src.cell(name)
    if cell is None:
        raise ArrayError(f"{gds}: no cell {name}")
    for c in src.each_cell():
        if c.is_library_cell() or c.is_pcell_variant():
            raise ArrayError(f"{gds}: cell {c.name} was re-evaluated from a registered library "
                             f"({c.qname()}); run this script with plain python3, where the "
                             f"kit library is not loaded")
    return src, cell


def unique_name(target, name):
    if not target.has_cell(name):
        return name
    n = 1
    while target.has_cell(f"{name}${n}"):
        n += 1
    return f"{name}${n}"


def copy_static(target, src, cell, done=None, top_name=None):
    """Copy `cell` of `src` and its hierarchy into `target` as plain cells
    (no proxy, no context): shapes of every layer as stored, instances with
    their transformations; a sub-cell keeps its name unless another file's
    cell took it. Returns the new cell."""
    done = {} if done is None else done
    if cell.cell_index() in done:
        return target.cell(done[cell.cell_index()])
    new = target.create_cell(top_name or unique_name(target, cell.name))
    done[cell.cell_index()] = new.cell_index()
    for li in src.layer_indexes():
        shapes = cell.shapes(li)
        if not shapes.is_empty():
            new.shapes(target.layer(src.get_info(li))).insert(shapes)
    for inst in cell.each_inst():
        child = copy_static(target, src, src.cell(inst.cell_index), done)
        arr = inst.cell_inst.dup()
        arr.cell_index = child.cell_index()
        new.insert(arr)
    return new


def placements(dims):
    """[(index of the cell, Trans)] of the four instances, and the top name."""
    h = dims[0][2]
    if len(dims) == 1:
        name, rows = f"{dims[0][0]}_array", [[0, 0], [0, 0]]
    else:
        name, rows = f"{dims[0][0]}_{dims[1][0]}_pair", [[0, 1], [1, 0]]
    out = []
    for r, row in enumerate(rows):
        x = 0
        for i in row:
            out.append((i, db.Trans(x, 0) if r == 0 else db.Trans(db.Trans.M0, x, 2 * h)))
            x += dims[i][1]
    return name, out


def build(gdss, layouts):
    if not 1 <= len(gdss) <= 2 or len(gdss) != len(layouts):
        raise ArrayError("give one or two cells: --gds A.gds[,B.gds] --layout A.txt[,B.txt]")
    dims = [cell_line(p) for p in layouts]
    if len({h for _, _, h in dims}) != 1:
        raise ArrayError("cells of different heights do not abut")
    if len(dims) == 2 and dims[0][0] == dims[1][0]:
        raise ArrayError("a pair needs two different cells")
    ly = db.Layout()
    ly.dbu = 0.001
    sources = [read_as_written(g, d[0]) for g, d in zip(gdss, dims)]
    for (src, _), g in zip(sources, gdss):
        if abs(src.dbu - ly.dbu) > 1e-12:
            raise ArrayError(f"{g}: database unit {src.dbu} um, expected {ly.dbu} um")
    cells = [copy_static(ly, src, c, top_name=d[0]) for (src, c), d in zip(sources, dims)]
    name, places = placements(dims)
    top = ly.create_cell(name)
    for i, t in places:
        top.insert(db.CellInstArray(cells[i].cell_index(), t))
    return ly, name, [(g, d[0]) for g, d in zip(gdss, dims)], places


def flat(layout, cell, trans=None):
    """Per layer (LayerInfo key): merged polygons and sorted texts of `cell`
    flattened, moved by `trans`."""
    out = {}
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        key = (info.layer, info.datatype)
        region = db.Region(cell.begin_shapes_rec(li))
        texts = []
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                if trans is not None:
                    t = t.transformed(trans)
                texts.append((t.string, t.x, t.y))
            it.next()
        if trans is not None:
            region.transform(trans)
        if not region.is_empty() or texts:
            out[key] = (region, sorted(texts))
    return out


def self_check(out, name, gdss, places):
    """Problems of the written array against the cell GDSs, read again as written."""
    sources = [read_as_written(g, cell) for g, cell in gdss]
    ly = db.Layout()
    ly.read(out)
    problems = [f"cell {c.name} is a proxy ({c.qname()}): the array carries context"
                for c in ly.each_cell() if c.is_proxy()]
    top = ly.cell(name)
    if top is None:
        return problems + [f"no top cell {name}"]
    insts = sorted((ly.cell(i.cell_index).name, str(i.trans)) for i in top.each_inst())
    want = sorted((sources[k][1].name, str(t)) for k, t in places)
    if insts != want:
        problems.append(f"instances of {name} {insts} are not the places {want}")
    for k, t in places:
        src, cell = sources[k]
        got = {}
        for inst in top.each_inst():
            if str(inst.trans) == str(t) and ly.cell(inst.cell_index).name == cell.name:
                got = flat(ly, ly.cell(inst.cell_index), inst.trans)
        expect = flat(src, cell, t)
        for key in sorted(set(got) | set(expect)):
            a = got.get(key, (db.Region(), []))
            b = expect.get(key, (db.Region(), []))
            diff = a[0] ^ b[0]
            if not diff.is_empty():
                problems.append(f"{cell.name} at {t}: layer {key[0]}/{key[1]} differs from "
                                f"the cell GDS as written ({diff.count()} polygon(s), "
                                f"e.g. {diff.bbox()})")
            if a[1] != b[1]:
                problems.append(f"{cell.name} at {t}: texts on layer {key[0]}/{key[1]} differ "
                                f"from the cell GDS as written")
    return problems


class Parser(argparse.ArgumentParser):
    def error(self, message):   # exit 1 with the message, like every other error here
        raise ArrayError(f"{message}\nusage: python3 klayout/array.py --gds A.gds[,B.gds] "
                         f"--layout A.txt[,B.txt] --out X.gds")


def main(argv=None):
    ap = Parser(description="2 x 2 abutment array of one cell, or a pair of two")
    ap.add_argument("--gds", required=True, help="A.gds[,B.gds]")
    ap.add_argument("--layout", required=True, help="A.txt[,B.txt] (their 'cell' lines)")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    if os.path.exists(a.out):
        os.remove(a.out)
    ly, name, gdss, places = build(a.gds.split(","), a.layout.split(","))
    write_gds(ly, a.out)
    kept = False
    try:
        problems = self_check(a.out, name, gdss, places)
        if problems:
            raise ArrayError("self-check failed: " + "; ".join(problems))
        kept = True
    finally:
        if not kept:
            os.remove(a.out)   # an array that failed its self-check is not left behind
    print(f"array top cell: {name}")


if __name__ == "__main__":
    try:
        main()
    except ArrayError as e:
        sys.stderr.write(f"{e}\n")
        sys.stderr.flush()
        sys.exit(1)
