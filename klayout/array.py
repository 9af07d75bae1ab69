# Abutment array for DRC (specification 5.2).
#   klayout -zz -r klayout/array.py -rd gds=A.gds[,B.gds] -rd layout=A.txt[,B.txt] -rd out=X.gds
# One cell A: a 2 x 2 array named A_array:  A A / flipped A A.
# Two cells A, B: named A_B_pair:           A B / flipped B A.
# Columns abut side by side at the cell width (layout.txt 'cell' line); the
# second row is mirrored about X and placed at 2 * height, so the rails
# abut like to like (GND on GND). Exits 1 with a message on any error and
# leaves no output file.
import os
import pathlib
import sys

import pya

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


def load(target, gds, name):
    """Copy cell `name` of `gds` with its hierarchy into `target`."""
    if not os.path.isfile(gds):
        raise ArrayError(f"{gds}: no such file")
    src = pya.Layout()
    src.read(gds)
    cell = src.cell(name)
    if cell is None:
        raise ArrayError(f"{gds}: no cell {name}")
    dst = target.create_cell(name)
    dst.copy_tree(cell)   # sub-cells get fresh names: no clash between files
    return dst


def build(gdss, layouts):
    if not 1 <= len(gdss) <= 2 or len(gdss) != len(layouts):
        raise ArrayError("give one or two cells: -rd gds=A.gds[,B.gds] -rd layout=A.txt[,B.txt]")
    dims = [cell_line(p) for p in layouts]
    if len({h for _, _, h in dims}) != 1:
        raise ArrayError("cells of different heights do not abut")
    if len(dims) == 2 and dims[0][0] == dims[1][0]:
        raise ArrayError("a pair needs two different cells")
    ly = pya.Layout()
    ly.dbu = 0.001
    cells = [load(ly, g, d[0]) for g, d in zip(gdss, dims)]
    h = dims[0][2]
    if len(cells) == 1:
        top = ly.create_cell(f"{dims[0][0]}_array")
        rows = [[0, 0], [0, 0]]
    else:
        top = ly.create_cell(f"{dims[0][0]}_{dims[1][0]}_pair")
        rows = [[0, 1], [1, 0]]
    for r, row in enumerate(rows):
        x = 0
        for i in row:
            t = pya.Trans(x, 0) if r == 0 else pya.Trans(pya.Trans.M0, x, 2 * h)
            top.insert(pya.CellInstArray(cells[i].cell_index(), t))
            x += dims[i][1]
    return ly, top.name


def main():
    g, l, out = (globals().get(k) for k in ("gds", "layout", "out"))
    if not g or not l or not out:
        raise ArrayError("usage: klayout -zz -r klayout/array.py -rd gds=A.gds[,B.gds] "
                         "-rd layout=A.txt[,B.txt] -rd out=X.gds")
    if os.path.exists(out):
        os.remove(out)
    ly, name = build(g.split(","), l.split(","))
    write_gds(ly, out)
    print(f"array top cell: {name}")


try:
    main()
except ArrayError as e:
    sys.stderr.write(f"{e}\n")
    sys.stderr.flush()
    sys.exit(1)
