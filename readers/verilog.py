"""A cell's interface: the port list of its Verilog model's module header."""
import pathlib
import re

MODULE = re.compile(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;", re.S)
PORT = re.compile(r"^(?:(?:input|output|inout)\s+)?(?:(?:wire|reg|logic)\s+)?(\w+)$")


class VerilogError(Exception):
    pass


def read_ports(path):
    """The port list of the module header (ANSI style), in order; file:line
    on anything it cannot read."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise VerilogError(f"{path}: no Verilog model")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    m = MODULE.search(text)
    if not m:
        raise VerilogError(f"{path}: no 'module NAME (...);' header")
    line = text[:m.start()].count("\n") + 1
    ports = []
    for item in m.group(2).split(","):
        pm = PORT.match(item.strip())
        if not pm:
            raise VerilogError(f"{path}:{line}: cannot read port '{item.strip()}'")
        if pm.group(1) in ports:
            raise VerilogError(f"{path}:{line}: port {pm.group(1)} listed twice")
        ports.append(pm.group(1))
    return ports
