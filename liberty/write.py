"""The Liberty files, one a figure corner: lib/agil_<corner>.lib.

python3 -m liberty.write --build build --out build/liberty
writes build/liberty/agil_<corner>.lib for every figure corner of
spec.yaml from the characterisation of every built cell
(build/<cell>/char/char.json, benches/char.py) and each cell's area
(build/<cell>/layout.txt). Units: ps, fF, V, mA, uW. The header comment
states the thresholds, the index values and the differential convention.
"""
import argparse
import json
import pathlib
import sys

from checks import cells as built_cells, report
from readers import spec

ROOT = pathlib.Path(__file__).resolve().parent.parent
PS, FF, UW = 1e12, 1e15, 1e6
ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PINS_IN = ("D_P", "D_N", "CLK_P", "CLK_N", "VB")
# each arc of a cell kind: (char.json's name, related pin, timing_type, timing_sense)
ARCS = {"latch": [("d_to_q", "D_P", "combinational", "positive_unate"),
                  ("clk_to_q", "CLK_P", "rising_edge", "non_unate")],
        "dff": [("clk_to_q", "CLK_P", "rising_edge", "non_unate")]}
# setup and hold against the edge that takes D: the flip-flop's rising, the latch's closing (falling)
CONSTRAINTS = {"latch": ("setup_falling", "hold_falling"), "dff": ("setup_rising", "hold_rising")}
STATE = {"latch": ["latch (IQ, IQN) {", '  data_in : "D_P";', '  enable : "CLK_P";', "}"],
         "dff": ["ff (IQ, IQN) {", '  next_state : "D_P";', '  clocked_on : "CLK_P";', "}"]}
KIND = {"cml_latch": "latch", "cml_dff": "dff"}


class WriteError(Exception):
    pass


def num(v, scale):
    if v is None:
        raise WriteError("a value was not measured")
    return f"{v * scale:.4f}"


def row(vals, scale):
    return '"' + ", ".join(num(v, scale) for v in vals) + '"'


def table(name, template, rows, scale):
    body = [f"{name} ({template}) {{", "  values ( \\"]
    body += [f"    {row(r, scale)}{',' if k + 1 < len(rows) else ''} \\" for k, r in enumerate(rows)]
    return body + ["  );", "}"]


def indent(lines, n=2):
    return [" " * n + l for l in lines]


def area_um2(build, cell):
    path = pathlib.Path(build) / cell / "layout.txt"
    try:
        w = path.read_text().split("\n", 1)[0].split()
        return int(w[2]) * int(w[3]) / 1e6
    except (OSError, IndexError, ValueError):
        raise WriteError(f"{path}: no 'cell <name> <width> <height>' line for the area")


def greatest(values, what):
    """The worst value written to Liberty: a pin's capacitance over its edges
    and states, the static power over the logic states."""
    if not values or any(v is None for v in values):
        raise WriteError(f"{what}: not measured")
    return max(values)


