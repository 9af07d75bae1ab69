"""A reader for the DEF OpenROAD writes for the block, and for a cell LEF's
MACRO name and SIZE: what the block's checks and merge need, nothing more.

read_def(path) -> Def: design, units, die, rows, vias (pdngen's generated
arrays: layers and ROWCOL), components, pins, special nets (paths) and
nets (connections and paths). Every statement of the sections it reads is
parsed in full; a keyword it does not know, a section it does not know, a
missing END, a count that differs from the section header, or a file
without END DESIGN raises DefError "file:line: ..." (a garbled DEF is never
read as a good one). TRACKS and GCELLGRID lines are known and not kept.

Lengths are DEF database units; the block's DEF has 1000 a micron, which is
the GDS's 1 nm, and read_def refuses any other.
"""
import pathlib
import re

DBU = 1000
ORIENTS = ("N", "S", "E", "W", "FN", "FS", "FE", "FW")


class DefError(Exception):
    pass


class Row:
    def __init__(self, name, site, x, y, orient, nx, ny, sx, sy):
        self.name, self.site, self.x, self.y, self.orient = name, site, x, y, orient
        self.nx, self.ny, self.sx, self.sy = nx, ny, sx, sy


class Component:
    def __init__(self, name, master, status, x, y, orient):
        self.name, self.master, self.status = name, master, status
        self.x, self.y, self.orient = x, y, orient


class Pin:
    def __init__(self, name):
        self.name, self.net, self.direction, self.use = name, None, None, None
        self.special = False
        self.shapes = []          # (layer, x0, y0, x1, y1) relative to the placement
        self.status, self.x, self.y, self.orient = None, None, None, None


class Path:
    """One routed path: a layer, a width (special nets), a shape (special
    nets), points (x, y), vias at points [(x, y, via)], patches [(x, y, rect)]."""
    def __init__(self, layer, width=None):
        self.layer, self.width, self.shape = layer, width, None
        self.points, self.vias, self.rects = [], [], []

    def segments(self):
        """[(x0, y0, x1, y1)] between consecutive points."""
        return [(a[0], a[1], b[0], b[1]) for a, b in zip(self.points, self.points[1:])]

    def length(self):
        return sum(abs(x1 - x0) + abs(y1 - y0) for x0, y0, x1, y1 in self.segments())


class Net:
    def __init__(self, name):
        self.name, self.use = name, None
        self.conns = []           # (instance or "PIN", pin)
        self.paths = []


class Def:
    def __init__(self, path):
        self.path = path
        self.design = self.die = None
        self.rows, self.vias, self.components, self.pins = [], {}, {}, {}
        self.specialnets, self.nets = {}, {}


def tokens(text):
    """[(token, line)]: words, with ';', '(' and ')' as tokens of their own;
    '#' comments dropped."""
    out = []
    for no, raw in enumerate(text.splitlines(), 1):
        raw = raw.split("#", 1)[0]
        if re.match(r"^\s*END\s+\w+\s*$", raw):
            raw += " ;"   # 'END <SECTION>' lines have no ';' of their own
        for t in re.findall(r'"[^"]*"|[();]|[^\s();]+', raw):
            out.append((t, no))
    return out


def statements(toks, path):
    """[(words, line of the first word)] split at ';'."""
    out, cur, line = [], [], None
    for t, no in toks:
        if t == ";":
            if cur:
                out.append((cur, line))
            cur, line = [], None
        else:
            if not cur:
                line = no
            cur.append(t)
    if cur:
        raise DefError(f"{path}:{line}: statement without ';' (truncated?)")
    return out


def integer(w, where):
    try:
        return int(w)
    except ValueError:
        raise DefError(f"{where}: '{w}' is not an integer")


