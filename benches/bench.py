"""The latch test bench shared by every bench: cell facts, deck, run folder.

Bench (every deck):
  VEE rail from an ideal source at the corner's VEE; the cell's GND port on
  node 'agnd' driven by 0 V ('gnd' is ngspice's ground alias, not used);
  VB from the mirror reference the cell header states: 1 mA ideal from agnd
  into a diode-connected npn13G2 (c=b=vb, bulk at VEE) of CELL's ref_nx
  with an rppd w=1u l=0.5u emitter resistor to VEE (a replica of the tail);
  X1 = the cell under test, its VEE pin through the 0 V source VIEE (the
  cell's VEE pin current is i(VIEE), positive out of the pin);
  load: X1's Q_P/Q_N drive D_P/D_N of X2, a second instance of the same
  netlist, clocked in antiphase (X2's CLK_P on X1's CLK_N): the slave of a
  master-slave pair.
"""
import concurrent.futures
import json
import pathlib
import sys

from benches import netlist, spice
from readers import spec, verilog

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_NETLIST = ROOT / "cells" / "cml_latch" / "cml_latch.spice"

# The cell's stated facts, from the header of cells/cml_latch/cml_latch.spice
# (tests/test_benches.py reads that header to keep these equal).
CELL = {
    "name": "cml_latch",
    # the interface is the Verilog model's module header (as the LVS step reads it)
    "ports": verilog.read_ports(ROOT / "cells" / "cml_latch" / "cml_latch.v"),
    "d_high": 0.0, "d_low": -0.3,
    "clk_high": -0.85, "clk_low": -1.15,
    "tail_nominal": 1.0e-3,
    "ref_nx": 2,             # mirror reference: npn13G2 Nx=2 over rppd w=1u l=0.5u
    "test_rate": 10.0e9,     # the bench's stated clock for the function gate
}
LOAD = ("Q_P/Q_N drive D_P/D_N of a second instance of the same netlist, "
        "clocked in antiphase (slave of a master-slave pair)")
TAIL_DEFINITION = "the cell's VEE pin current, i(VIEE), positive out of the pin"

EXIT_PASS, EXIT_ERROR = 0, 2   # measured; could not run


class Cell:
    """A cell netlist in the form ngspice runs, and its HBTs."""

    def __init__(self, path):
        self.path = pathlib.Path(path)
        if not self.path.is_file():
            raise netlist.NetlistError(f"{self.path}: no such netlist")
        sub = netlist.parse(self.path.read_text(), CELL["name"])
        self.text, self.converted = netlist.sim_form(sub)
        self.sub = netlist.parse(self.text, CELL["name"])
        want = {p.upper() for p in CELL["ports"]}
        # klayout-pex makes the substrate a port of its own: sub!, tied to VEE
        have = [p.upper() for p in self.sub.ports if p.upper() != "SUB!"]
        if sorted(have) != sorted(want):
            raise netlist.NetlistError(f"{self.path}: ports {self.sub.ports}, expected {CELL['ports']}")
        self.hbts = self.sub.hbts()
        if not self.hbts:
            raise netlist.NetlistError(f"{self.path}: no npn13G2 in {CELL['name']}")
        self.form = "schematic, converted" if self.converted else "as given"

    def instance(self, name, nodes):
        """An X line; nodes maps port name (any case) to a bench node."""
        up = {k.upper(): v for k, v in nodes.items()}
        up.setdefault("SUB!", up["VEE"])   # the substrate sits at the cell's VEE
        return f"{name} {' '.join(up[p.upper()] for p in self.sub.ports)} {self.sub.name}"

    def node_vector(self, node, inst="x1", top=None):
        """The raw-file vector of a cell node seen in instance inst."""
        top = top or {}
        for p in self.sub.ports:
            if p.lower() == node.lower():
                return f"v({top[p.upper()]})"
        return f"v({inst}.{node.lower()})"

    def ic_vector(self, hbt, inst="x1"):
        # the kit's npn13G2 subckt holds one VBIC instance, Qnpn13G2
        return f"i(@q.{inst}.{hbt['name'].lower()}.qnpn13g2[ic])"


