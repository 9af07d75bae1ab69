"""Writes the currents files of tests/cases/currents/ (test inputs, not
simulated): python3 tests/cases/currents/make_cases.py. The files are
committed; run this again after a change of the format (benches/currents.py)
or of spec.yaml's DC proof points.

good.txt holds the latch's 36 states (the six DC proof points of
specification 2.3 times the latch's six logic states, written out here, not
taken from the code), two devices and two ports: 1 mA through Q1 and RL1 in
the odd states, 20 nA in the even ones. Every other file is good.txt with
one fault, named in its first comment line; tests/test_currents.py names the
line each is refused at.
"""
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
POINTS = [f"{c}/{c.replace('hbt', 'res')}/{c.replace('hbt', 'cap')}_{t}C_VEE{v}V"
          for c, t in (("hbt_typ", 27), ("hbt_wcs", 125), ("hbt_bcs", -40)) for v in (-2.5, -3.3)]
LOGIC = ["clk1_d1_q1", "clk1_d0_q0", "clk0_d1_q1", "clk0_d1_q0", "clk0_d0_q1", "clk0_d0_q0"]
ON = [("i", "Q1 C", "1.000000e-03"), ("i", "Q1 B", "5.000000e-06"), ("i", "Q1 E", "-1.005000e-03"),
      ("i", "RL1 1", "-1.000000e-03"), ("i", "RL1 2", "1.000000e-03"),
      ("port", "GND", "1.000000e-03"), ("port", "VEE", "-1.005000e-03")]
OFF = ["2.000000e-08", "1.000000e-10", "-2.010000e-08", "-2.000000e-08", "2.000000e-08",
       "2.000000e-08", "-2.010000e-08"]
MAX = ["max Q1 C 1.000000e-03", "max Q1 B 5.000000e-06", "max Q1 E 1.005000e-03",
       "max RL1 1 1.000000e-03", "max RL1 2 1.000000e-03",
       "maxport GND 1.000000e-03", "maxport VEE 1.005000e-03"]


def text(why, cell="cml_latch", points=POINTS, logic=LOGIC, pairs=None):
    """A currents file of every pair of points x logic (or of pairs), state k
    'on' when k is odd."""
    pairs = [(p, q) for p in points for q in logic] if pairs is None else pairs
    out = [f"# {why}",
           "# A currents file written for tests/test_currents.py by tests/cases/currents/make_cases.py",
           "# (not a simulation): two devices, two ports; 1 mA in the odd states, 20 nA in the even.",
           f"cell {cell}", "netlist cells/cml_latch/cml_latch.spice",
           f"points {' '.join(points)}", f"logic {' '.join(logic)}", f"states {len(pairs)}"]
    out += [f"state {k} {p} {q}" for k, (p, q) in enumerate(pairs, 1)]
    for k in range(1, len(pairs) + 1):
        out += [f"{kind} {k} {name} {on if k % 2 else off}" for (kind, name, on), off in zip(ON, OFF)]
    return out + MAX + ["end"]


def edit(lines, old, new):
    """lines with its one line `old` replaced by the lines new (a list)."""
    k = lines.index(old)
    assert old not in lines[k + 1:], old
    return lines[:k] + new + lines[k + 1:]


def files():
    all_pairs = [(p, q) for p in POINTS for q in LOGIC]
    f = {"good": text("Valid.")}
    f["no_end"] = text("No end line.")[:-1]
    f["garbled_number"] = edit(text("A garbled number in state 2."),
                               "i 2 Q1 B 1.000000e-10", ["i 2 Q1 B 1.0000O0e-10"])
    f["missing_terminal"] = edit(text("State 2 has no line for Q1 E."), "i 2 Q1 E -2.010000e-08", [])
    f["missing_port"] = edit(text("State 2 has no line for port GND."), "port 2 GND 2.000000e-08", [])
    f["duplicate"] = edit(text("State 1 has two lines for RL1 2."), "i 1 RL1 2 1.000000e-03",
                          ["i 1 RL1 2 1.000000e-03"] * 2)
    f["wrong_max"] = edit(text("The max line of Q1 C is not the largest |i|."),
                          "max Q1 C 1.000000e-03", ["max Q1 C 2.000000e-08"])
    f["negative_max"] = edit(text("A negative max line."), "max Q1 E 1.005000e-03",
                             ["max Q1 E -1.005000e-03"])
    f["unknown_keyword"] = edit(text("An unknown keyword 'prt' in state 1."),
                                "port 1 VEE -1.005000e-03", ["prt 1 VEE -1.005000e-03"])
    f["index_out_of_range"] = edit(text("A state index past the states line."),
                                   "i 2 Q1 C 2.000000e-08", ["i 37 Q1 C 2.000000e-08"])
    # incomplete files, each otherwise whole: states line, values and max lines agree
    f["missing_state"] = text("The last state (the last proof point, the last logic state) left out.",
                              pairs=all_pairs[:-1])
    f["missing_first_state"] = text("The first state left out.", pairs=all_pairs[1:])
    f["missing_point"] = text("The last proof point left out of the points line and the states.",
                              points=POINTS[:-1])
    f["missing_logic"] = text("The last logic state left out of the logic line and the states.",
                              logic=LOGIC[:-1])
    f["points_reordered"] = text("The points line in another order than spec.yaml's.",
                                 points=POINTS[1:] + POINTS[:1])
    f["state_twice"] = text("The last state line repeats the state before it.",
                            pairs=all_pairs[:-1] + all_pairs[-2:-1])
    f["state_unlisted"] = edit(text("A state line with a logic state not on the logic line."),
                               f"state 36 {POINTS[-1]} clk0_d0_q0", [f"state 36 {POINTS[-1]} clk0_d0_q2"])
    f["other_cell"] = text("The cell line names the flip-flop, whose logic states differ.",
                           cell="cml_dff")
    f["unknown_cell"] = text("The cell line names a cell with no logic states known.", cell="cml_nand")
    return f


if __name__ == "__main__":
    for name, lines in files().items():
        (HERE / f"{name}.txt").write_text("\n".join(lines) + "\n")
