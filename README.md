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
| routing grid | 500 nm on Metal1-3 | a 200 nm wire and a 290 nm via pad (50 nm enclosure all round) beside another keep Mn.b 210 nm; the npn13G2 terminals (C and B bars, E plate) fall on it when the device origin does |
| slice height | 21.0 um, rail centre to rail centre | two npn13G2 rows (7.11 um boxes) plus the load resistors and the VB rail between 1.5 um rails |
| column pitch | 7.0 um | one npn13G2 Nx=1 (6.70 um box) a column with 0.3 um between boxes, and a 3.5 um column centre on the grid |
| VEE and GND rails | Metal1, 1.5 um, centred on the bottom (VEE) and top (GND) cell edges | abutted and row-flipped cells share a rail; 1.5 mA at the process specification's 1 mA/um for Metal1 |
| VB rail | its own Metal3 track at y = 2.0 um, 0.5 um wide, full cell width | the bias never shares a supply rail; abutting cells chain it |
| differential pins | Metal2, on the tracks y = 3.0, 10.0 and 15.5 um | pins of a pair sit on one fixed track, mirrored about the cell axis, so both legs route alike |
| substrate taps | one ptap1 in every cell, tied to VEE | the npn13G2 substrate ring has no metal; sub! reaches VEE only through a ptap1 |

## Layout of the repository
- `cells/<cell>/`: hand schematic (`.spice`, in the form the kit's LVS reads), symbolic placement (`.place`), Verilog model (`.v`).
- `template/slice.tmpl`: the slice numbers above.
- `parsers/ placer/ router/ writer/ agil/`: the C++17 tool `agil` (CMake; Boost Graph, Boost Polygon).
- `klayout/`: KLayout scripts: footprints from the kit PCells, GDS assembly, LEF, abutment arrays, kit-cell XOR.
- `benches/`: ngspice benches, one process a corner, one thread each.
- `checks/`: the gates and figure judges; `checks/unmet.py` holds the unmet list.
- `docs/flow.md`: the steps and the files between them.
- `tests/`: pytest and GoogleTest; `tests/faults/` the fixed fault list as patches.
- `lef/`, `reports/`: committed views and measured tables.
