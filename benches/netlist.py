"""Reading a cell netlist: its .subckt header, its HBTs, and the simulation form.

A cell netlist is either the hand schematic (Q and R element lines, as the
kit's LVS reads them) or the klayout-pex extracted netlist (X lines of the
kit's subcircuits, plus C and R parasitics). ngspice reads the kit's devices
only as subcircuits, so `sim_form` turns each Q line and each R line with a
kit model into an X line; everything else is kept as it is.
"""
from readers import netlist

HBT_MODELS = {"npn13g2", "npn13g2l", "npn13g2v"}
RES_MODELS = {"rppd", "rsil", "rhigh"}
TAP_MODELS = {"ptap1", "ntap1"}


# one SPICE reader for the project: checks/netlist.py
NetlistError = netlist.NetlistError
logical_lines = netlist.logical_lines


def split_params(tokens):
    """Positional tokens and a dict of name=value parameters (names lowercased)."""
    pos, params = [], {}
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            params[k.lower()] = v
        else:
            pos.append(t)
    return pos, params


def spice_number(text):
    """A SPICE number with an optional scale suffix ('900n', '0.9u', '9e-07')."""
    try:
        return netlist.number(text)
    except ValueError as e:
        raise NetlistError(str(e))


class Subckt:
    def __init__(self, name, ports, body):
        self.name = name
        self.ports = ports          # as written
        self.body = body            # [(line number, text)] between .subckt and .ends

    def hbts(self):
        """Every HBT: dict(name, model, c, b, e, s, nx), name as written."""
        out = []
        for n, line in self.body:
            pos, params = split_params(line.split())
            kind = pos[0][0].lower()
            if kind not in "qx" or len(pos) < 6 or pos[-1].lower() not in HBT_MODELS:
                continue
            if len(pos) != 6:
                raise NetlistError(f"line {n}: HBT {pos[0]} needs c b e s and a model")
            nx = params.get("nx", "1")
            try:
                nx = int(spice_number(nx))
            except NetlistError:
                raise NetlistError(f"line {n}: HBT {pos[0]}: Nx={nx} is not a number")
            out.append(dict(name=pos[0], model=pos[5], c=pos[1], b=pos[2],
                            e=pos[3], s=pos[4], nx=nx))
        return out


def parse(text, name=None):
    """The .subckt called name (or the only one) of a netlist text."""
    found = []
    cur = None
    for n, line in logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise NetlistError(f"line {n}: nested .subckt")
            tok = line.split()
            if len(tok) < 2:
                raise NetlistError(f"line {n}: .subckt without a name")
            ports = [t for t in tok[2:] if "=" not in t]
            cur = Subckt(tok[1], ports, [])
        elif low.startswith(".ends"):
            if cur is None:
                raise NetlistError(f"line {n}: .ends without .subckt")
            found.append(cur)
            cur = None
        elif cur is not None:
            cur.body.append((n, line))
    if cur is not None:
        raise NetlistError(f"subckt {cur.name}: no .ends")
    if name is not None:
        found = [s for s in found if s.name.lower() == name.lower()]
    if len(found) != 1:
        raise NetlistError(f"expected one subckt {name or ''}, found {len(found)}")
    return found[0]


def sim_form(sub):
    """(netlist text ngspice runs, number of lines converted).

    Q c b e s npn13G2 le we Nx [m=1]  ->  XQ c b e s npn13G2 le we Nx
    R a b s rppd w l b [m]            ->  XR a b s rppd w l b [m]
    R a s ptap1 A P                   ->  XR a s ptap1   (the kit's ptap1 takes no A/P)
    Other lines (X, C, plain R) are kept unchanged.
    """
    lines = [f".subckt {sub.name} {' '.join(sub.ports)}"]
    converted = 0
    for n, line in sub.body:
        pos, params = split_params(line.split())
        kind = pos[0][0].lower()
        model = pos[-1].lower()
        if kind == "q":
            if model not in HBT_MODELS or len(pos) != 6:
                raise NetlistError(f"line {n}: Q line not 'Q c b e s npn13G2 ...'")
            if spice_number(params.pop("m", "1")) != 1:
                raise NetlistError(f"line {n}: m other than 1 (write Nx)")
            keep = " ".join(f"{k}={params[k]}" for k in ("le", "we", "nx") if k in params)
            lines.append(f"X{pos[0]} {' '.join(pos[1:])} {keep}")
            converted += 1
        elif kind == "r" and model in RES_MODELS:
            lines.append("X" + line)
            converted += 1
        elif kind == "r" and model in TAP_MODELS:
            lines.append(f"X{' '.join(pos)}")
            converted += 1
        else:
            lines.append(line)
    lines.append(f".ends {sub.name}")
    return "\n".join(lines) + "\n", converted
