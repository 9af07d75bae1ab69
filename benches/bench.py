"""The test bench shared by every bench: cell facts, deck, run folder.

Bench (every deck):
  VEE rail from an ideal source at the corner's VEE; the cell's GND port on
  node 'agnd' driven by 0 V ('gnd' is ngspice's ground alias, not used);
  VB from the mirror reference the cell header states: 1 mA ideal from agnd
  into a diode-connected npn13G2 (c=b=vb, bulk at VEE) of the cell's ref_nx
  with an rppd w=1u l=0.5u emitter resistor to VEE (a replica of a tail);
  X1 = the cell under test, its VEE pin through the 0 V source VIEE (the
  cell's VEE pin current is i(VIEE), positive out of the pin);
  X2 = the load, a second instance of the same netlist whose D_P/D_N are
  X1's Q_P/Q_N: for the latch clocked in antiphase (the slave of a
  master-slave pair), for the flip-flop on the same clock (the next stage
  of a shift register); for the gain cell, whose IN sits one V_BE below its
  OUT, X2's IN_P/IN_N are X1's OUT_P/OUT_N shifted down by ideal 0.85 V
  sources (the next gain stage behind an emitter follower).
The mirror reference takes the cell's ref_current (the gain cell: 1 mA, its
tails being half-size replicas of 0.5 mA), else its tail_nominal.
"""
import concurrent.futures
import json
import pathlib
import sys

from benches import netlist, spice
from readers import spec, verilog

ROOT = pathlib.Path(__file__).resolve().parent.parent


def cell_dir(name):
    return ROOT / "cells" / name


# Each cell's stated facts, from the header of cells/<cell>/<cell>.spice
# (tests/test_benches.py reads those headers to keep these equal).
FACTS = {
    "cml_latch": {
        "name": "cml_latch", "kind": "latch",
        "d_high": 0.0, "d_low": -0.3,
        "clk_high": -0.85, "clk_low": -1.15,
        "tail_nominal": 1.0e-3,
        "ref_nx": 2,             # mirror reference: npn13G2 Nx=2 over rppd w=1u l=0.5u
        "test_rate": 10.0e9,     # the bench's stated clock for the function gate
        # tail current: the cell's VEE pin current (one tail)
        "tails": None,
        "load": ("Q_P/Q_N drive D_P/D_N of a second instance of the same netlist, "
                 "clocked in antiphase (slave of a master-slave pair)"),
        "load_clock": "antiphase",
        # the output of each latch: (name, P node, N node) as (device, terminal)
        # of the schematic, or a port name
        "outputs": [("Q", "Q_P", "Q_N")],
    },
    "cml_dff": {
        "name": "cml_dff", "kind": "dff",
        "d_high": 0.0, "d_low": -0.3,
        "clk_high": -0.85, "clk_low": -1.15,
        "tail_nominal": 1.0e-3,
        "ref_nx": 2,
        "test_rate": 10.0e9,
        # each latch's tail: the collector current of its tail HBT
        "tails": ["Q7M", "Q7S"],
        "load": ("Q_P/Q_N drive D_P/D_N of a second instance of the same netlist on the "
                 "same clock (the next stage of a shift register)"),
        "load_clock": "same",
        # the master's output QM is an inner net: found as Q2M's and Q1M's collectors
        "outputs": [("QM", ("Q2M", "c"), ("Q1M", "c")), ("Q", "Q_P", "Q_N")],
    },
    "gilbert_gain": {
        "name": "gilbert_gain", "kind": "gain",
        # the inputs' interface levels (one V_BE below the data levels)
        "in_high": -0.85, "in_low": -1.15,
        "tail_nominal": 0.5e-3,  # each tail: a half-size replica of the 1 mA reference
        "ref_current": 1.0e-3,
        "ref_nx": 2,
        "test_rate": 10.0e9,     # the function gate's bit rate
        # I_B (the outer pair's tail) and I_E (the inner pair's): their HBTs' collector currents
        "tails": ["Q7", "Q8"],
        "outer_tail": "Q7", "inner_tail": "Q8",
        "inputs": ["Q1", "Q2"],   # the degenerated outer pair (V_T/I_E of 4.7's corrected formula)
        "loads": ["RL1", "RL2"], "emitter_resistors": ["RE1", "RE2"],
        "load": ("OUT_P/OUT_N drive IN_P/IN_N of a second instance of the same netlist through "
                 "ideal 0.85 V level shifts (the next gain stage; the shift stands in for an "
                 "emitter follower)"),
        "load_shift": 0.85,
        "outputs": [("OUT", "OUT_P", "OUT_N")],
    },
}
for _f in FACTS.values():
    # the interface is the Verilog model's module header (as the LVS step reads it)
    _f["ports"] = verilog.read_ports(cell_dir(_f["name"]) / f"{_f['name']}.v")