def cell_lines(name, char, corner):
    kind = KIND.get(name)
    if kind is None:
        raise WriteError(f"no Liberty arcs known for cell {name}")
    c = char["corners"].get(corner)
    if not c:
        raise WriteError(f"{name}: no characterisation at corner {corner}")
    caps = {pin: greatest([e["c"] for e in edges], f"{name} {corner} {pin} capacitance")
            for pin, edges in c["edges"].items()}
    caps["VB"] = c["vb_f"]
    power = greatest(c["power_states_w"], f"{name} {corner} static power")
    lines = [f"area : {char['area_um2']:.2f};",
             f"cell_leakage_power : {power * UW:.2f};",
             "pg_pin (GND) {", "  voltage_name : GND;", "  pg_type : primary_power;", "}",
             "pg_pin (VEE) {", "  voltage_name : VEE;", "  pg_type : primary_ground;", "}",
             *STATE[kind]]
    setup, hold = CONSTRAINTS[kind]
    for pin in PINS_IN:
        body = ["direction : input;", f"capacitance : {num(caps[pin], FF)};",
                'related_power_pin : "GND";', 'related_ground_pin : "VEE";']
        if pin == "CLK_P":
            body.insert(1, "clock : true;")
        if pin in ("D_P", "CLK_P"):
            body.append(f'complementary_pin : "{pin[:-1]}N";')
        if pin == "D_P":
            for ttype, key in ((setup, "setup"), (hold, "hold")):
                con = c["constraints"][key]
                body += ["timing () {", '  related_pin : "CLK_P";', f"  timing_type : {ttype};",
                         *indent(table("rise_constraint", "constraint_template",
                                       [[con["rise"]["value"]]], PS)),
                         *indent(table("fall_constraint", "constraint_template",
                                       [[con["fall"]["value"]]], PS)), "}"]
        lines += [f"pin ({pin}) {{", *indent(body), "}"]
    body = ["direction : output;", 'function : "IQ";', f"max_capacitance : {num(char['index']['load_f'][-1], FF)};",
            'related_power_pin : "GND";', 'related_ground_pin : "VEE";']
    for arc, related, ttype, sense in ARCS[kind]:
        tabs = c["tables"][arc]
        body += ["timing () {", f'  related_pin : "{related}";', f"  timing_type : {ttype};",
                 f"  timing_sense : {sense};"]
        for e in ENTRIES:
            body += indent(table(e, "delay_template", tabs[e], PS))
        body.append("}")
    lines += ["pin (Q_P) {", *indent(body), "}",
              "pin (Q_N) {", *indent(["direction : output;", 'function : "IQN";',
                                      'related_power_pin : "GND";', 'related_ground_pin : "VEE";']), "}"]
    return [f"cell ({name}) {{", *indent(lines), "}"]


def header(corner_name, corner, first, run):
    idx = first["index"]
    th = first["thresholds"]
    tr = ", ".join(num(v, PS) for v in idx["transition_s"])
    ld = ", ".join(num(v, FF) for v in idx["load_f"])
    (ci, cj) = first["constraint_point"]
    cons_tr = num(idx["transition_s"][ci], PS)
    pct = lambda f: f"{f * 100:g}"
    frac = lambda fs: ", ".join(f"{f:g}" for f in fs)
    return [
        "/*",
        f" agil_{corner_name}: the AGIL CML cells at the {corner_name} corner of specification 2.2",
        f" ({corner['hbt']}, {corner['res']}, {corner['cap']}, {corner['temp']} C, VEE {corner['vee']} V).",
        f" Written by liberty/write.py in {run} from benches/char.py on each cell's",
        " extracted netlist (klayout-pex 2.5D with the wire resistance of checks/rnet.py).",
        " Differential convention: every pin pair X_P/X_N is one logic signal, high when",
        " X_P is above X_N. Timing arcs, setup and hold are written on the P pins (Q_P, D_P,",
        " CLK_P); each N pin is declared the complement of its P pin (inputs: the P pin's",
        " complementary_pin; outputs: function IQN) and switches at the same instants with",
        " rise and fall exchanged. Every time is measured on the differential P - N:",
        f" delays from the input's {pct(th['delay'])} % to the output's {pct(th['delay'])} %,",
        f" transitions {pct(th['slew_lower'])} % to {pct(th['slew_upper'])} % of the differential swing"
        " between its settled levels.",
        f" Loads (index_2, fF) are per leg: the same capacitance on Q_P and on Q_N; an input",
        " pin's capacitance is per leg with both legs switching in antiphase.",
        f" Index values: input transition {tr} ps ({frac(idx['transition_fractions'])} x the",
        f" block's max_transition of spec.yaml 6.3), load {ld} fF ({frac(idx['load_fractions'])} x",
        " its max_capacitance): the last index is the limit, the smallest lie below what the",
        " cells drive and present.",
        f" Setup and hold: D and CLK transitions {cons_tr} ps, output load {num(idx['load_f'][cj], FF)} fF;",
        f" a time passes when Q takes its value no later than {first['pushout']:g} x its delay with D",
        " long before the edge (benches/char.py states each criterion). The latch's are",
        " against its closing (falling) edge.",
        " cell_leakage_power: the greatest over the logic states of the VEE pin current",
        " times abs(VEE): a CML cell draws its tails whatever it does.",
        "*/",
    ]