def point(ws, i, where, prev=None):
    """(x, y, ext or None, next index) of '( x y [ext] )' at ws[i]; '*' repeats prev."""
    if i >= len(ws) or ws[i] != "(":
        raise DefError(f"{where}: expected '(' at '{' '.join(ws[i:i + 4])}'")
    j = ws.index(")", i) if ")" in ws[i:] else -1
    if j < 0:
        raise DefError(f"{where}: '(' without ')'")
    inner = ws[i + 1:j]
    if len(inner) not in (2, 3):
        raise DefError(f"{where}: a point needs 2 or 3 numbers, has '{' '.join(inner)}'")
    xy = []
    for k, w in enumerate(inner[:2]):
        if w == "*":
            if prev is None:
                raise DefError(f"{where}: '*' with no point before it")
            xy.append(prev[k])
        else:
            xy.append(integer(w, where))
    ext = integer(inner[2], where) if len(inner) == 3 else None
    return xy[0], xy[1], ext, j + 1


def paths(ws, i, where, special):
    """Paths of a ROUTED/FIXED/COVER clause from ws[i] (the layer) to the next
    '+' that is not one of the path's own ('+ SHAPE', '+ MASK'); (paths, next index)."""
    out = []
    while True:
        if i >= len(ws):
            raise DefError(f"{where}: routing clause ends without a layer")
        p = Path(ws[i])
        i += 1
        if special:
            p.width = integer(ws[i], where) if i < len(ws) else None
            i += 1
        prev = None
        while i < len(ws):
            w = ws[i]
            if w == "+" and i + 1 < len(ws) and ws[i + 1] in ("SHAPE", "MASK", "STYLE"):
                if i + 2 >= len(ws):
                    raise DefError(f"{where}: '+ {ws[i + 1]}' without a value")
                if ws[i + 1] == "SHAPE":
                    p.shape = ws[i + 2]
                i += 3
            elif w in ("MASK", "STYLE"):
                i += 2
            elif w == "TAPER":
                i += 1
            elif w == "TAPERRULE":
                i += 2
            elif w == "(":
                x, y, _ext, i = point(ws, i, where, prev)
                prev = (x, y)
                p.points.append(prev)
            elif w == "RECT":
                if prev is None:
                    raise DefError(f"{where}: RECT before a point")
                if i + 6 > len(ws) or ws[i + 1] != "(" or ws[i + 6] != ")":
                    raise DefError(f"{where}: expected 'RECT ( dx0 dy0 dx1 dy1 )'")
                p.rects.append((*prev, tuple(integer(v, where) for v in ws[i + 2:i + 6])))
                i += 7
            elif w in ("NEW", "+"):
                break
            elif re.match(r"^[A-Za-z_][\w\[\]\.$/-]*$", w):
                if prev is None:
                    raise DefError(f"{where}: via {w} before a point")
                p.vias.append((*prev, w))
                i += 1
            else:
                raise DefError(f"{where}: cannot read '{w}' in a routing path")
        if not p.points:
            raise DefError(f"{where}: a path on {p.layer} without a point")
        out.append(p)
        if i < len(ws) and ws[i] == "NEW":
            i += 1
            continue
        return out, i


