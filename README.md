# AGIL: all-HBT CML slices for IHP SG13G2

A cell library of current-mode-logic slices built only from the SG13G2 kit's
npn13G2 HBTs, rppd resistors and ptap1 substrate ties, for 1-bit sampler
front ends beside a radiometer's correlator. Each cell is generated from a
hand-written SPICE schematic, a symbolic placement file and one template of
slice numbers, by a C++17 placer and grid router, assembled from the kit's
own SG13_dev PCells in KLayout, and signed off with the kit's DRC and LVS,
klayout-pex extraction and ngspice benches on the extracted netlist.

Built so far: the CML latch `cml_latch` (the specification's C2). Everything
else of the specification is on the unmet list that every run prints
(`make unmet`).

## Two commands (a fresh machine: Debian with the kit in $PDK_ROOT)
    make         # the main job: set-up, then every cell from source through its sign-off gates
    make test    # set-up and the main job, then the C++ and Python tests and the unmet list

Both install what they use first (`make setup`): apt packages (cmake, Boost
Graph, GoogleTest, Icarus Verilog), a venv with pytest, and klayout-pex
0.6.12 in a Python 3.12 venv. `.ci/run` calls `make test`.

## Template numbers (template/slice.tmpl, specification 5.1)
| number | value | why |
|---|---|---|
| routing grid | 500 nm on Metal1-3 | a 200 nm wire and a 290 nm via pad (50 nm enclosure all round) beside another keep Mn.b 210 nm; with a device origin's y on it, the npn13G2 C and B bars sit a 250 nm stub from a grid row, and they and the E plate are wide enough for any x |
| slice height | 21.0 um, rail centre to rail centre | two npn13G2 rows (7.11 um boxes) plus the load resistors and the VB rail between 1.5 um rails |
| column pitch | 7.5 um | one npn13G2 Nx=1 (6.70 um box) a column; the 0.8 um between boxes keeps pSD.b (0.31 um) inside a cell and across abutted cells, which a 7.0 um pitch (0.3 um) broke in DRC |
| VEE and GND rails | Metal1, 1.5 um, centred on the bottom (VEE) and top (GND) cell edges | abutted and row-flipped cells share a rail; 1.5 mA at the process specification's 1 mA/um for Metal1 |
| VB rail | its own Metal3 track at y = 2.0 um, 0.5 um wide, full cell width | the bias never shares a supply rail; abutting cells chain it |
| differential pins | Metal2, on the tracks y = 3.0, 10.0 and 15.5 um | pins of a pair sit on one fixed track, mirrored about the cell axis, so both legs route alike |
| LEF site | AGILSite, 0.5 x 21.0 um | the routing grid by the slice height |
| substrate taps | one ptap1 in every cell, tied to VEE | the npn13G2 substrate ring has no metal; sub! reaches VEE only through a ptap1 |

## The latch (C2)
`cells/cml_latch/`: a clocked input pair Q1/Q2 and a cross-coupled hold pair
Q3/Q4 over the clock pair Q5/Q6 and an npn13G2 tail Q7 (Nx=2, base VB) with
an rppd emitter resistor; rppd loads of 300 ohm give 300 mV at the 1 mA
tail. Interface levels: D and Q high 0 V, low -0.3 V; CLK one V_BE lower
(high -0.85 V, low -1.15 V); VB from a 1 mA mirror reference (an npn13G2
Nx=2 over the same emitter resistor; the benches' stand-in for C5). The
measured table of the last committed run is reports/cml_latch.md, which
names the run (command and commit) that made every number in it.

## Gates (each fails `make` on a miss; checks/signoff.py runs them)
1. DRC: the kit's run_drc.py, full deck, --no_density: 0 items on the cell and on a 2 x 2 abutment array (second row flipped, rails shared), the array built from the cell's GDS as written (its PCells are not re-evaluated).
2. LVS: the kit's run_lvs.py against the hand schematic, the verdict read from its logs (one "Congratulations" line and exactly one summary status line, PASS); plus the port order of the .subckt line against the Verilog model's module header (the cell's interface). Mismatched nets, devices and pins are read from the .lvsdb. The same LVS on the abutment array, against a flat schematic made from the cell's with the nets the abutment joins (GND through the array, VEE and VB along each row, one substrate; checks/lvs.py). The array has no top-level labels, so its LVS runs with the kit's --ignore_top_ports_mismatch (the strict port mode would compare pin names the array does not have); devices, nets and their connections are compared as in the cell's LVS, which keeps the strict mode. A control test joins the two rows' VEE in the schematic and must fail.
3. Pin labels (checks/pins.py, KLayout's LayoutToNetlist on the drawn metal, not the kit deck): every top-level label lands on metal, each interface port has exactly one label, no net carries two names, and the net under label X reaches every device terminal the schematic puts on X and none of another net's.
4. Extraction: klayout-pex 0.6.12 2.5D; the extracted netlist keeps every schematic device with its parameters (no device more or fewer) and every port, and kpex's own LVS log must say the netlists match.
5. Benches on the extracted netlist at the typical and slow corners (one ngspice process a corner, one thread). The benches measure (benches/); checks/figures.py judges what they wrote: function against the Verilog model (run in Icarus) on PRBS-7 and the single-ended swing are gates; tail current, CLK->Q, D->Q and the maximum toggle rate (a 7-step bisection) are figures, judged every run, a miss listed on the unmet list. What the bench drives, loads and samples is stated in reports/cml_latch.md.
6. Corners applied (checks/corners.py): every bench deck's three .lib sections, .temp and VEE source, and ngspice's own log ("Doing analysis at TEMP", the rail it printed), equal the corner of specification 2.2 or 2.3 the deck was written for; every corner and proof point has its decks.
7. DC proof of specification 3 at the six points of 2.3 and every logic state, from ngspice operating points, with `.option warn=1` SOA messages as a second witness.
8. Match (checks/match.py): each differential pair's leg lengths taken by KLayout from the drawn GDS (the wire centrelines from the pin to every device terminal), within the specification's 5.4 tolerance min(500 nm, 1 % of the shorter leg), read from spec.yaml. The router's own check (`agil`'s match.txt, the same tolerance in C++, held to spec.yaml by tests/test_match_tolerance.py) stays as a second witness; on the latch both give the same lengths.
9. LEF: lef/cml_latch.lef equals the regenerated one, and every LEF pin rectangle lies wholly on a same-net pin shape of the GDS.
10. Kit-cell XOR of Activ, GatPoly and Metal1 against every cell of sg13g2_stdcell: no cell equal.

The roll-up fails when any gate of its fixed list (checks/signoff.REQUIRED) is missing from the results, has no verdict, raised or could not run; an exception in any step, a missing specification or a report that cannot be written ends as a failing gate with its message, and the report names the gates that could not run.

Limits, inclusive or not (tests hold each side): swing 250 to 450 mV, both ends in; tail current within 15 % of nominal, exactly 15 % off is met; CLK->Q and D->Q at most their limit; toggle rate at or above its floor; V_CE strictly below 1.6 V; V_CE at least 0.40 V for a conducting HBT; I_C at most 3 mA x Nx; pair mismatch at most the tolerance. LVS has no tolerance of its own: the kit deck sets none, and KLayout's comparison tells a 1e-5 relative change apart and not a 1e-6 one (both sides are tests).

## The specification
spec/ is a byte-for-byte copy of ../shared/spec (`make spec` makes it; it is committed), so a clone runs with nothing beside it. When ../shared/spec is there and differs, tests/test_readers.py fails and names the file. The checks and benches read it through readers/spec.py (version 2).

## Faults (tests/faults/, specification 7)
Each is a patch that a test applies to a copy of the tracked files; the
test rebuilds what the patch touches and asserts the named gate fails for
the named reason: F1 (layout wired with D and CLK swapped: LVS names the
D and CLK nets), F2 (Q_N cut: LVS), F3 (the tail resistor's upper contact
removed: LVS, net ES), F4 (Q7 drawn with Nx=1: LVS), F5 (Q_P 1 nm past the
match tolerance: agil's match check, the other pairs pass), F5b (the GDS
writer draws D_P's run to its pin as a U 500 nm deep, DRC and LVS clean:
the drawn match gate alone, pair D_P D_N; tests/test_match_drawn.py), F6
(Q3/Q4 500 nm closer to Q1/Q2: DRC pSD.b alone), F7 (VB's only Via2
removed: LVS, pin VB), F9 (a LEF pin moved off its shape: LEF check, D_P),
F11 (RL1 1e-5 longer in the schematic: LVS alone, RL1; beside it, 1e-6
longer still matches), F12 (D_P and D_N swapped in the .subckt line: LVS
alone, port order). tests/faults/array_via_removed.patch erases the eight
Via1s of Q7's second emitter finger inside its PCell cell, the PCell context
kept, so that a reader with the kit library would bring them back: the
array built from that GDS fails its LVS (tests/test_array.py). One Via1 of
a finger of eight changes no connectivity and breaks no rule, so no DRC or
LVS sees it; the test for it asserts that the array keeps it erased. F8 and
F10 are on the unmet list.

## Layout of the repository
- `cells/<cell>/`: hand schematic (`.spice`, in the form the kit's LVS reads), symbolic placement (`.place`), Verilog model (`.v`).
- `template/slice.tmpl`: the slice numbers above.
- `parsers/ placer/ router/ writer/ agil/`: the C++17 tool `agil` (CMake; Boost Graph, Boost Polygon).
- `klayout/`: KLayout scripts: footprints from the kit PCells, GDS assembly, LEF, abutment arrays, kit-cell XOR.
- `benches/`: ngspice benches, one process a corner, one thread each; they measure and import `readers/` only.
- `checks/`: the gates and figure judges (they may run benches); `checks/unmet.py` holds the unmet list.
- `readers/`: what benches and checks both read: the specification copy, the kit's paths, SPICE netlists, the Verilog interface.
- `spec/`: the specification, copied from ../shared/spec by `make spec`.
- `docs/flow.md`: the steps and the files between them.
- `tests/`: pytest and GoogleTest; `tests/faults/` the fixed fault list as patches.
- `lef/`, `reports/`: committed views and measured tables.