def library(corner_name, corner, chars, run):
    names = list(chars)
    first = chars[names[0]]
    for n in names[1:]:
        if chars[n]["index"] != first["index"] or chars[n]["thresholds"] != first["thresholds"]:
            raise WriteError(f"{n}: characterised on other indices or thresholds than {names[0]}")
    idx = first["index"]
    ci, _ = first["constraint_point"]
    t, v = corner["temp"], corner["vee"]
    pct = lambda f: f"{f * 100:g}"
    th = first["thresholds"]
    lines = [
        f"library (agil_{corner_name}) {{",
        *indent([
            "delay_model : table_lookup;",
            'time_unit : "1ps";', 'voltage_unit : "1V";', 'current_unit : "1mA";',
            "capacitive_load_unit (1, ff);", 'leakage_power_unit : "1uW";',
            'pulling_resistance_unit : "1kohm";',
            *[f"input_threshold_pct_{e} : {pct(th['delay'])};" for e in ("rise", "fall")],
            *[f"output_threshold_pct_{e} : {pct(th['delay'])};" for e in ("rise", "fall")],
            *[f"slew_lower_threshold_pct_{e} : {pct(th['slew_lower'])};" for e in ("rise", "fall")],
            *[f"slew_upper_threshold_pct_{e} : {pct(th['slew_upper'])};" for e in ("rise", "fall")],
            "slew_derate_from_library : 1;",
            f"default_max_transition : {num(idx['transition_s'][-1], PS)};",
            "nom_process : 1;", f"nom_temperature : {t};", f"nom_voltage : {v};",
            "voltage_map (GND, 0);", f"voltage_map (VEE, {v});",
            f"operating_conditions ({corner_name}) {{",
            *indent(["process : 1;", f"temperature : {t};", f"voltage : {v};"]), "}",
            f"default_operating_conditions : {corner_name};",
            "lu_table_template (delay_template) {",
            *indent(["variable_1 : input_net_transition;", "variable_2 : total_output_net_capacitance;",
                     f"index_1 ({row(idx['transition_s'], PS)});", f"index_2 ({row(idx['load_f'], FF)});"]),
            "}",
            "lu_table_template (constraint_template) {",
            *indent(["variable_1 : constrained_pin_transition;", "variable_2 : related_pin_transition;",
                     f"index_1 ({row([idx['transition_s'][ci]], PS)});",
                     f"index_2 ({row([idx['transition_s'][ci]], PS)});"]),
            "}",
        ]),
    ]
    for n in names:
        lines += indent(cell_lines(n, chars[n], corner_name))
    return "\n".join(header(corner_name, corner, first, run) + lines + ["}", ""])


def read_chars(build, names):
    out = {}
    for n in names:
        path = pathlib.Path(build) / n / "char" / "char.json"
        try:
            data = json.loads(path.read_text())
        except (OSError, ValueError) as e:
            raise WriteError(f"{path}: no characterisation ({e})")
        if data.get("error"):
            raise WriteError(f"{path}: the characterisation could not run: {data['error']}")
        data["area_um2"] = area_um2(build, n)
        out[n] = data
    return out


def write_all(build, out, names=None, run=None):
    """Writes out/agil_<corner>.lib for every figure corner; returns the paths."""
    chars = read_chars(build, names or built_cells.LIBERTY)
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for cn, corner in spec.section("2 corners")["figure_corners"].items():
        path = out / f"agil_{cn}.lib"
        path.write_text(library(cn, corner, chars, run or report.run_id()))
        paths.append(path)
    return paths


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", default="build")
    ap.add_argument("--out", default="build/liberty")
    a = ap.parse_args(argv)
    try:
        for p in write_all(a.build, a.out):
            print(f"wrote {p}")
    except WriteError as e:
        print(f"liberty: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
