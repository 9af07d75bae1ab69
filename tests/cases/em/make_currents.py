"""Writes the currents files of tests/cases/em/ (test inputs, not simulated):
python3 tests/cases/em/make_currents.py, from the repository root. The
files are committed; run this again after a change of the format
(benches/currents.py) or of spec.yaml's DC proof points.

Each holds every DC proof point of spec.yaml times the latch's six logic
states (tests/test_em.py gives its one-resistor cell emcase the latch's
logic states): state 1 carries the currents written below, the other 35
none. base is valid; every other emcase file is base with the one change
named in its comment. cml_latch is the latch's end-to-end case.
"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from benches import currents  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
EMCASE = "one-resistor cell emcase (R1 between ports A and B)"

# cml_latch in state 1 (CLK high, D high): the tail current (1 mA) runs
# GND -> RL1 -> Q_N -> Q1 -> ED -> Q5 -> ET -> Q7 -> ES -> RE -> VEE
LATCH_TERMS = [("RL1", "1", "-1.000e-3"), ("RL1", "2", "1.000e-3"), ("RL2", "1", "0"), ("RL2", "2", "0"),
               ("Q1", "C", "1.000e-3"), ("Q1", "B", "5e-6"), ("Q1", "E", "-1.005e-3")] + \
    [(q, t, "0") for q in ("Q2", "Q3", "Q4") for t in "CBE"] + \
    [("Q5", "C", "1.005e-3"), ("Q5", "B", "5e-6"), ("Q5", "E", "-1.010e-3")] + \
    [("Q6", t, "0") for t in "CBE"] + \
    [("Q7", "C", "1.010e-3"), ("Q7", "B", "5e-6"), ("Q7", "E", "-1.015e-3"),
     ("RE", "1", "-1.015e-3"), ("RE", "2", "1.015e-3"), ("RT", "1", "0")]
LATCH_PORTS = [("D_P", "5e-6"), ("D_N", "0"), ("CLK_P", "5e-6"), ("CLK_N", "0"), ("Q_P", "0"),
               ("Q_N", "0"), ("VB", "5e-6"), ("GND", "1.000e-3"), ("VEE", "-1.015e-3")]


def lines(cell, netlist, terms, ports, comment, states=None):
    """terms [(device, terminal, amps in state 1)], ports [(port, amps in
    state 1)]; every other state 0. states: the (point, logic) pairs written
    (default every pair)."""
    points, logic = currents.wanted("cml_latch")
    pairs = [(p, q) for p in points for q in logic]
    states = pairs if states is None else states
    out = [f"# {c}" for c in comment] + [f"cell {cell}", f"netlist {netlist}",
                                         f"points {' '.join(points)}", f"logic {' '.join(logic)}",
                                         f"states {len(states)}"]
    out += [f"state {k} {p} {q}" for k, (p, q) in enumerate(states, 1)]
    for k in range(1, len(states) + 1):
        out += [f"i {k} {d} {t} {a if k == 1 else 0}" for d, t, a in terms]
        out += [f"port {k} {p} {a if k == 1 else 0}" for p, a in ports]
    out += [f"max {d} {t} {a.lstrip('-')}" for d, t, a in terms]
    out += [f"maxport {p} {a.lstrip('-')}" for p, a in ports]
    return out + ["end"]


def emcase(comment, terms=(("R1", "1", "0.3e-3"), ("R1", "2", "-0.3e-3")),
           ports=(("A", "0.3e-3"), ("B", "-0.3e-3")), cell="emcase", states=None):
    n = 36 if states is None else len(states)
    head = [f"A currents file for the tests' {EMCASE}:",
            f"0.3 mA from A through R1 to B in state 1, none in the other {n - 1}.", *comment,
            "Written by tests/cases/em/make_currents.py."]
    return lines(cell, "emcase.spice", list(terms), list(ports), head, states)


def edit(text, old, new):
    """text with its one line `old` replaced by the lines new (a list)."""
    k = text.index(old)
    assert old not in text[k + 1:], old
    return text[:k] + new + text[k + 1:]


def files():
    base = emcase(["Valid."])
    pairs = [(p, q) for p in currents.wanted("cml_latch")[0] for q in currents.wanted("cml_latch")[1]]
    out = {"base": base}
    out["badmax"] = edit(emcase(["Its max line of R1 1 is not the largest |i|."]),
                         "max R1 1 0.3e-3", ["max R1 1 0.2e-3"])
    out["garbled"] = edit(emcase(["A garbled number in state 1."]),
                          "i 1 R1 2 -0.3e-3", ["i 1 R1 2 -0.3e-3x"])
    out["keyword"] = edit(emcase(["An unknown keyword 'prot' in state 2."]), "port 2 B 0", ["prot 2 B 0"])
    out["missing"] = edit(emcase(["State 2 has no line for R1 2."]), "i 2 R1 2 0", [])
    out["twice"] = edit(emcase(["State 2 has two lines for port B."]), "port 2 B 0",
                        ["port 2 B 0", "port 2 B 0"])
    out["truncated"] = emcase(["Cut off in state 2 (no end line)."])
    out["truncated"] = out["truncated"][:out["truncated"].index("i 2 R1 2 0")]
    out["othercell"] = emcase(["Its cell line names cml_latch."], cell="cml_latch")
    out["incomplete"] = emcase(["Its last state (the last proof point, the last logic state) is",
                                "left out: 35 states, each with all its lines, the max lines",
                                "those of the 35."], states=pairs[:-1])
    # valid for the shared reader, refused by the gate's cross-checks
    out["unknown"] = emcase(["Valid for the shared reader, but naming a device terminal R9 2",
                             "the schematic does not have."],
                            terms=(("R1", "1", "0.3e-3"), ("R1", "2", "-0.3e-3"), ("R9", "2", "0")))
    out["unknownport"] = emcase(["Valid for the shared reader, but naming a port C the",
                                 "schematic's .subckt does not have."],
                                ports=(("A", "0.3e-3"), ("B", "-0.3e-3"), ("C", "0")))
    out["lacking"] = emcase(["Valid for the shared reader, but without any line for R1 2,",
                             "a device terminal of the schematic."], terms=(("R1", "1", "0.3e-3"),))
    out["lackingport"] = emcase(["Valid for the shared reader, but without any line for port",
                                 "B of the schematic's .subckt."], ports=(("A", "0.3e-3"),))
    out["cml_latch"] = lines(
        "cml_latch", "cells/cml_latch/cml_latch.spice", LATCH_TERMS, LATCH_PORTS,
        ["Currents of cml_latch written for the electromigration gate's end-to-end",
         "test (not simulated): in state 1 (CLK high, D high) the tail current (1 mA)",
         "runs GND -> RL1 -> Q_N -> Q1 -> ED -> Q5 -> ET -> Q7 -> ES -> RE -> VEE.",
         "Collector currents 1 mA, base currents 5 uA (beta 200), emitter = collector",
         "+ base; Q2, Q3, Q4, Q6, RL2 and the tap carry none, nor does anything in",
         "the other 35 states. Signs: i positive into the device terminal from its",
         "net; port positive into the cell. Written by tests/cases/em/make_currents.py."])
    return out


if __name__ == "__main__":
    for name, text in files().items():
        (HERE / f"{name}.currents.txt").write_text("\n".join(text) + "\n")