DUT_NODES = {"D_P": "dp", "D_N": "dn", "CLK_P": "cp", "CLK_N": "cn",
             "Q_P": "qp", "Q_N": "qn", "VB": "vb", "GND": "agnd", "VEE": "veed"}
LOAD_NODES = {"D_P": "qp", "D_N": "qn", "CLK_P": "cn", "CLK_N": "cp",
              "Q_P": "q2p", "Q_N": "q2n", "VB": "vb", "GND": "agnd", "VEE": "vee"}


def deck(cell, corner, sources, control, extra="", load=True):
    """A whole deck: corner, cell, mirror, sources (lines driving dp dn cp cn),
    extra netlist lines and a .control body."""
    return "\n".join([
        f"* agil bench: {cell.sub.name} from {cell.path.name} ({cell.form})",
        spice.corner_lines(corner),
        ".include cell.spice",
        f"VEE vee 0 {corner['vee']}",
        "VGND agnd 0 0",
        "VIEE veed vee 0",
        f"IREF agnd vb {CELL['tail_nominal']}",
        f"XQREF vb vb eref vee npn13G2 le=0.9u we=0.07u Nx={CELL['ref_nx']}",
        "XRREF eref vee vee rppd w=1u l=0.5u b=0 m=1",
        sources,
        cell.instance("X1", DUT_NODES),
        cell.instance("X2", LOAD_NODES) if load else "",
        extra,
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        control,
        "print mean(v(vee))",   # the rail as ngspice saw it, for checks/corners.py
        ".endc",
        ".end",
        "",
    ])


def run_deck(cell, text, folder, name):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(cell.text)
    return spice.run(text, folder, name)


def dc_sources(d, clk):
    """DC sources: d and clk are 1/0 (high/low)."""
    dp, dn = (CELL["d_high"], CELL["d_low"]) if d else (CELL["d_low"], CELL["d_high"])
    cp, cn = (CELL["clk_high"], CELL["clk_low"]) if clk else (CELL["clk_low"], CELL["clk_high"])
    return f"VDP dp 0 {dp}\nVDN dn 0 {dn}\nVCP cp 0 {cp}\nVCN cn 0 {cn}"


def figure_corners(names=None):
    corners = spec.section("2 corners")["figure_corners"]
    names = names or list(corners)
    for n in names:
        if n not in corners:
            raise spec.SpecError(f"no figure corner {n!r} in spec.yaml (have {list(corners)})")
    return {n: corners[n] for n in names}


def parallel(fn, items, workers=2):
    """[fn(item)] with at most `workers` at once (each runs its ngspice
    processes one after another: at most two ngspice processes at a time)."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(fn, items))


def write_result(folder, name, result):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.json"
    tmp = path.with_suffix(".json.tmp")
    tmp.write_text(json.dumps(result, indent=2, sort_keys=True) + "\n")
    tmp.replace(path)
    return path


def common_args(parser, bench, corners=True):
    parser.add_argument("--netlist", default=str(DEFAULT_NETLIST),
                        help="cell netlist: hand schematic or extracted (default %(default)s)")
    parser.add_argument("--out", default=str(ROOT / "build" / CELL["name"] / "benches" / bench),
                        help="run folder (default %(default)s)")
    if corners:
        parser.add_argument("--corner", action="append",
                            help="figure corner name from spec.yaml (repeatable; default all)")


def main_wrapper(fn, args, bench):
    """Runs fn(args) -> (result dict, exit code); any error -> exit 2 with the
    error in the JSON. A bench measures; the checks judge what it wrote, and
    a bench that could not run is never judged a pass."""
    try:
        result, code = fn(args)
    except Exception as e:
        result = {"bench": bench, "pass": False, "error": f"{type(e).__name__}: {e}"}
        code = EXIT_ERROR
    result.setdefault("bench", bench)
    path = write_result(args.out, bench, result)
    status = {0: "DONE", 1: "FAIL", 2: "ERROR"}.get(code, f"EXIT {code}")
    print(f"{bench}: {status} ({path})")
    if "error" in result:
        print(result["error"], file=sys.stderr)
    return code
