# The block's GDS: OpenROAD's routed DEF merged with the cells' stored GDS.
#   python3 klayout/merge_def.py --def B.def --lef T.lef,S.lef,C1.lef,... \
#       --gds C1.gds,C2.gds --map sg13g2.map --top B --out B.gds
# KLayout's LEF/DEF reader draws the DEF's wires, vias, special nets and pins
# through the kit's layer map (sg13g2.map: pins and their labels included)
# and takes every component's layout from the cells' GDS (macro resolution
# mode 2: never the LEF's geometry). Plain Python (klayout.db): the kit's
# PCell library is not registered, so the cells come in as written, never
# re-evaluated (klayout/array.py says why).
#
# Self-check before the output is kept: the written GDS is read back; no cell
# may be a proxy, the top cell must hold one instance of its master at each
# DEF component's place and orientation, and each cell, flattened per layer,
# must XOR to nothing against its cell GDS as written (texts compared too).
# Exits 1 with a message on any error and leaves no output file.
import argparse
import importlib.util
import os
import pathlib
import sys

import klayout.db as db

HERE = pathlib.Path(__file__).resolve().parent


def _module(name):
    spec = importlib.util.spec_from_file_location(f"agil_{name}", HERE / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


ARRAY = _module("array")   # read_as_written, flat (a plain import would find the stdlib's array)


class MergeError(Exception):
    pass


def components(def_path):
    """[(name, master, x, y, orient)] of the DEF's COMPONENTS, in nm."""
    sys.path.insert(0, str(HERE.parent))
    from readers import lefdef
    try:
        d = lefdef.read_def(def_path)
    except lefdef.DefError as e:
        raise MergeError(str(e))
    return d.design, [(c.name, c.master, c.x, c.y, c.orient) for c in d.components.values()]


# DEF orientation -> (KLayout rotation code, where the cell origin goes as a
# share of (width, height) of the placed box's lower-left corner)
ORIENT = {"N": (db.Trans.R0, 0, 0), "FS": (db.Trans.M0, 0, 1),
          "FN": (db.Trans.M90, 1, 0), "S": (db.Trans.R180, 1, 1)}


def placed(x, y, orient, w, h):
    if orient not in ORIENT:
        raise MergeError(f"component orientation {orient} is not one of {' '.join(ORIENT)}")
    rot, fx, fy = ORIENT[orient]
    return db.Trans(rot, x + fx * w, y + fy * h)


def merge(def_path, lefs, gdss, map_file, top, masters, out):
    cfg = db.LEFDEFReaderConfiguration()
    cfg.map_file = map_file
    cfg.lef_files = lefs
    cfg.read_lef_with_def = False
    cfg.macro_resolution_mode = 2          # the cells' layout from their GDS only
    cfg.macro_layout_files = gdss
    opt = db.LoadLayoutOptions()
    opt.lefdef_config = cfg
    ly = db.Layout()
    try:
        ly.read(def_path, opt)
    except RuntimeError as e:
        raise MergeError(f"{def_path}: KLayout cannot read it ({e})")
    cell = ly.cell(top)
    if cell is None:
        raise MergeError(f"{def_path}: KLayout made no top cell {top}")
    # the DEF's vias come as cells of their own: drawn into the top cell, so
    # that its only sub-cells are the row cells (the pair measurement takes
    # sub-cell metal for the cells' own)
    for inst in list(cell.each_inst()):
        if ly.cell(inst.cell_index).name not in masters:
            inst.flatten()
    ly.cleanup()
    ARRAY.write_gds(ly, out)


def self_check(out, top, comps, gdss):
    """Problems of the written block against the DEF and the cells' GDS as written."""
    sources = {}
    for g in gdss:
        src = db.Layout()
        src.read(g)
        for c in src.top_cells():
            sources[c.name] = ARRAY.read_as_written(g, c.name)
    ly = db.Layout()
    ly.read(out)
    problems = [f"cell {c.name} is a proxy ({c.qname()}): the block carries context"
                for c in ly.each_cell() if c.is_proxy()]
    cell = ly.cell(top)
    if cell is None:
        return problems + [f"no top cell {top}"]
    got = sorted((ly.cell(i.cell_index).name, str(i.trans)) for i in cell.each_inst())
    want = []
    for name, master, x, y, orient in comps:
        if master not in sources:
            problems.append(f"component {name}: no GDS of its master {master}")
            continue
        if master not in LEF_SIZES:
            problems.append(f"component {name}: no LEF SIZE of its master {master}")
            continue
        w, h = LEF_SIZES[master]   # the placed box (the rails reach past it)
        want.append((master, str(placed(x, y, orient, w, h))))
    if got != sorted(want):
        problems.append(f"instances of {top} {got} are not the DEF's components {sorted(want)}")
    for master, (src, scell) in sources.items():
        mine = ly.cell(master)
        if mine is None:
            problems.append(f"cell {master} is not in the block")
            continue
        a, b = ARRAY.flat(ly, mine), ARRAY.flat(src, scell)
        for key in sorted(set(a) | set(b)):
            ra, ta = a.get(key, (db.Region(), []))
            rb, tb = b.get(key, (db.Region(), []))
            if not (ra ^ rb).is_empty():
                problems.append(f"cell {master}: layer {key[0]}/{key[1]} differs from its GDS as written")
            if ta != tb:
                problems.append(f"cell {master}: texts on layer {key[0]}/{key[1]} differ from its GDS")
    return problems


LEF_SIZES = {}   # master -> (width, height) in nm, from the cells' LEF SIZE lines


def lef_sizes(lefs):
    sys.path.insert(0, str(HERE.parent))
    from readers import lefdef
    for p in lefs:
        try:
            m = lefdef.read_macro(p)
        except lefdef.DefError:
            continue          # the technology and site LEFs hold no macro
        LEF_SIZES[m.name] = (m.width, m.height)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MergeError(message)


def main(argv=None):
    ap = Parser(description="merge the block's DEF with the cells' GDS")
    ap.add_argument("--def", dest="def_path", required=True)
    ap.add_argument("--lef", required=True, help="technology LEF, site LEF, cell LEFs (commas)")
    ap.add_argument("--gds", required=True, help="the cells' GDS (commas)")
    ap.add_argument("--map", required=True, help="the kit's sg13g2.map")
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    if os.path.exists(a.out):
        os.remove(a.out)
    # absolute: KLayout reads a relative LEF path from the DEF's folder
    lefs, gdss = [os.path.abspath(p) for p in a.lef.split(",")], [os.path.abspath(p) for p in a.gds.split(",")]
    for p in [a.def_path, a.map, *lefs, *gdss]:
        if not os.path.isfile(p):
            raise MergeError(f"{p}: no such file")
    design, comps = components(a.def_path)
    if design != a.top:
        raise MergeError(f"{a.def_path}: DESIGN {design}, not {a.top}")
    lef_sizes(lefs)
    merge(a.def_path, lefs, gdss, a.map, a.top, {c[1] for c in comps}, a.out)
    kept = False
    try:
        problems = self_check(a.out, a.top, comps, gdss)
        if problems:
            raise MergeError("self-check failed: " + "; ".join(problems))
        kept = True
    finally:
        if not kept and os.path.exists(a.out):
            os.remove(a.out)
    print(f"block GDS: {a.out} ({len(comps)} components)")


if __name__ == "__main__":
    try:
        main()
    except (MergeError, ARRAY.ArrayError) as e:
        sys.stderr.write(f"merge_def: {e}\n")
        sys.exit(1)
