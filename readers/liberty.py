"""A Liberty file as groups and attributes, and its tables.

Reads what liberty/write.py writes (and the kit's own Liberty files):
groups `name (args) { ... }`, simple attributes `name : value ;`, complex
attributes `name (args) ;`, /* */ and // comments, backslash line joins.
Anything else, a group left open at the end of the file (a truncated
file) or a brace without its group raises LibertyError naming file:line.
"""
import bisect
import pathlib
import re


class LibertyError(Exception):
    pass


TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


class Group:
    def __init__(self, name, args, line):
        self.name, self.args, self.line = name, args, line
        self.attrs = {}          # simple: name -> value (str)
        self.complex = []        # (name, [args]) in order
        self.groups = []

    def sub(self, name, arg=None):
        """Groups of this kind (and with this first argument)."""
        return [g for g in self.groups if g.name == name and (arg is None or (g.args or [None])[0] == arg)]

    def one(self, name, arg=None, where=""):
        found = self.sub(name, arg)
        if len(found) != 1:
            what = f"{name} ({arg})" if arg is not None else name
            raise LibertyError(f"{where or self.where()}: {len(found)} groups {what}, expected one")
        return found[0]

    def where(self):
        return f"{self.name} ({', '.join(self.args)}) at line {self.line}"

    def values(self, name):
        """The numbers of complex attribute `name` (index_1, values), rows as lists."""
        found = [a for n, a in self.complex if n == name]
        if len(found) != 1:
            raise LibertyError(f"{self.where()}: {len(found)} '{name}' attributes, expected one")
        rows = []
        for text in found[0]:
            try:
                rows.append([float(x) for x in text.replace(",", " ").split()])
            except ValueError:
                raise LibertyError(f"{self.where()}: '{name}' holds a word that is not a number: {text!r}")
        return rows


def tokens(text, path):
    line, pos = 1, 0
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            raise LibertyError(f"{path}:{line}: cannot read {text[pos:pos + 20]!r}")
        tok = m.group(0)
        if not (tok.isspace() or tok.startswith("/*") or tok.startswith("//") or tok == "\\\n"):
            yield tok, line
        line += tok.count("\n")
        pos = m.end()


def unquote(tok):
    return tok[1:-1] if tok.startswith('"') else tok


def parse(text, path="liberty"):
    """The top group (library) of a Liberty text."""
    toks = list(tokens(text, path))
    stack, top, i = [], None, 0

    def expect(k, what):
        if k >= len(toks) or toks[k][0] != what:
            got = toks[k] if k < len(toks) else ("end of file", toks[-1][1] if toks else 1)
            raise LibertyError(f"{path}:{got[1]}: expected '{what}', found {got[0]!r}")

    while i < len(toks):
        tok, line = toks[i]
        if tok == "}":
            if not stack:
                raise LibertyError(f"{path}:{line}: '}}' without its group")
            stack.pop()
            i += 1
            continue
        if tok in "{}();:,":
            raise LibertyError(f"{path}:{line}: unexpected {tok!r}")
        nxt = toks[i + 1][0] if i + 1 < len(toks) else None
        if nxt == ":":
            if i + 2 >= len(toks):
                raise LibertyError(f"{path}:{line}: attribute {tok} without a value")
            if not stack:
                raise LibertyError(f"{path}:{line}: attribute {tok} outside any group")
            stack[-1].attrs[tok] = unquote(toks[i + 2][0])
            expect(i + 3, ";")
            i += 4
            continue
        if nxt != "(":
            raise LibertyError(f"{path}:{line}: {tok!r} is neither an attribute nor a group")
        args, k = [], i + 2
        while k < len(toks) and toks[k][0] != ")":
            if toks[k][0] != ",":
                args.append(unquote(toks[k][0]))
            k += 1
        expect(k, ")")
        if k + 1 < len(toks) and toks[k + 1][0] == "{":
            g = Group(tok, args, line)
            if stack:
                stack[-1].groups.append(g)
            elif top is None:
                top = g
            else:
                raise LibertyError(f"{path}:{line}: a second top-level group")
            stack.append(g)
            i = k + 2
            continue
        expect(k + 1, ";")
        if not stack:
            raise LibertyError(f"{path}:{line}: attribute {tok} outside any group")
        stack[-1].complex.append((tok, args))
        i = k + 2
    if stack:
        raise LibertyError(f"{path}: ends inside {stack[-1].where()} (a truncated file?)")
    if top is None:
        raise LibertyError(f"{path}: no library group")
    return top


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no Liberty file")
    return parse(path.read_text(), str(path))