CELL = FACTS["cml_latch"]
DEFAULT_NETLIST = cell_dir("cml_latch") / "cml_latch.spice"
LOAD = CELL["load"]
TAIL_DEFINITION = "the cell's VEE pin current, i(VIEE), positive out of the pin"
TAIL_DEFINITION_HBT = ("each tail HBT's collector current (the current its latch's pairs "
                       "steer), from the kit's VBIC instance")


def figure_benches(kind):
    """The figure benches a cell of this kind runs at the figure corners
    (benches/<name>.py; the DC proof besides): a linear gain stage has no
    clock, so no delay or toggle rate, and its own gain bench."""
    if kind == "gain":
        return ["function", "swing", "tail", "gain"]
    return ["function", "swing", "tail", "delay", "toggle"]


def facts(name):
    if name not in FACTS:
        raise netlist.NetlistError(f"no bench facts for cell {name!r} (have {sorted(FACTS)})")
    return FACTS[name]


EXIT_PASS, EXIT_ERROR = 0, 2   # measured; could not run


class Cell:
    """A cell netlist in the form ngspice runs, its HBTs, and the cell's facts.

    names: {device name in this netlist: the schematic's name} (the
    extraction's device map, checks/pex.py's pex.json "names"); without it
    the netlist's own names are taken as the schematic's (the hand schematic)."""

    def __init__(self, path, name="cml_latch", names=None):
        self.facts = facts(name)
        self.path = pathlib.Path(path)
        if not self.path.is_file():
            raise netlist.NetlistError(f"{self.path}: no such netlist")
        sub = netlist.parse(self.path.read_text(), name)
        self.text, self.converted = netlist.sim_form(sub)
        self.sub = netlist.parse(self.text, name)
        want = {p.upper() for p in self.facts["ports"]}
        # klayout-pex makes the substrate a port of its own: sub!, tied to VEE
        have = [p.upper() for p in self.sub.ports if p.upper() != "SUB!"]
        if sorted(have) != sorted(want):
            raise netlist.NetlistError(f"{self.path}: ports {self.sub.ports}, expected {self.facts['ports']}")
        self.hbts = self.sub.hbts()
        if not self.hbts:
            raise netlist.NetlistError(f"{self.path}: no npn13G2 in {name}")
        self.form = "schematic, converted" if self.converted else "as given"
        # the schematic's name of each HBT (an X line of the sim form is 'X' + the Q name)
        self.names_given = names is not None
        self.device_names = names   # every device's (None: the netlist's own, the sim form's X dropped)
        if names is None:
            names = {h["name"]: h["name"][1:] if self.converted else h["name"] for h in self.hbts}
        self.schematic_names = {h["name"]: names.get(h["name"]) for h in self.hbts}

    def hbt(self, schematic_name):
        """The HBT the schematic calls schematic_name."""
        found = [h for h in self.hbts if self.schematic_names.get(h["name"]) == schematic_name]
        if len(found) != 1:
            how = ("device map given" if self.names_given else
                   "no device map given: the netlist's own names were taken as the schematic's; "
                   "an extracted netlist needs its map, --names")
            raise netlist.NetlistError(f"{self.path}: {len(found)} HBTs map to the schematic's "
                                       f"{schematic_name} ({how})")
        return found[0]

    def resistor(self, schematic_name):
        """(instance, model, {param: value}) of the resistor the schematic
        calls schematic_name, as this netlist draws it (the extracted one: w
        and l from the layout)."""
        found = []
        for _n, line in self.sub.body:
            pos, params = netlist.split_params(line.split())
            if pos[-1].lower() not in netlist.RES_MODELS:
                continue
            inst = pos[0]
            own = (self.device_names or {}).get(inst) if self.device_names is not None else \
                (inst[1:] if self.converted else inst)
            if own == schematic_name:
                found.append((inst, pos[-1], params))
        if len(found) != 1:
            raise netlist.NetlistError(f"{self.path}: {len(found)} resistors map to the schematic's "
                                       f"{schematic_name}")
        return found[0]

    def node(self, where):
        """A cell node: a port name, or (schematic HBT, terminal c/b/e)."""
        if isinstance(where, str):
            return where
        dev, term = where
        return self.hbt(dev)[term]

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


def read_names(path):
    """The device map {extracted: schematic} from checks/pex.py's pex.json."""
    if path is None:
        return None
    try:
        data = json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as e:
        raise netlist.NetlistError(f"{path}: no device map ({e})")
    names = data.get("names") if isinstance(data, dict) else None
    if not isinstance(names, dict) or not names:
        raise netlist.NetlistError(f"{path}: no 'names' device map")
    return names


