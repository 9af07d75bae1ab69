"""LEF gate (specification 6.1, fault F9).

python3 -m checks.lef --cell C --gds G --layout L --template T --lef lef/C.lef --out-dir D
(a) the committed LEF equals the one klayout/lef.py regenerates into
    D/C.lef (text compare; only line endings are normalised);
(b) every PIN rectangle of the committed LEF lies on a pin shape (datatype 2)
    of the GDS top cell on the same layer whose label (datatype 25) is that
    pin's net.
Writes D/lef.json; prints the verdict; exits 0 on pass, 1 on fail.
"""
import argparse
import json
import pathlib
import subprocess
import sys

import klayout.db as db

from checks import gate

ROOT = pathlib.Path(__file__).resolve().parent.parent
WRITER = ROOT / "klayout" / "lef.py"
LAYERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30}
PIN_DT, LABEL_DT = 2, 25
PIN_KEYS = ("DIRECTION", "USE", "SHAPE")


class LefError(Exception):
    pass


def nm(word, where):
    try:
        return round(float(word) * 1000)
    except ValueError:
        raise LefError(f"{where}: '{word}' is not a number")


def lef_pins(path):
    """{pin: [(layer, Box)]} from the PIN blocks of a LEF; LefError on what it cannot read."""
    pins, pin, layer, in_port = {}, None, None, False
    for no, raw in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        where = f"{path}:{no}"
        w = raw.replace(";", " ; ").split()
        if not w:
            continue
        if pin is None:
            if w[0] == "PIN":
                if len(w) != 2:
                    raise LefError(f"{where}: expected 'PIN <name>'")
                pin, layer, in_port = w[1], None, False
                if pin in pins:
                    raise LefError(f"{where}: PIN {pin} twice")
                pins[pin] = []
            continue
        if w[0] == "END":
            if in_port and len(w) == 1:
                in_port = False
            elif not in_port and w[1:] == [pin]:
                pin = None
            else:
                raise LefError(f"{where}: unexpected '{raw.strip()}' in PIN {pin}")
        elif w[0] == "PORT" and not in_port:
            in_port = True
        elif in_port and w[0] == "LAYER" and len(w) == 3 and w[2] == ";":
            if w[1] not in LAYERS:
                raise LefError(f"{where}: PIN {pin} on layer {w[1]}, not Metal1-3")
            layer = w[1]
        elif in_port and w[0] == "RECT" and len(w) == 6 and w[5] == ";":
            if layer is None:
                raise LefError(f"{where}: RECT before LAYER in PIN {pin}")
            x0, y0, x1, y1 = (nm(v, where) for v in w[1:5])
            pins[pin].append((layer, db.Box(x0, y0, x1, y1)))
        elif not in_port and w[0] in PIN_KEYS and w[-1] == ";":
            pass
        else:
            raise LefError(f"{where}: cannot read '{raw.strip()}' in PIN {pin}")
    if pin is not None:
        raise LefError(f"{path}: PIN {pin} has no END (truncated?)")
    if not pins:
        raise LefError(f"{path}: no PIN")
    return pins


def pins_on_shapes(lef, gds, cell):
    """Problems: LEF pin rectangles not on a same-net GDS pin shape (F9)."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        return [f"{gds}: no cell {cell}"]
    problems = []
    for pin, rects in lef_pins(lef).items():
        if not rects:
            problems.append(f"pin {pin}: no RECT in the LEF")
        for layer, box in rects:
            li = ly.find_layer(LAYERS[layer], PIN_DT)
            lt = ly.find_layer(LAYERS[layer], LABEL_DT)
            shapes = db.Region(top.shapes(li)) if li is not None else db.Region()
            labels = [s.text for s in top.shapes(lt).each() if s.is_text()] if lt is not None else []
            ok = False
            for poly in shapes.merged().each():
                # inside() counts a label on the edge as inside
                nets = {t.string for t in labels if poly.inside(t.trans.disp.to_p())}
                if nets == {pin} and (db.Region(box) - db.Region(poly)).is_empty():
                    ok = True
                    break
            if not ok:
                problems.append(f"pin {pin}: LEF {layer} rect {box} is not on a {pin} pin shape of {cell}")
    return problems


def same_text(a, b):
    """None if equal after normalising line endings, else the first differing line."""
    la = pathlib.Path(a).read_bytes().decode(errors="replace").replace("\r\n", "\n").split("\n")
    lb = pathlib.Path(b).read_bytes().decode(errors="replace").replace("\r\n", "\n").split("\n")
    for i in range(max(len(la), len(lb))):
        x = la[i] if i < len(la) else "<end of file>"
        y = lb[i] if i < len(lb) else "<end of file>"
        if x != y:
            return f"line {i + 1}: committed '{x}', regenerated '{y}'"
    return None


def run(cell, gds, layout, template, lef, out_dir):
    out_dir = pathlib.Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    result = {"gate": "lef", "cell": cell, "lef": str(lef), "verdict": "fail", "problems": []}
    try:
        for p, what in ((gds, "GDS"), (layout, "layout.txt"), (template, "template"),
                        (lef, "committed LEF")):
            if not pathlib.Path(p).is_file():
                raise LefError(f"{p}: no {what}")
        regen = out_dir / f"{cell}.lef"
        proc = subprocess.run([sys.executable, str(WRITER), "--gds", str(gds), "--layout",
                               str(layout), "--template", str(template), "--out", str(regen)],
                              capture_output=True, text=True)
        if proc.returncode != 0 or not regen.is_file():
            raise LefError(f"klayout/lef.py failed: {(proc.stderr or proc.stdout).strip()}")
        diff = same_text(lef, regen)
        if diff:
            result["problems"].append(f"committed {lef} differs from the regenerated LEF, {diff}")
        result["problems"] += pins_on_shapes(lef, gds, cell)
    except (LefError, OSError, RuntimeError) as e:
        result["problems"].append(str(e))
    if not result["problems"]:
        result["verdict"] = "pass"
    (out_dir / "lef.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    for k in ("--cell", "--gds", "--layout", "--template", "--lef", "--out-dir"):
        ap.add_argument(k, required=True)
    a = ap.parse_args(argv)
    r = run(a.cell, a.gds, a.layout, a.template, a.lef, a.out_dir)
    return gate.report(f"lef {a.cell}", r)


if __name__ == "__main__":
    sys.exit(main())