# ---- tables
class Table:
    """A lookup table: index_1 (rows), index_2 (columns), values [row][col];
    indices taken from the table or else its template."""

    def __init__(self, group, templates):
        self.group = group
        tmpl = templates.get(group.args[0]) if group.args else None
        if group.args and group.args[0] != "scalar" and tmpl is None:
            raise LibertyError(f"{group.where()}: no template {group.args[0]}")
        idx = []
        for name in ("index_1", "index_2"):
            own = [a for n, a in group.complex if n == name]
            src = group if own else tmpl
            if src is not None and any(n == name for n, _ in src.complex):
                (vals,) = src.values(name)
                if any(b <= a for a, b in zip(vals, vals[1:])):
                    raise LibertyError(f"{group.where()}: {name} not increasing: {vals}")
                idx.append(vals)
        self.index = idx
        self.values = group.values("values")
        rows = len(idx[0]) if idx else 1
        cols = len(idx[1]) if len(idx) > 1 else 1
        if len(self.values) != rows or any(len(r) != cols for r in self.values):
            raise LibertyError(f"{group.where()}: values are {len(self.values)} rows of "
                               f"{[len(r) for r in self.values]}, the indices want {rows} x {cols}")

    def lookup(self, x, y=None):
        """Bilinear interpolation, linear extrapolation past the ends (as
        OpenSTA's table model does)."""
        def span(axis, v):
            if len(axis) == 1:
                return 0, 0, 0.0
            k = min(max(bisect.bisect_right(axis, v) - 1, 0), len(axis) - 2)
            return k, k + 1, (v - axis[k]) / (axis[k + 1] - axis[k])
        if not self.index:
            return self.values[0][0]
        i0, i1, fx = span(self.index[0], x)
        if len(self.index) == 1:
            row = [r[0] for r in self.values] if len(self.values) > 1 else self.values[0]
            return row[i0] + fx * (row[i1] - row[i0])
        j0, j1, fy = span(self.index[1], y)
        v = self.values
        return ((1 - fx) * (1 - fy) * v[i0][j0] + fx * (1 - fy) * v[i1][j0] +
                (1 - fx) * fy * v[i0][j1] + fx * fy * v[i1][j1])


def templates(lib):
    return {g.args[0]: g for g in lib.sub("lu_table_template")}


def timing(lib, cell, pin, related, timing_type):
    """The one timing group of pin with this related pin and timing_type
    (combinational when the group states none)."""
    c = lib.one("cell", cell, f"library {lib.args[0]}")
    p = c.one("pin", pin, f"cell {cell}")
    found = [t for t in p.sub("timing") if t.attrs.get("related_pin") == related and
             t.attrs.get("timing_type", "combinational") == timing_type]
    if len(found) != 1:
        raise LibertyError(f"cell {cell} pin {pin}: {len(found)} timing groups from {related} "
                           f"({timing_type}), expected one")
    return found[0]


def table(lib, timing_group, entry):
    """Table `entry` (cell_rise, rise_constraint, ...) of a timing group."""
    return Table(timing_group.one(entry), templates(lib))


def number(group, attr):
    if attr not in group.attrs:
        raise LibertyError(f"{group.where()}: no {attr}")
    try:
        return float(group.attrs[attr])
    except ValueError:
        raise LibertyError(f"{group.where()}: {attr} is not a number: {group.attrs[attr]!r}")
