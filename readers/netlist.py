"""A reader for the SPICE the project meets: hand schematics (Q/R lines the
kit's LVS reads) and klayout-pex netlists (X lines, C couplings).

Only what the checks need: subcircuits, their ports, and device lines with
nodes, model and parameters. Anything it cannot read is an error with
file:line, never skipped.
"""
import re

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-zA-Z]*$")
# node counts of the kit devices, by model name (before the model word)
DEVICE_NODES = {"npn13G2": 4, "rppd": 3, "rsil": 3, "rhigh": 3, "ptap1": 2, "cap_cmim": 2}


class NetlistError(Exception):
    pass


def number(text):
    m = NUMBER.match(text.strip().lower())
    if not m:
        raise ValueError(f"'{text}' is not a number")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


class Device:
    def __init__(self, name, nodes, model, params, line):
        self.name, self.nodes, self.model, self.params, self.line = name, nodes, model, params, line

    def key(self, only=None):
        """Model and numeric parameters, for comparing devices across netlists;
        `only` keeps just those parameter names."""
        nums = {}
        for k, v in self.params.items():
            if k.lower() in ("m", "a", "p") or (only is not None and k.lower() not in only):
                continue  # multiplicity 1 everywhere here; tap area/perimeter are LVS-only
            try:
                nums[k.lower()] = round(number(v), 15)
            except ValueError:
                nums[k.lower()] = v
        return (self.model, tuple(sorted(nums.items())))


class Subckt:
    def __init__(self, name, ports, line):
        self.name, self.ports, self.line = name, ports, line
        self.devices = []
        self.caps = []  # (name, a, b, farads)


def logical_lines(text, where="line"):
    """(line number, text) of each logical line: '+' continuations joined,
    comments (a leading '*', anything after ';') dropped."""
    lines = []
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.split(";")[0].strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not lines:
                raise NetlistError(f"{where}:{n}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + s[1:].strip())
            continue
        lines.append((n, s))
    return lines


def read(path):
    """All subcircuits of a file, by name."""
    subckts, cur = {}, None
    with open(path) as f:
        text = f.read()
    for n, s in logical_lines(text, path):
        words = s.split()
        head = words[0].lower()
        where = f"{path}:{n}"
        if head == ".subckt":
            if cur is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {cur.name}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            cur = Subckt(words[1], [w for w in words[2:] if "=" not in w], n)
            subckts[cur.name] = cur
        elif head == ".ends":
            if cur is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            cur = None
        elif head.startswith("."):
            if head in (".end", ".include", ".lib", ".param", ".global"):
                continue
            raise NetlistError(f"{where}: unexpected {words[0]}")
        else:
            if cur is None:
                raise NetlistError(f"{where}: device outside a .subckt")
            cur_device(cur, words, where, n)
    if cur is not None:
        raise NetlistError(f"{path}: .subckt {cur.name} has no .ends (truncated?)")
    return subckts


def cur_device(cur, words, where, n):
    name = words[0]
    if name[0].upper() == "C" and len(words) >= 4 and "=" not in words[3] and \
            words[3] not in DEVICE_NODES:
        try:
            cur.caps.append((name, words[1], words[2], number(words[3])))
        except ValueError as e:
            raise NetlistError(f"{where}: {e}")
        return
    plain = [w for w in words[1:] if "=" not in w]
    params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
    models = [i for i, w in enumerate(plain) if w in DEVICE_NODES]
    if not models:
        raise NetlistError(f"{where}: unknown device model in '{' '.join(words)}'")
    i = models[-1]
    model = plain[i]
    if i != DEVICE_NODES[model]:
        raise NetlistError(f"{where}: {model} needs {DEVICE_NODES[model]} nodes, has {i}")
    cur.devices.append(Device(name, plain[:i], model, params, n))


def one(path, name=None):
    subckts = read(path)
    if name is None:
        if len(subckts) != 1:
            raise NetlistError(f"{path}: expected one .subckt, found {len(subckts)}")
        return next(iter(subckts.values()))
    if name not in subckts:
        raise NetlistError(f"{path}: no .subckt {name}")
    return subckts[name]