DUT_NODES = {"D_P": "dp", "D_N": "dn", "CLK_P": "cp", "CLK_N": "cn",
             "Q_P": "qp", "Q_N": "qn", "VB": "vb", "GND": "agnd", "VEE": "veed",
             "IN_P": "dp", "IN_N": "dn", "OUT_P": "qp", "OUT_N": "qn"}   # the gain cell's
LOAD_NODES = {"D_P": "qp", "D_N": "qn", "CLK_P": "cn", "CLK_N": "cp",
              "Q_P": "q2p", "Q_N": "q2n", "VB": "vb", "GND": "agnd", "VEE": "vee"}


# the gain cell's load: its inputs on X1's outputs shifted down by load_shift (load_lines)
GAIN_LOAD_NODES = {"IN_P": "lp", "IN_N": "ln", "OUT_P": "q2p", "OUT_N": "q2n",
                   "VB": "vb", "GND": "agnd", "VEE": "vee"}


def load_nodes(cell):
    """X2's nodes: D on X1's Q, the clock in antiphase (latch) or the same
    (flip-flop); the gain cell's inputs on X1's level-shifted outputs."""
    if cell.facts["kind"] == "gain":
        return GAIN_LOAD_NODES
    if cell.facts["load_clock"] == "same":
        return dict(LOAD_NODES, CLK_P="cp", CLK_N="cn")
    return LOAD_NODES


def load_lines(cell):
    """The gain cell's level shifts between X1's outputs and X2's inputs."""
    if "load_shift" not in cell.facts:
        return ""
    v = cell.facts["load_shift"]
    return f"VLSP qp lp {v}\nVLSN qn ln {v}"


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
        f"IREF agnd vb {cell.facts.get('ref_current', cell.facts['tail_nominal'])}",
        f"XQREF vb vb eref vee npn13G2 le=0.9u we=0.07u Nx={cell.facts['ref_nx']}",
        "XRREF eref vee vee rppd w=1u l=0.5u b=0 m=1",
        sources,
        cell.instance("X1", DUT_NODES),
        cell.instance("X2", load_nodes(cell)) if load else "",
        load_lines(cell) if load else "",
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


def gain_sources(inp, c):
    """DC sources of the gain cell: inp 1 (IN_P high), 0 (IN_N high) or None
    (both at the middle of the levels, the amplifier's quiescent point)."""
    hi, lo = c["in_high"], c["in_low"]
    p, n = (hi, lo) if inp == 1 else (lo, hi) if inp == 0 else ((hi + lo) / 2,) * 2
    return f"VDP dp 0 {p}\nVDN dn 0 {n}"


def dc_sources(d, clk, c=CELL):
    """DC sources: d and clk are 1/0 (high/low); c: the cell's facts."""
    dp, dn = (c["d_high"], c["d_low"]) if d else (c["d_low"], c["d_high"])
    cp, cn = (c["clk_high"], c["clk_low"]) if clk else (c["clk_low"], c["clk_high"])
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
    parser.add_argument("--cell", default="cml_latch", choices=sorted(FACTS),
                        help="the cell under test (default %(default)s)")
    parser.add_argument("--netlist",
                        help="cell netlist: hand schematic or extracted (default: the cell's schematic)")
    parser.add_argument("--names", help="the extraction's device map (checks/pex.py's pex.json); "
                        "needed for an extracted netlist when a bench reads a device by its schematic name")
    parser.add_argument("--out", help="run folder (default build/<cell>/benches/<bench>)")
    parser.set_defaults(bench=bench)
    if corners:
        parser.add_argument("--corner", action="append",
                            help="figure corner name from spec.yaml (repeatable; default all)")


def from_pex(args):
    """--pex: the extraction's pex.json (checks/pex.py) gives the netlist
    the benches judge ("netlist") and the device map."""
    if getattr(args, "pex", None):
        try:
            args.netlist = json.loads(pathlib.Path(args.pex).read_text())["netlist"]
        except (OSError, ValueError, KeyError, TypeError) as e:
            raise netlist.NetlistError(f"{args.pex}: no extracted netlist named ({e})")
        args.names = args.pex
    return args


def open_cell(args):
    """The cell under test from the common arguments."""
    return Cell(args.netlist, args.cell, read_names(args.names))


def main_wrapper(fn, args, bench):
    """Runs fn(args) -> (result dict, exit code); any error -> exit 2 with the
    error in the JSON. A bench measures; the checks judge what it wrote, and
    a bench that could not run is never judged a pass."""
    args.netlist = args.netlist or str(cell_dir(args.cell) / f"{args.cell}.spice")
    args.out = args.out or str(ROOT / "build" / args.cell / "benches" / bench)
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
