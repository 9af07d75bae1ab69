# AGIL: all-HBT CML slices for IHP SG13G2

A cell library of current-mode-logic slices built only from the SG13G2 kit's
npn13G2 HBTs, rppd resistors and ptap1 substrate ties, for 1-bit sampler
front ends beside a radiometer's correlator. Each cell is generated from a
hand-written SPICE schematic, a symbolic placement file and one template of
slice numbers, by a C++17 placer and grid router, assembled from the kit's
own SG13_dev PCells in KLayout, and signed off with the kit's DRC and LVS,
klayout-pex extraction with the wire resistance of the drawn metal merged in,
and ngspice benches on that extracted netlist.

Built so far: the CML latch `cml_latch` (the specification's C2) and the
master-slave flip-flop `cml_dff` (C3). Everything else of the specification
is on the unmet list that every run prints (`make unmet`).

## Two commands (a fresh machine: Debian with the kit in $PDK_ROOT)
    make         # the main job: set-up, then every cell from source through its sign-off gates
    make test    # set-up and the main job, then the C++ and Python tests and the unmet list

Both install what they use first (`make setup`): apt packages (cmake, Boost
Graph, GoogleTest, Icarus Verilog, poppler-utils), a venv with pytest,
pytest-xdist and matplotlib 3.11.2 (for the datasheets; what it pulls in that
the machine's Python lacks is pinned beside it in the Makefile), and
klayout-pex 0.6.12 in a Python 3.12 venv. `.ci/run` calls `make test`.
Each C++ test has a ctest limit of 60 s (CMakeLists.txt, AGIL_TEST_TIMEOUT;
the slowest takes about 5 s): a test that reaches it fails as a time-out,
which the tests CtestLimit.* check.

Both run on `JOBS` cores (`.ci/run` gives `nproc`): make builds the cells
whose inputs do not depend on each other side by side, each in its own
folder (a cell's own steps keep their order); pytest runs its tests on
`JOBS` workers (pytest-xdist), each test in its own tmp_path. `make
ci-time` prints the wall time of every build step and the slowest 20 tests
of the last `make test` and writes reports/ci-time.md with the `.ci/run`
times measured on clean clones (`python3 -m checks.citime clone --cores
0,1`): a benchmark, not a timed test. The specification's limit is 60
minutes on two cores (6.4); the newest two-core run is on the unmet list
when it is over that, failed, or was never measured.

## What a built cell ships (specification 1.4)
| view | where | made by |
|---|---|---|
| hand-written SPICE schematic | cells/C/C.spice | hand |
| symbolic placement | cells/C/C.place | hand |
| Verilog model | cells/C/C.v | hand |
| layout | build/C/C.gds (not committed) | `make`: agil, then klayout/assemble.py |
| LEF | lef/C.lef (committed) | klayout/lef.py; the sign-off regenerates it and compares |
| measured table | reports/C.md (committed) | the sign-off (checks/report.py) |
| one-page datasheet | build/C/datasheet.pdf (not committed) | `make`, after the sign-off (checks/datasheet.py) |
| Liberty | not built | on the unmet list |

## The datasheet (checks/datasheet.py)
One A4 landscape page (297 x 210 mm) a cell, made from what the sign-off
wrote, nothing measured again: the run that made it (signoff.json "run") and
its verdict; pins with their direction (the Verilog model's header) and
interface levels, the bias (tail current, the VB mirror reference) and the
figure corners (benches/bench.py's facts, spec.yaml); the measured table at
both corners, the rows checks/report.py makes from the same signoff.json for
reports/C.md, cell for cell; the area as the report gives it; a picture of
build/C/C.gds as written (KLayout's Python module with the kit's sg13g2.lyp,
no PCell re-evaluation); and the delay bench's transients at both corners
(differential D, CLK and Q from build/C/benches/delay/{typical,slow}/delay.raw,
the waveforms the table's CLK->Q and D->Q are measured on). The step reads
the page back (pdfinfo, pdftotext) and keeps it only when it has one page and
each corner's line of its table holds the report row's numbers, units and
rounding in order; tests/test_datasheet.py does the same against the report
written again from build/C/signoff.json, and plants a page with one number
changed and a page of two (pdfunite) that must fail. The step takes about
3 s a cell (build/times.txt, step "datasheet").

## Kit runs: one thread each, a temporary folder each, a watchdog
Every run of a kit KLayout deck (DRC main and maximal, LVS) and of
klayout-pex goes through checks/kitrun.py:
- One thread: run_drc.py gets `--mp=1 --density_thr=1` (its decks' thread
  count), kpex `--threads 1`; the LVS deck sets no thread count, and
  KLayout's default is one (a test reads the deck). With two threads in
  deep mode the kit's KLayout 0.30.8 hung once (two workers at 100 % for
  an hour, in the clean-clone CI run of bdeb16f; the same GDS passed alone
  in 18 s) and crashed once (a segmentation fault freeing its deep-mode
  store, in the clean-clone CI run of 3c656a3); the kit notes record about
  110 single-threaded runs with neither. Parallelism comes from several
  runs side by side, each in its own run folder.
- Its own TMPDIR inside its run folder, for every process that loads the
  kit's PCell library (kit runs, the sign-off steps, the Makefile's
  footprint and assembly steps, every test): the library writes
  `<module>_pre.py` into Python's temporary folder while it loads and
  deletes it again, so processes that share one folder race on that file
  (seen in a clean-clone CI run of bdeb16f: FileNotFoundError for
  rfcmim_code_pre.py).
- A watchdog of 120 s plus 20 ms for every shape of the GDS top cell
  (flattened), at most 900 s: the kit's DRC took 17 s on the latch (640
  shapes) and 18 s on its 2 x 2 array (2560 shapes) alone. Each run starts
  a session of its own; when the watchdog runs out every process of that
  session is ended (a time-out of run_drc.py alone had left its KLayout
  running with no parent), the hang is written in the gate's notes and the
  run starts again from scratch, as after a crash. Hung or crashed in both
  runs: the gate fails naming each run. tests/test_kitrun.py holds this
  with a stand-in for the kit script (tests/cases/kitrun/standin.py).

## Template numbers (template/slice.tmpl, specification 5.1)
| number | value | why |
|---|---|---|
| routing grid | 500 nm on Metal1-3 | a 200 nm wire and a 290 nm via pad (50 nm enclosure all round) beside another keep Mn.b 210 nm; with a device origin's y on it, the npn13G2 C and B bars sit a 250 nm stub from a grid row, and they and the E plate are wide enough for any x |
| slice height | 21.0 um, rail centre to rail centre | two npn13G2 rows (7.11 um boxes) plus the load resistors and the VB rail between the rails; kept with the 4.5 um rails, which reach 2.25 um into the cell: the placements (cells/*/*.place) put the tail row at y = 5.0 um, the pair row at 13.0 um (each 0.5 um higher than with 2.5 um rails) and the loads at 18.0 um (0.5 um lower), so the npn13G2 pSD boxes (1.67-8.78 and 9.67-16.78 um) and the loads' (17.39-19.51 um) stay 0.89 and 0.61 um apart (pSD.b 0.31 um), the loads' GND heads (19.03-19.33 um) lie wholly on the GND rail, and below the tail row's base bars (3.74 um) the grid rows y = 3.0 and 3.5 um stay free of the VEE rail's M1.e spacing (to 2.47 um) for the bases' stubs and vias |
| column pitch | 7.5 um | one npn13G2 Nx=1 (6.70 um box) a column; the 0.8 um between boxes keeps pSD.b (0.31 um) inside a cell and across abutted cells, which a 7.0 um pitch (0.3 um) broke in DRC |
| VEE and GND rails | Metal1, 4.5 um, centred on the bottom (VEE) and top (GND) cell edges | abutted and row-flipped cells share a rail, and a rail two rows share carries the cells of both between two straps: between two neighbouring cell edges the flip-flop arrays' GND carries two flip-flops, 2 x 2.017 = 4.03 mA (build/cml_dff/currents), 4.44 mA with em_margin_pct, which at the process specification's 1 mA/um for Metal1 (2.15) takes 4.44 um: 4.5 um, the next whole 0.5 um step (the routing grid). The 2.5 um rails before carried one flip-flop a rail (2.02 mA) but not the two a shared rail carries (the array gate: 4.03 mA against 2.5 mA, ratio 1.61) |
| VB rail | its own Metal3 track at y = 2.0 um, 0.5 um wide, full cell width | the bias never shares a supply rail; abutting cells chain it |
| differential pins | Metal2, on the tracks y = 3.0, 10.0 and 15.5 um | pins of a pair sit on one fixed track, mirrored about the cell axis, so both legs route alike |
| LEF site | AGILSite, 0.5 x 21.0 um | the routing grid by the slice height |
| em_margin_pct | 110 | wires and vias are sized for 110 % of the largest DC current they carry (docs/flow.md, "Wires sized for their current"): wire resistance, not yet in the extraction, moves the DC currents by a few percent (on the latch's tail by -5 %, ../shared/kit-notes.md), and an array's cuts do not share evenly |
| substrate taps | one ptap1 in every cell, tied to VEE | the npn13G2 substrate ring has no metal; sub! reaches VEE only through a ptap1 |

## Rails and the current they carry (specification 5.7)
Per cell, the largest DC current over the six proof points and every
logic state (build/C/currents/currents.txt, written by benches/currents.py
from the hand schematic; the port lines):

| rail | limit (2.15) | cml_latch | cml_dff |
|---|---|---|---|
| GND, Metal1 4.5 um | 4.5 mA | 1.010 mA | 2.017 mA |
| VEE, Metal1 4.5 um | 4.5 mA | 1.010 mA | 2.019 mA |
| VB, Metal3 0.5 um | 1.0 mA | 4.1 uA | 8.1 uA |

Inside a cell the electromigration gate judges each rail fed from either
cell edge (the whole cell's current at the far edge). In a row the rail
carries every cell's current towards the nearest strap, so the cells
between two straps to an upper metal may draw at most what one rail
carries, 4.5 mA on GND and on VEE (even if one strap fed them all): a strap
after every two flip-flops, every four latches, or every flip-flop and two
latches (4.04 mA each, 4.44 mA with the template's 110 % margin). VB carries
base currents only: 1.0 mA is about 240 latches or 120 flip-flops between
straps. The straps themselves (TopMetal1, 15 mA/um) belong to the block
(6.2), which is not built yet.

Where two rows share a rail, as the GND rail of a row and of its flipped
neighbour in the abutment arrays (and in a block the VEE rail of two rows
too), the cells between two straps are those of both rows: a latch counts
1.01 mA and a flip-flop 2.02 mA, whichever row it sits in, and the cells of
both rows between two straps may draw at most 4.5 mA: two flip-flops (one
above, one below the rail), four latches, or a flip-flop and two latches
(4.04 mA, 4.44 mA with the margin); a segment between two neighbouring cell
edges holds at most one cell of each row, two flip-flops at most, so a
strap at every cell edge is always enough. The electromigration gate judges
the rails of every abutment array the sign-off builds with straps at the
cell edges where this rule puts them (checks/em.py rule 6, rows "EM array
A|B").

With the 2.5 um rails of the first template (the sign-off of `make test`
at fd97010, the cells' layout as at 599e950) the latch's array passed
(worst ratio 0.808, VEE along a row) and the flip-flop's array and the pair
cml_latch|cml_dff failed: two flip-flops, one in each row, hang on the GND
rail between any two neighbouring cell edges, 4.03 mA against 2.5 mA (ratio
1.61), which no strap at a cell edge helps. With the 4.5 um rails (the
sign-off of `make test` at 7d46d00) every array passes with the margin
left (worst ratio at most 1/1.1 = 0.909):

| array | straps on GND (um) | worst segment | ratio |
|---|---|---|---|
| cml_latch\|cml_latch | 0, 60 | GND 0-60 um, four latches, 4.039 mA | 0.898 |
| cml_dff\|cml_dff | 0, 60, 120 | VEE 0-120 um of one row, two flip-flops, 4.038 mA (GND: 4.034 mA between straps at every column) | 0.897 |
| cml_latch\|cml_dff | 0, 30, 60, 90 | GND 30-60 um, a flip-flop of each row, 4.034 mA | 0.897 |

## The latch (C2)
`cells/cml_latch/`: a clocked input pair Q1/Q2 and a cross-coupled hold pair
Q3/Q4 over the clock pair Q5/Q6 and an npn13G2 tail Q7 (Nx=2, base VB) with
an rppd emitter resistor; rppd loads of 300 ohm give 300 mV at the 1 mA
tail. Interface levels: D and Q high 0 V, low -0.3 V; CLK one V_BE lower
(high -0.85 V, low -1.15 V); VB from a 1 mA mirror reference (an npn13G2
Nx=2 over the same emitter resistor; the benches' stand-in for C5). The
measured table of the last committed run is reports/cml_latch.md, which
names the run (command and commit) that made every number in it.

## The flip-flop (C3)
`cells/cml_dff/`: two C2 latches, device for device the latch's sizes,
written out flat in one hand schematic: the master (devices Q1M..Q7M, RL1M,
RL2M, REM) and the slave (..S), one ptap1. The master is transparent while
CLK is low (its input-pair clock device Q5M has its base on CLK_N) and
holds while CLK is high; the slave is transparent while CLK is high. So Q
takes the value D had at the rising edge of CLK (CLK_P - CLK_N going
positive) and changes only on that edge. The master's output QM_P/QM_N is
the slave's data input. Interface levels as the latch's; each latch has its
own 1 mA tail (Q7M, Q7S, Nx=2, base VB).

It is one placement of 8 columns (60.0 x 21.0 um), not two latch slices
with routed connections: the router routes a pair as mirror images about
the cell's vertical axis, so both legs of every pair must have their
terminals mirrored about that axis. With two latch slices side by side the
master's D_P/D_N and QM_P/QM_N terminals all lie left of the axis (the
mirror of a master terminal is a slave terminal), and D, QM and Q could not
be routed as pairs. The placement interleaves the two latches instead,
each latch symmetric about the axis (master outside in columns 0, 1, 6, 7;
slave inside in 2 to 5; the two tails either side of the axis), so that
D, CLK, the master-to-slave pair QM and Q are all mirrored. The width is
what two latch slices would take (2 x 30.0 um). The master-to-slave pair
is the longest: 65.07 um a leg on the router's grid and 66.39 um on the
drawn GDS (its two-track wires' centrelines lie off the grid lines),
mismatch 0 in both, in the sign-off of `make test` at 7d46d00. Its CLK
pins sit at x = 12.5 and 47.5 um on the 3.0 um track: at 13.0 and 47.0 um
(where they were with the 2.5 um rails) the router cannot free CLK_N's
mirror image: CLK's legs differ by 10 um and Q's by 0.5 um, past the
tolerance (agil at 7d46d00).

Its benches (the same bench as the latch's, with X2 a second flip-flop on
the same clock) and what each samples are stated in reports/cml_dff.md:
PRBS-7 at 10 GHz sampled once a period and compared both with the Verilog
model under Icarus and with the bit-level C++ model (`agil dff-model`,
model/ in the C++ tree, its own PRBS-7 and a latency of one period; it
reads no Verilog); each tail current; CLK->Q on both output edges; the
maximum toggle rate as a divide-by-2 (Q_N fed to D, a sine clock); the DC
proof in its eight states (CLK high with D high/low and QM = Q high/low;
CLK low with D high/low, QM = D and Q high/low), each reached by a DC
continuation that starts from a pulled, known slave state
(benches/dcop.py) and checked to hold the wanted QM and Q (each pair at
least the least swing of 4.1 apart, the wanted way).

## Wire resistance (checks/rnet.py, specification 2.4)
klayout-pex's RC modes stop on any cell with an npn13G2 (the kit notes), so
the resistance comes from KLayout's own pex module: for every net of the
hand schematic, the net's drawn Metal1-3 and Via1-2 (nets by KLayout's
LayoutToNetlist with the kit's connectivity, the PCells' own metal
included), ports at its pin label and at every device terminal's shape
(footprints.txt, placed as layout.txt places the device), square counting.
Sheet and via resistances are the target values of the kit's "SG13G2
Process Specification" (Rev. 1.2), 2.13 (Metal1 110, Metal2 and Metal3 88
mohm/sq) and 2.14 (Via1 and Via2 9 ohm a cut), in tech/wire_resistance.yaml;
as 2.4 asks, every device corner uses them (the kit has one parasitic
technology). The merged netlist hangs each device terminal on its own node
of its net's network. klayout-pex's coupling capacitances are kept as they
are, and each end is attached at its net's anchor: the pin of a port net,
else the net's first device terminal in the hand schematic's order.
The networks leave out the metals' temperature coefficients (2.13: 3400 to
3500 ppm/K, by which the wires would be about a third more resistive at
125 C than at 27 C; on the unmet list), the line width deltas of 2.13, and
the capacitance along the wires (each net's capacitance sits at one node). With every resistance
zero the merged netlist is the capacitance-only one again (a test runs
both). reports/C.md lists each net's largest resistance from its anchor to
a port, and every figure with and without wire resistance.

## Gates (each fails `make` on a miss; checks/signoff.py runs them)
1. DRC: the kit's run_drc.py, full deck, --no_density: 0 items on the cell and on its 2 x 2 abutment arrays (second row flipped, rails shared), built from the cells' GDS as written (their PCells are not re-evaluated). A cell's sign-off builds the array of the cell with itself, and the pair array (A B, then B A flipped) with every cell before it in the list of built cells, checks/cells.py (cml_latch, then cml_dff; the Makefile's CELLS must be the same list, a test compares them): cml_latch's sign-off builds cml_latch|cml_latch, cml_dff's builds cml_dff|cml_dff and cml_latch|cml_dff, so each pair is checked once. The gate rows are "DRC array A|B"; a partner cell whose GDS, layout.txt or currents.txt is missing fails its pair's rows as could not run. A run that hung or crashed gave no verdict: it is run once more from scratch and named in the gate's row (drc.json "notes"); hung or crashed in both runs fails ("Kit runs" above; the same for LVS and extraction).
2. LVS: the kit's run_lvs.py against the hand schematic, the verdict read from its logs (one "Congratulations" line and exactly one summary status line, PASS); plus the port order of the .subckt line against the Verilog model's module header (the cell's interface). Mismatched nets, devices and pins are read from the .lvsdb. The same LVS on each of those arrays (rows "LVS array A|B"), against a flat schematic made from the hand schematics of its cells (a pair's from both) with the nets the abutment joins (GND through the array, VEE and VB along each row, one substrate; checks/lvs.py). The array has no top-level labels, so its LVS runs with the kit's --ignore_top_ports_mismatch (the strict port mode would compare pin names the array does not have); devices, nets and their connections are compared as in the cell's LVS, which keeps the strict mode. A control test joins the two rows' VEE in the schematic and must fail, on the latch's array and on the cml_latch|cml_dff pair; the pair's LVS also fails when one cell's schematic has one device changed (a W, or two nets swapped).
3. Pin labels (checks/pins.py, KLayout's LayoutToNetlist on the drawn metal, not the kit deck): every top-level label lands on metal, each interface port has exactly one label, no net carries two names, and the net under label X reaches every device terminal the schematic puts on X and none of another net's.
4. Extraction: klayout-pex 0.6.12 2.5D; the extracted netlist keeps every schematic device with its parameters (no device more or fewer) and every port, and kpex's own LVS log must say the netlists match. Then the wire resistance ("Wire resistance" below): each net's resistor network from the drawn metal, written to build/C/pex/C.rnet.txt, read back and merged into kpex's netlist as build/C/pex/C.rc.spice. The gate fails, naming the net, when a net's pin and terminals lie on more than one drawn net, a port got no node in its network, a network falls apart, or the network file is missing or garbled.
5. Benches on the merged netlist (wire resistance and capacitance) at the typical and slow corners (one ngspice process a corner, one thread). The benches measure (benches/); checks/figures.py judges what they wrote: function against the Verilog model (run in Icarus) on PRBS-7 and the single-ended swing are gates; tail current, CLK->Q, D->Q and the maximum toggle rate (a 7-step bisection) are figures, judged every run, a miss listed on the unmet list. The flip-flop has also the gate "C++ model" at each corner (its samples against the bit-level C++ model, checks/dffmodel.py, which first checks that every sample lies in the clock period it is labelled with), each latch's tail current as a figure, CLK->Q judged against 4.6 and the divide-by-2 toggle rate against 4.6's floors at each corner. What the bench drives, loads and samples is stated in reports/cml_latch.md and reports/cml_dff.md. The figure benches run a second time on kpex's capacitance-only netlist; the report sets each figure with and without wire resistance side by side (only the first is judged).
6. Corners applied (checks/corners.py): every bench deck's three .lib sections, .temp and VEE source, and ngspice's own log ("Doing analysis at TEMP", the rail it printed), equal the corner of specification 2.2 or 2.3 the deck was written for; every corner and proof point has its decks.
7. DC proof of specification 3 at the six points of 2.3 and every logic state (the latch's six, the flip-flop's eight), from ngspice operating points, with `.option warn=1` SOA messages as a second witness. It judges resolved states only: each operating point must hold its wanted state, every output pair (the flip-flop's inner pair QM too) at least the least single-ended swing of 4.1 apart the wanted way (benches/dcop.py); a metastable point (outputs equal) or one the wrong way fails the proof naming its point and state (tests/test_dcproof.py, tests/test_dff.py).
8. Match (checks/match.py): each differential pair's leg lengths taken by KLayout from the drawn GDS (the wire centrelines from the pin to every device terminal; a pair without pins, the flip-flop's QM, from the first device terminal the hand schematic puts on the net, found as the pin-label check finds terminals), within the specification's 5.4 tolerance min(500 nm, 1 % of the shorter leg), read from spec.yaml. The router's own check (`agil`'s match.txt, the same tolerance in C++, held to spec.yaml by tests/test_match_tolerance.py) stays as a second witness. The drawn lengths of pairs with two-track wires are longer than the router's grid lengths (docs/flow.md); both are in the reports.
9. LEF: lef/<cell>.lef equals the regenerated one, and every LEF pin rectangle lies wholly on a same-net pin shape of the GDS.
10. Kit-cell XOR of Activ, GatPoly and Metal1 against every cell of sg13g2_stdcell: no cell equal.
11. Electromigration (checks/em.py, its docstring has every rule), specification 5.7 on the drawn GDS: each net's wiring from KLayout's connectivity, the currents of build/C/currents/currents.txt in every state, each line's, via array's, device contact's and rppd head's current against the process specification's 2.15 and 2.8 limits from spec.yaml (a line up to the narrow range's upper width against its absolute current, wider ones per um of width; cuts per cut, a contact bar counted as the minimum cuts that fit in it; an rppd head per um of resistor width); rails fed from either cell edge; current through a device's own metal from one branch to another judged as a line of that metal. Cuts joined by one pad or wire on both their metals are one via array, whatever their arrangement (diagonal cuts in a pad, two arrays on one wire). The PCell's own metal between a terminal's cuts and the route or rail is judged too ("terminal metal": the part the net's top-cell metal and via cuts do not cover, with its cuts' share of the terminal's current, across the edges it meets them along or its narrower section): the tail resistor's VEE head, whose Cont bar lies 50 of its 160 nm above the VEE rail's edge, carries 0.316 mA across its 0.96 um of Metal1, ratio 0.329 (the loads' GND heads lie wholly on the 4.5 um GND rail and have no such metal). The worst item of each cell is the tail emitter net's 3-cut Via1 array, 1.01 mA against 1.2 mA: ratio 0.842 in the latch (ES), 0.841 in the flip-flop (ESM), in the sign-off of `make test` at 7d46d00. A ratio of current to limit of exactly 1 passes. A net whose wiring has a loop (no resistive network yet, issue 8), a terminal it does not reach, currents that do not sum to zero on a net, a missing or garbled currents file, one without every proof point of 2.3 times every logic state of the cell (benches/currents.py): the gate fails naming it. The report prints the worst ratio and where. The same gate judges the rails of each abutment array of gate 1 (rows "EM array A|B", em.json in the array's run folder, its worst ratio printed and in the report): each cell on a rail draws its largest port current, the straps stand at the cell edges where the row rule of "Rails and the current they carry" puts them, and each segment between two straps carries every cell on it.

The roll-up fails when any gate of the cell's fixed list (checks/signoff.required(cell): the gates above, the flip-flop's C++ model rows, and the rows of each of its arrays) is missing from the results, has no verdict, raised or could not run; an exception in any step, a missing specification or a report that cannot be written ends as a failing gate with its message, and the report names the gates that could not run.

Limits, inclusive or not (tests hold each side): swing 250 to 450 mV, both ends in; tail current within 15 % of nominal, exactly 15 % off is met; CLK->Q and D->Q at most their limit; toggle rate at or above its floor; V_CE strictly below 1.6 V; V_CE at least 0.40 V for a conducting HBT; I_C at most 3 mA x Nx; a DC proof state's output pair at least the least swing (250 mV) apart the wanted way, exactly that is held; pair mismatch at most the tolerance. LVS has no tolerance of its own: the kit deck sets none, and KLayout's comparison tells a 1e-5 relative change apart and not a 1e-6 one (both sides are tests).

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
LVS sees it; the test for it asserts that the array keeps it erased.
On the flip-flop cml_dff (tests/test_faults.py): F8 (the inner node between
master and slave cut: QM_P's longest Metal2 wire left out of the GDS: LVS,
net QM_P) and F1 (the layout generated from a schematic with D and CLK
swapped: LVS names the D and CLK nets). F10 is on the unmet list.
Beside the specification's list, tests/faults/em_route_narrowed.patch (on
both cells) draws the longest two-track Metal2 wire of an emitter net one
track wide: DRC and LVS still pass and the electromigration gate fails
naming that net and Metal2 (tests/test_faults.py).
tests/faults/currents_last_point_errors_dropped.patch makes the currents
bench forget the last proof point's errors: with Q7's emitter current 1 %
off there (a KCL miss), the patched bench still exits 2 and writes no
currents.txt, its writer naming the state it lacks (tests/test_currents.py).

## Layout of the repository
- `cells/<cell>/`: hand schematic (`.spice`, in the form the kit's LVS reads), symbolic placement (`.place`), Verilog model (`.v`).
- `template/slice.tmpl`: the slice numbers above.
- `parsers/ placer/ router/ writer/ model/ agil/`: the C++17 tool `agil` (CMake; Boost Graph, Boost Polygon); model/ holds the flip-flop's bit-level model and its PRBS-7 (`agil dff-model`).
- `klayout/`: KLayout scripts: footprints from the kit PCells, GDS assembly, LEF, abutment arrays, kit-cell XOR.
- `benches/`: ngspice benches, one process a corner, one thread each; they measure and import `readers/` only.
- `checks/`: the gates and figure judges (they may run benches); `checks/unmet.py` holds the unmet list.
- `readers/`: what benches and checks both read: the specification copy, the kit's paths, SPICE netlists, the Verilog interface.
- `spec/`: the specification, copied from ../shared/spec by `make spec`.
- `docs/flow.md`: the steps and the files between them.
- `tests/`: pytest and GoogleTest; `tests/faults/` the fixed fault list as patches.
- `lef/`, `reports/`: committed views and measured tables; the datasheets are build/<cell>/datasheet.pdf (not committed).
