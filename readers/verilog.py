"""A cell's interface: the port list of its Verilog model's module header."""
import pathlib
import re

MODULE = re.compile(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;", re.S)
PORT = re.compile(r"^(?:(?:input|output|inout)\s+)?(?:(?:wire|reg|logic)\s+)?(\w+)$")


class VerilogError(Exception):
    pass


def header(path, what):
    """(module name, its header items, the header's line, the text and where
    its header ends) of the first module of a Verilog file, comments left out."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise VerilogError(f"{path}: no Verilog {what}")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    m = MODULE.search(text)
    if not m:
        raise VerilogError(f"{path}: no 'module NAME (...);' header")
    return m.group(1), m.group(2).split(","), text[:m.start()].count("\n") + 1, text, m.end()


def read_ports(path):
    """The port list of the module header (ANSI style), in order; file:line
    on anything it cannot read."""
    _name, items, line, _text, _end = header(path, "model")
    ports = []
    for item in items:
        pm = PORT.match(item.strip())
        if not pm:
            raise VerilogError(f"{path}:{line}: cannot read port '{item.strip()}'")
        if pm.group(1) in ports:
            raise VerilogError(f"{path}:{line}: port {pm.group(1)} listed twice")
        ports.append(pm.group(1))
    return ports


class Module:
    """A structural module: name, ports [(direction, name)] in header order,
    wires, instances [(master, name, {pin: net}, line)]."""

    def __init__(self, name, ports):
        self.name, self.ports, self.wires, self.instances = name, ports, set(), []


HEADER_PORT = re.compile(r"^(input|output|inout)\s+(?:wire\s+)?(\w+)$")
INSTANCE = re.compile(r"^(\w+)\s+(\w+)\s*\((.*)\)$", re.S)
CONNECTION = re.compile(r"^\.(\w+)\s*\(\s*(\w+)\s*\)$")


def read_structural(path):
    """The one module of a hand-written structural netlist: an ANSI header
    (every port with its direction), `wire` lines and instances with named
    connections only. Anything else is a VerilogError naming file:line."""
    name, items, line, text, pos = header(path, "netlist")
    body = text[pos:]
    ports = []
    for item in items:
        pm = HEADER_PORT.match(" ".join(item.split()))
        if not pm:
            raise VerilogError(f"{path}:{line}: cannot read port '{item.strip()}' "
                               f"(expected '<input|output|inout> <name>')")
        if pm.group(2) in [p for _d, p in ports]:
            raise VerilogError(f"{path}:{line}: port {pm.group(2)} listed twice")
        ports.append((pm.group(1), pm.group(2)))
    mod = Module(name, ports)
    end = body.find("endmodule")
    if end < 0:
        raise VerilogError(f"{path}: no endmodule (truncated?)")
    if body[end + len("endmodule"):].strip():
        raise VerilogError(f"{path}: text after endmodule (one module a file)")
    for stmt in body[:end].split(";"):
        no = text[:pos + len(stmt) - len(stmt.lstrip())].count("\n") + 1   # its first word's line
        pos += len(stmt) + 1
        s = " ".join(stmt.split())
        if not s:
            continue
        if s.startswith("wire "):
            for w in s[5:].split(","):
                if not re.match(r"^\w+$", w.strip()):
                    raise VerilogError(f"{path}:{no}: cannot read wire '{w.strip()}'")
                mod.wires.add(w.strip())
            continue
        im = INSTANCE.match(s)
        if not im:
            raise VerilogError(f"{path}:{no}: cannot read '{s[:60]}' (a wire or an instance "
                               f"with named connections)")
        conns = {}
        for c in im.group(3).split(","):
            cm = CONNECTION.match(c.strip())
            if not cm:
                raise VerilogError(f"{path}:{no}: instance {im.group(2)}: cannot read connection "
                                   f"'{c.strip()}' (expected .PIN(net))")
            if cm.group(1) in conns:
                raise VerilogError(f"{path}:{no}: instance {im.group(2)}: pin {cm.group(1)} twice")
            conns[cm.group(1)] = cm.group(2)
        if im.group(2) in [i[1] for i in mod.instances]:
            raise VerilogError(f"{path}:{no}: instance {im.group(2)} twice")
        mod.instances.append((im.group(1), im.group(2), conns, no))
    return mod
