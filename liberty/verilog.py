"""The Verilog models' path delays, from the Liberty files (specification 6.1).

python3 -m liberty.verilog --liberty lib [--update]
Each cell's model cells/<cell>/<cell>.v carries a specify block between
the lines BEGIN and END below: cell_rise and cell_fall of every arc of
Q_P at the table point POINT of agil_typical.lib (the default) and, under
`define AGIL_SLOW, of agil_slow.lib; Q_N switches at the same instants
with rise and fall exchanged (the differential convention of the
Liberty files). Icarus applies them with -gspecify and ignores them
without it (the function benches). Setup and hold are not written: Icarus
does not support timing checks. Without --update: prints the cells whose
block differs from the one the Liberty files give (exit 1); with it:
rewrites the blocks.
"""
import argparse
import pathlib
import sys

from readers import liberty

ROOT = pathlib.Path(__file__).resolve().parent.parent
BEGIN = "  // BEGIN specify from Liberty (liberty/verilog.py writes this block; do not edit)"
END = "  // END specify from Liberty"
POINT = (2, 2)          # (input transition index, load index) of the delays
CORNERS = ("typical", "slow")
# every arc of Q_P a cell's Liberty has: (related pin, timing_type, Verilog path of Q_P, of Q_N)
PATHS = {"combinational": ("({rel} +=> Q_P)", "({rel} -=> Q_N)"),
         "rising_edge": ("(posedge {rel} => (Q_P +: D_P))", "(posedge {rel} => (Q_N -: D_P))")}


class VerilogError(Exception):
    pass


def delays(lib, cell):
    """[(related pin, timing_type, rise, fall)] of Q_P's arcs at POINT, in ps."""
    c = lib.one("cell", cell, f"library {lib.args[0]}")
    out = []
    for t in c.one("pin", "Q_P").sub("timing"):
        rel, ttype = t.attrs.get("related_pin"), t.attrs.get("timing_type", "combinational")
        if ttype not in PATHS:
            raise VerilogError(f"{cell} Q_P from {rel}: no Verilog path for timing_type {ttype}")
        rf = []
        for e in ("cell_rise", "cell_fall"):
            v = liberty.table(lib, t, e).values
            i, j = POINT
            rf.append(v[i][j])
        out.append((rel, ttype, *rf))
    if not out:
        raise VerilogError(f"{cell}: no timing arc on Q_P")
    return out


def block(cell, libs):
    """The specify block of `cell` from {corner: parsed Liberty}."""
    typ = libs["typical"]
    tmpl = liberty.templates(typ)["delay_template"]
    at_t = tmpl.values("index_1")[0][POINT[0]]
    at_c = tmpl.values("index_2")[0][POINT[1]]
    lines = [BEGIN,
             f"  // cell_rise/cell_fall at input transition {at_t:g} ps and load {at_c:g} fF a leg;",
             "  // agil_typical.lib, or agil_slow.lib with `define AGIL_SLOW",
             "  specify"]
    for k, corner in enumerate(("slow", "typical")):
        lines.append("`ifdef AGIL_SLOW" if k == 0 else "`else")
        for rel, ttype, rise, fall in delays(libs[corner], cell):
            p, n = PATHS[ttype]
            lines += [f"    {p.format(rel=rel)} = ({rise:.4f}, {fall:.4f});",
                      f"    {n.format(rel=rel)} = ({fall:.4f}, {rise:.4f});"]
    lines += ["`endif", "  endspecify", END]
    return lines


def read_libs(folder):
    return {c: liberty.read(pathlib.Path(folder) / f"agil_{c}.lib") for c in CORNERS}


def committed(path):
    """The lines of the block in a model (None when it has none); an unpaired marker raises."""
    lines = pathlib.Path(path).read_text().splitlines()
    b = [k for k, l in enumerate(lines) if l == BEGIN]
    e = [k for k, l in enumerate(lines) if l == END]
    if not b and not e:
        return None, lines
    if len(b) != 1 or len(e) != 1 or e[0] < b[0]:
        raise VerilogError(f"{path}: the specify block's marker lines are not one BEGIN before one END")
    return lines[b[0]:e[0] + 1], lines


def update(path, new):
    old, lines = committed(path)
    if old is None:
        k = max(i for i, l in enumerate(lines) if l.strip() == "endmodule")
        lines = lines[:k] + new + lines[k:]
    else:
        b = lines.index(BEGIN)
        lines = lines[:b] + new + lines[b + len(old):]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def check(cell, libs, model):
    """Problems: the committed block against the Liberty files' one."""
    want = block(cell, libs)
    have, _ = committed(model)
    if have is None:
        return [f"{model}: no specify block from Liberty"]
    for k, (a, b) in enumerate(zip(have, want)):
        if a != b:
            return [f"{model}: line {k + 1} of the block is '{a.strip()}', the Liberty files give '{b.strip()}'"]
    if len(have) != len(want):
        return [f"{model}: the block has {len(have)} lines, the Liberty files give {len(want)}"]
    return []


def main(argv=None):
    from checks import cells
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--liberty", default=str(ROOT / "lib"))
    ap.add_argument("--update", action="store_true")
    a = ap.parse_args(argv)
    libs = read_libs(a.liberty)
    bad = 0
    for cell in cells.LIBERTY:
        model = ROOT / "cells" / cell / f"{cell}.v"
        if a.update:
            update(model, block(cell, libs))
            print(f"wrote the specify block of {model}")
            continue
        for p in check(cell, libs, model):
            print(p)
            bad = 1
    return bad


if __name__ == "__main__":
    sys.exit(main())