def read_def(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DefError(f"{path}: no DEF")
    sts = statements(tokens(path.read_text(errors="replace")), path)
    d = Def(path)
    section, count, items, ended = None, 0, 0, False
    for ws, no in sts:
        where = f"{path}:{no}"
        head = ws[0]
        if ended:
            raise DefError(f"{where}: '{head}' after END DESIGN")
        if section:
            if head == "END":
                if ws[1:] != [section]:
                    raise DefError(f"{where}: 'END {' '.join(ws[1:])}' inside {section}")
                if items != count:
                    raise DefError(f"{where}: {section} announces {count} items, holds {items}")
                section = None
                continue
            if head != "-" or len(ws) < 2:
                raise DefError(f"{where}: expected '- <name> ...' in {section}")
            items += 1
            READERS[section](d, ws, where)
            continue
        if head in READERS:
            if len(ws) != 2:
                raise DefError(f"{where}: expected '{head} <count>'")
            section, count, items = head, integer(ws[1], where), 0
        elif head in ("VERSION", "DIVIDERCHAR", "BUSBITCHARS", "TRACKS", "GCELLGRID"):
            pass
        elif head == "DESIGN":
            d.design = ws[1] if len(ws) == 2 else None
        elif head == "UNITS":
            if ws[1:3] != ["DISTANCE", "MICRONS"] or len(ws) != 4 or integer(ws[3], where) != DBU:
                raise DefError(f"{where}: expected 'UNITS DISTANCE MICRONS {DBU}'")
        elif head == "DIEAREA":
            x0, y0, _e, i = point(ws, 1, where)
            x1, y1, _e, i = point(ws, i, where)
            if i != len(ws):
                raise DefError(f"{where}: DIEAREA must be one rectangle")
            d.die = (x0, y0, x1, y1)
        elif head == "ROW":
            if len(ws) != 13 or ws[6] != "DO" or ws[8] != "BY" or ws[10] != "STEP" or ws[5] not in ORIENTS:
                raise DefError(f"{where}: expected 'ROW <name> <site> x y orient DO nx BY ny STEP sx sy'")
            d.rows.append(Row(ws[1], ws[2], integer(ws[3], where), integer(ws[4], where), ws[5],
                              integer(ws[7], where), integer(ws[9], where),
                              integer(ws[11], where), integer(ws[12], where)))
        elif head == "END" and ws[1:] == ["DESIGN"]:
            ended = True
        else:
            raise DefError(f"{where}: unknown statement '{' '.join(ws[:3])}'")
    if section:
        raise DefError(f"{path}: section {section} has no END (truncated?)")
    if not ended:
        raise DefError(f"{path}: no END DESIGN (truncated?)")
    if d.design is None or d.die is None:
        raise DefError(f"{path}: no DESIGN or DIEAREA")
    return d


def read_via(d, ws, where):
    name, v, i = ws[1], {"layers": None, "rowcol": (1, 1), "rule": None}, 2
    while i < len(ws):
        if ws[i] != "+" or i + 1 >= len(ws):
            raise DefError(f"{where}: cannot read '{ws[i]}' in via {name}")
        key = ws[i + 1]
        if key == "VIARULE":
            v["rule"], i = ws[i + 2], i + 3
        elif key in ("CUTSIZE", "CUTSPACING", "ROWCOL"):
            vals = tuple(integer(w, where) for w in ws[i + 2:i + 4])
            if key == "ROWCOL":
                v["rowcol"] = vals
            i += 4
        elif key == "LAYERS":
            v["layers"], i = tuple(ws[i + 2:i + 5]), i + 5
        elif key == "ENCLOSURE":
            i += 6
        elif key in ("ORIGIN", "OFFSET"):
            i += 4 if key == "ORIGIN" else 6
        else:
            raise DefError(f"{where}: via {name}: unknown '+ {key}'")
    if v["layers"] is None:
        raise DefError(f"{where}: via {name} has no LAYERS (only generated vias are read)")
    d.vias[name] = v


def read_component(d, ws, where):
    if len(ws) < 3:
        raise DefError(f"{where}: expected '- <name> <master> ...'")
    c = Component(ws[1], ws[2], None, None, None, None)
    i = 3
    while i < len(ws):
        if ws[i] != "+" or i + 1 >= len(ws):
            raise DefError(f"{where}: cannot read '{ws[i]}' in component {c.name}")
        key = ws[i + 1]
        if key in ("PLACED", "FIXED"):
            c.x, c.y, _e, i = point(ws, i + 2, where)
            if i >= len(ws) or ws[i] not in ORIENTS:
                raise DefError(f"{where}: component {c.name}: no orientation")
            c.orient, c.status, i = ws[i], key, i + 1
        elif key == "UNPLACED":
            c.status, i = key, i + 2
        elif key == "SOURCE":
            i += 3
        else:
            raise DefError(f"{where}: component {c.name}: unknown '+ {key}'")
    if c.name in d.components:
        raise DefError(f"{where}: component {c.name} twice")
    d.components[c.name] = c


def read_pin(d, ws, where):
    p, i = Pin(ws[1]), 2
    while i < len(ws):
        if ws[i] != "+" or i + 1 >= len(ws):
            raise DefError(f"{where}: cannot read '{ws[i]}' in pin {p.name}")
        key = ws[i + 1]
        if key in ("NET", "DIRECTION", "USE"):
            setattr(p, key.lower(), ws[i + 2])
            i += 3
        elif key == "SPECIAL":
            p.special, i = True, i + 2
        elif key == "PORT":
            i += 2
        elif key == "LAYER":
            layer = ws[i + 2]
            x0, y0, _e, j = point(ws, i + 3, where)
            x1, y1, _e, i = point(ws, j, where)
            p.shapes.append((layer, x0, y0, x1, y1))
        elif key in ("PLACED", "FIXED"):
            p.x, p.y, _e, i = point(ws, i + 2, where)
            if i >= len(ws) or ws[i] not in ORIENTS:
                raise DefError(f"{where}: pin {p.name}: no orientation")
            p.orient, p.status, i = ws[i], key, i + 1
        else:
            raise DefError(f"{where}: pin {p.name}: unknown '+ {key}'")
    if p.name in d.pins:
        raise DefError(f"{where}: pin {p.name} twice")
    d.pins[p.name] = p


def read_net(d, ws, where, special=False):
    n, i = Net(ws[1]), 2
    while i < len(ws) and ws[i] == "(":
        j = ws.index(")", i) if ")" in ws[i:] else -1
        if j != i + 3:
            raise DefError(f"{where}: net {n.name}: a connection must be '( <inst|PIN> <pin> )'")
        n.conns.append((ws[i + 1], ws[i + 2]))
        i = j + 1
    while i < len(ws):
        if ws[i] != "+" or i + 1 >= len(ws):
            raise DefError(f"{where}: net {n.name}: cannot read '{ws[i]}'")
        key = ws[i + 1]
        if key == "USE":
            n.use, i = ws[i + 2], i + 3
        elif key in ("ROUTED", "FIXED", "COVER"):
            ps, i = paths(ws, i + 2, f"{where} (net {n.name})", special)
            n.paths += ps
        elif key == "SOURCE":
            i += 3
        else:
            raise DefError(f"{where}: net {n.name}: unknown '+ {key}'")
    table = d.specialnets if special else d.nets
    if n.name in table:
        raise DefError(f"{where}: net {n.name} twice")
    table[n.name] = n


READERS = {"VIAS": read_via, "COMPONENTS": read_component, "PINS": read_pin,
           "SPECIALNETS": lambda d, ws, where: read_net(d, ws, where, True),
           "NETS": read_net}


class Macro:
    def __init__(self, name, width, height):
        self.name, self.width, self.height = name, width, height


def read_macro(path):
    """Macro (name, width, height in nm) of a one-macro LEF: its MACRO and SIZE lines."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DefError(f"{path}: no LEF")
    name = size = None
    for no, raw in enumerate(path.read_text().splitlines(), 1):
        w = raw.split("#", 1)[0].replace(";", " ; ").split()
        if w[:1] == ["MACRO"]:
            if name is not None or len(w) != 2:
                raise DefError(f"{path}:{no}: expected one 'MACRO <name>'")
            name = w[1]
        elif w[:1] == ["SIZE"] and name is not None:
            if len(w) != 5 or w[2] != "BY" or w[4] != ";":
                raise DefError(f"{path}:{no}: expected 'SIZE <w> BY <h> ;'")
            try:
                size = (round(float(w[1]) * DBU), round(float(w[3]) * DBU))
            except ValueError:
                raise DefError(f"{path}:{no}: SIZE is not two numbers")
    if name is None or size is None:
        raise DefError(f"{path}: no MACRO with a SIZE")
    return Macro(name, *size)
