# AGIL: all-HBT CML slices for IHP SG13G2

A cell library of current-mode-logic slices built only from the SG13G2 kit's
npn13G2 HBTs, rppd resistors and ptap1 substrate ties, for 1-bit sampler
front ends beside a radiometer's correlator. Each cell is generated from a
hand-written SPICE schematic, a symbolic placement file and one template of
slice numbers, by a C++17 placer and grid router, assembled from the kit's
own SG13_dev PCells in KLayout, and signed off with the kit's DRC and LVS,
klayout-pex extraction with the wire resistance of the drawn metal merged in,
and ngspice benches on that extracted netlist. The signed-off cells are
characterised on the same netlist into Liberty files, one a figure corner
(lib/), from which the Verilog models' path delays are written.

Built so far: the CML latch `cml_latch` (the specification's C2), the
master-slave flip-flop `cml_dff` (C3), the Gilbert gain cell `gilbert_gain`
(C1), and the block `cml_shiftreg_div2` of every built row cell (6.2,
without its timing): placed and routed by OpenROAD, merged with the cells'
GDS and signed off with the kit's DRC and LVS. Everything else of the
specification is on the unmet list that every run prints (`make unmet`).

## Two commands (a fresh machine: Debian with the kit in $PDK_ROOT)
    make         # the main job: set-up, then every cell from source through its sign-off gates,
                 # then the Liberty files and their gates, then the block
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
when it is over that, failed, or was never measured. Measured on clean
clones of 9c3d543 with an empty HOME (reports/ci-time.md): 14.2 min pinned
to two cores (`--cores 6,7`), 5.2 min on all eight. The two-core run of
143535a (19.7 min, a branch's) ran while other builds loaded the same
machine.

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
| LEF site | AGILSite, 0.5 x 21.0 um, SYMMETRY X | the routing grid by the slice height; lef/agil_site.lef, written from this template (`python3 -m checks.block site`) and held to it by the block's gate "site LEF"; rows flip about X and share a rail |
| centroid_tol | 5 nm | a common-centroid group's letters may have their emitter centroids this far apart, on the placer's grid and on the drawn GDS (checks/centroid.py): one 5 nm manufacturing-grid step, more than the placer's snapping moves an origin (2.5 nm) |
| strap_band | 2.5 um | the middle 2.5 um of the GND and VEE rails carries no Metal2, Metal3, Via1 or Via2 of the cell (the router takes it as an obstacle of every net): a block's power grid lands its via stacks from the rails to its TopMetal1 straps there, on Metal1 followpins 2.5 um wide (blocks/cml_shiftreg_div2.tcl). With the 4.5 um rails and no such band, a cell's own Via2 0.45 um inside its GND edge stood 5 nm from a stack's Via2 (V2.b in the kit's DRC of the block) |
| em_margin_pct | 110 | wires and vias are sized for 110 % of the largest DC current they carry (docs/flow.md, "Wires sized for their current"): wire resistance, not yet in the extraction, moves the DC currents by a few percent (on the latch's tail by -5 %, ../shared/kit-notes.md), and an array's cuts do not share evenly |
| substrate taps | one ptap1 in every cell, tied to VEE | the npn13G2 substrate ring has no metal; sub! reaches VEE only through a ptap1 |

## Rails and the current they carry (specification 5.7)
Per cell, the largest DC current over the six proof points and every
logic state (build/C/currents/currents.txt, written by benches/currents.py
from the hand schematic; the port lines):

| rail | limit (2.15) | cml_latch | cml_dff | gilbert_gain |
|---|---|---|---|---|
| GND, Metal1 4.5 um | 4.5 mA | 1.010 mA | 2.017 mA | 1.014 mA |
| VEE, Metal1 4.5 um | 4.5 mA | 1.010 mA | 2.019 mA | 1.014 mA |
| VB, Metal3 0.5 um | 1.0 mA | 4.1 uA | 8.1 uA | 4.1 uA |

Inside a cell the electromigration gate judges each rail fed from either
cell edge (the whole cell's current at the far edge). In a row the rail
carries every cell's current towards the nearest strap, so the cells
between two straps to an upper metal may draw at most what one rail
carries, 4.5 mA on GND and on VEE (even if one strap fed them all): a strap
after every two flip-flops, every four latches, or every flip-flop and two
latches (4.04 mA each, 4.44 mA with the template's 110 % margin). VB carries
base currents only: 1.0 mA is about 240 latches or 120 flip-flops between
straps. The straps themselves (TopMetal1, 15 mA/um) belong to the block
("The block" below): its gate judges its rails by the cells' taps, not by
whole cells.

## The block (specification 6.2; checks/block.py, blocks/)
`blocks/cml_shiftreg_div2.v`, hand-written: the Gilbert gain cell `u_gain`
(the input IN to G; its clock-level inputs and D-level outputs drive a
flip-flop's D directly), the flip-flop `u_ff` (G to S), the lock-up latch
`u_lock` (S to Q, its clock pins swapped: transparent while CLK is low, so
Q follows half a period later) and the divide-by-2 `u_div` (a flip-flop
whose D is its own Q_N, out on DIV): every built row
cell, every pin connected (a gate checks both against checks/cells.py and
the cells' Verilog models). A cell that lands joins the block and the list.

`make` builds it after every cell's sign-off, in three timed steps (block
route, merge, signoff in build/times.txt):
1. route: `openroad -exit blocks/cml_shiftreg_div2.tcl` through
   `python3 -m checks.block route` (one thread, run as the kit's tools run:
   checks/kitrun.py's session, TMPDIR, a watchdog of 600 s and one more run
   after a hang or a crash). The script reads the kit's technology LEF where it lies under
   PDK_ROOT, then lef/agil_site.lef, then the cells' LEFs and the Verilog;
   two rows of AGILSite in a 155 x 42 um core (die 175 x 84 um, the core's
   lower edge 21 um up); the template's 0.5 um track grid on Metal1-5;
   pdngen with GND as power and VEE as ground: Metal1 followpins 2.5 um
   over the cells' rails and TopMetal1 straps 2.2 um wide, GND and VEE
   alternating, 10 um from one strap of a net to the next, via stacks from
   Metal1 to TopMetal1 (a 2 x 2 TopVia1 array on each rail), the straps
   running to the die edge as the block's GND and VEE pins; block pins by
   place_pins (Metal2 and Metal3); global placement at density 0.8 (0.6
   warned and diverged on three cells), detailed placement,
   check_placement; global route; detailed route on Metal2-Metal5 with
   `-min_access_points 1` and at most 64 iterations, its DRC report
   written; write_def. The step fails on any ERROR line and on any WARNING
   whose code it does not list with why (checks/block.py, KNOWN_WARNINGS:
   ORD-2011 and GRT-0300, no Liberty yet; DRT-0349, a rule of the kit's
   technology LEF the router skips), on a crash, hang or non-zero exit, a
   log that does not reach the script's last line, router violations, a
   DEF that is missing, garbled or different from the Verilog, and an
   unrouted signal net.
2. merge: klayout/merge_def.py, KLayout's LEF/DEF reader with the kit's
   sg13g2.map, the cells' layouts from their stored GDS only (never the
   LEF's geometry, never re-evaluated: plain Python without the kit
   library), the DEF's vias drawn into the top cell; a self-check holds
   every instance to its DEF component and every cell, flattened, to its
   GDS as written.
3. signoff: the gates site LEF, block netlist, OpenROAD, DRC block (the
   kit's run_drc.py as for the cells, 0 items), LVS block (the kit's
   run_lvs.py, strict ports, against the Verilog written as SPICE: each
   cell's hand schematic a subcircuit with the substrate sub! as an added
   last port, since the cells extracted from layout carry one),
   electromigration (block) and pairs measured; build/block/signoff.json
   and reports/block.md.

Two findings on the way, in trial runs of the block: the kit's technology
LEF leaves USEMINSPACING OBS at LEF's default (ON), under which the
detailed router kept only the least spacing to the cells' obstructions and
drew a wire 0.225 um from a wide Metal2 obstruction (4 M2.e items of the
kit's DRC); lef/agil_site.lef sets it OFF and the DRC gives 0 items. And
the cells' full-width Metal3 VB pins made pin access take 86 s of an 89 s
run (a 200 x 84 um die); `-min_access_points 1` brought it to 15 s with the
cells' LEFs unchanged.

Electromigration of the block's power wiring (5.7): a rail between two
straps carries at most what the cells' taps in between draw (the rail-net
terminals of each hand schematic: load heads on GND, tail-resistor heads
and the tap on VEE, placed by the cell's layout.txt, with their currents in
every state from the cell's currents file), per cell the largest sum over
its states, summed over the cells of both rows that share the rail; a tap
under a strap counts on both sides. The gate judges every such stretch
(Metal1 as wide as the narrower of the 2.5 um followpin and the cells'
4.5 um rails: 2.5 mA), every strap's via stack, every strap and every signal
route; checks/block.py's rails() has every rule. Straps every 10 um: a
stretch with the half straps beside it spans 12.2 um, less than the 15 um
between a flip-flop's master and slave load heads. In the run of
reports/block.md (commit 9c3d543) the worst stretch carries 2.021 mA of
2.5 mA, drawn by two cells (u_ff and u_gain, on the shared GND rail), and
no stretch of any rail has more than two cells.

The pairs: OpenROAD routes every net on its own, so the legs of a pair
differ (reports/block.md has each pair's mismatch and its run); each pair is measured on the block GDS
(checks/match.py's leg on Metal1-5, from the block pin or the first cell
pin) and a pair over 5.4's tolerance is an unmet-list figure, not a gate.

The block's timing (6.3) is not built: OpenSTA with the SDC from spec.yaml
times the two-cell netlist liberty/block.v ("Liberty" below), not the
routed block with its parasitics, and the gain cell has no Liberty view.
checks/block.py's timing() is the block's hook; the unmet list keeps the
rows '6.2 OpenSTA reads the Liberty of every row cell' and 'block timing
(6.3)'.

Cost in the run of reports/block.md (`make test JOBS=4` on six cores
shared with other work): route 25.4 s, merge 0.7 s, signoff 26.9 s (DRC and
LVS side by side), from build/times.txt; tests/test_block.py's 47 tests
took 51.6 s of test time, 36.6 s of it F9's (OpenROAD, merge and LVS once
more).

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

## The Gilbert gain cell (C1)
`cells/gilbert_gain/`: the comparator's gain stage ("A SiGe 8-Channel
Comparator for Application in a Synthetic Aperture Radiometer", Sec. II,
Fig. 2, Eqs. 1-3), a current amplifier with A_I = 1 + I_E/I_B and equal
inner and outer currents, I_E = I_B = 0.5 mA (A_I = 2). The outer pair
Q1/Q2 with emitter resistors RE1/RE2 (rsil w=3u l=0.5u, about 4 ohm; its
tail Q7 carries I_B) turns the input into a current that flows through the
common-base pair Q3/Q4 (bases on GND) into the loads RL1/RL2 (rppd w=1u
l=1u, about 330 ohm); their emitters X1/X2 drive the inner pair Q5/Q6 (tail
Q8, I_E), whose loop GND-Q3-Q5 = GND-Q4-Q6 gives I5/I6 = I4/I3, so the inner
pair adds I_E/I_B times the signal current to the same loads; A_v =
(R_L/R_E)*A_I (Eq. 3). Q9/Q10 (bases on GND) cascode the inner pair's
collectors (an inner HBT that is off would otherwise sit at two V_BE, 1.65 V
at -40 C, past 3.1), and RCI in the inner tail keeps Q8 below 1.6 V at
125 C and VEE -3.3 V. Every HBT is Nx=1; each tail is a half-size replica
(Nx=1 over an rppd w=0.5u l=0.5u) of the 1 mA mirror reference, so the
outputs carry I_B + I_E = 1 mA at most, as the latch's do: the router sizes
a net for a 2 x 2 via array at most, about 1.09 mA.

Interface levels: IN high -0.85 V, low -1.15 V, one V_BE below the data
levels (the outer pair's collectors sit one V_BE below GND), as the latch's
CLK; OUT high 0 V, low about -0.33 V (the data levels of C2/C3, so C1
drives a flip-flop directly; a second C1 needs a level shift between, on
the unmet list). Its Verilog model is a buffer on the sign of the input
(OUT_P = IN_P). Its DC proof's logic states, and those of its currents
file, are IN high and IN low (the stage switched fully, OUT the input's
sign); the AC figures are taken at the quiescent point between them.

Placement (one of 7 columns, 52.5 x 21.0 um): the translinear loop is a
2 x 2 cross-quad common-centroid group (`group quad AB/BA rows pair,tail
cols 1,5 A=Q3,Q5 B=Q4,Q6`), so a linear gradient changes Is3*Is5 and
Is4*Is6 alike; its nets X1 (Q1.C, Q3.E, Q5.B) and X2 cross the cell's axis
and are a pair. The emitter paths that degenerate the two pairs (E1, E2,
EB, and EI between Q5 and Q6) are `wide` nets: 2-track Metal2/Metal3 and
2 x 2 via arrays, since every Via1/Via2 cut adds 9 ohm to R_E. The
measured table of the last committed run is reports/gilbert_gain.md,
which also states what each bench drives, loads and reads.

Figures of 4.7, judged at both figure corners (benches/gain.py, checks/
figures.judge_gain): I_E/I_B within 5 % (at the quiescent point), the
extracted gain at 1 GHz within 20 % of the corrected formula, R_E replaced
by R_E + V_T/I_E + the npn13G2 model's emitter resistance (read from the
kit's model files at the corner's section and temperature), with R_L and
R_E as the extracted netlist draws them, each simulated alone at the
corner, and A_I = 1 + I_E/I_B of the same run; the gain at least 12 dB at
typical; the 3 dB bandwidth at least 15 GHz at slow; the tail currents I_B
and I_E within 15 % of 0.5 mA; the uncorrected (R_L/R_E)*A_I printed beside.
I_E in V_T/I_E is the DC emitter current of each degenerated outer-pair
HBT (V_T/I_E its dynamic emitter resistance); read as the inner pair's
bias current (4.7's "I_E = I_B"), it would give half that resistance.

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
5. Benches on the merged netlist (wire resistance and capacitance) at the typical and slow corners (one ngspice process a corner, one thread). The benches measure (benches/); checks/figures.py judges what they wrote: function against the Verilog model (run in Icarus) on PRBS-7 and the single-ended swing are gates; tail current, CLK->Q, D->Q and the maximum toggle rate (a 7-step bisection) are figures, judged every run, a miss listed on the unmet list; the gain cell has no clock, so no delays or toggle rate, and its gain bench gives the figures of 4.7 ("The Gilbert gain cell" above). The flip-flop has also the gate "C++ model" at each corner (its samples against the bit-level C++ model, checks/dffmodel.py, which first checks that every sample lies in the clock period it is labelled with), each latch's tail current as a figure, CLK->Q judged against 4.6 and the divide-by-2 toggle rate against 4.6's floors at each corner. What the bench drives, loads and samples is stated in reports/cml_latch.md and reports/cml_dff.md. The figure benches run a second time on kpex's capacitance-only netlist; the report sets each figure with and without wire resistance side by side (only the first is judged).
6. Corners applied (checks/corners.py): every bench deck's three .lib sections, .temp and VEE source, and ngspice's own log ("Doing analysis at TEMP", the rail it printed), equal the corner of specification 2.2 or 2.3 the deck was written for; every corner and proof point has its decks.
7. DC proof of specification 3 at the six points of 2.3 and every logic state (the latch's six, the flip-flop's eight), from ngspice operating points, with `.option warn=1` SOA messages as a second witness. It judges resolved states only: each operating point must hold its wanted state, every output pair (the flip-flop's inner pair QM too) at least the least single-ended swing of 4.1 apart the wanted way (benches/dcop.py); a metastable point (outputs equal) or one the wrong way fails the proof naming its point and state (tests/test_dcproof.py, tests/test_dff.py).
8. Match (checks/match.py): each differential pair's leg lengths taken by KLayout from the drawn GDS (the wire centrelines from the pin to every device terminal; a pair without pins, the flip-flop's QM, from the first device terminal the hand schematic puts on the net, found as the pin-label check finds terminals), within the specification's 5.4 tolerance min(500 nm, 1 % of the shorter leg), read from spec.yaml. The router's own check (`agil`'s match.txt, the same tolerance in C++, held to spec.yaml by tests/test_match_tolerance.py) stays as a second witness. The drawn lengths of pairs with two-track wires are longer than the router's grid lengths (docs/flow.md); both are in the reports.
9. LEF: lef/<cell>.lef equals the regenerated one, and every LEF pin rectangle lies wholly on a same-net pin shape of the GDS.
10. Kit-cell XOR of Activ, GatPoly and Metal1 against every cell of sg13g2_stdcell: no cell equal.
11. Electromigration (checks/em.py, its docstring has every rule), specification 5.7 on the drawn GDS: each net's wiring from KLayout's connectivity, the currents of build/C/currents/currents.txt in every state, each line's, via array's, device contact's and rppd head's current against the process specification's 2.15 and 2.8 limits from spec.yaml (a line up to the narrow range's upper width against its absolute current, wider ones per um of width; cuts per cut, a contact bar counted as the minimum cuts that fit in it; an rppd head per um of resistor width); rails fed from either cell edge; current through a device's own metal from one branch to another judged as a line of that metal. Cuts joined by one pad or wire on both their metals are one via array, whatever their arrangement (diagonal cuts in a pad, two arrays on one wire). The PCell's own metal between a terminal's cuts and the route or rail is judged too ("terminal metal": the part the net's top-cell metal and via cuts do not cover, with its cuts' share of the terminal's current, across the edges it meets them along or its narrower section): the tail resistor's VEE head, whose Cont bar lies 50 of its 160 nm above the VEE rail's edge, carries 0.316 mA across its 0.96 um of Metal1, ratio 0.329 (the loads' GND heads lie wholly on the 4.5 um GND rail and have no such metal). The worst item of each cell is the tail emitter net's 3-cut Via1 array, 1.01 mA against 1.2 mA: ratio 0.842 in the latch (ES), 0.841 in the flip-flop (ESM), in the sign-off of `make test` at 7d46d00. A ratio of current to limit of exactly 1 passes. A net whose wiring has a loop (no resistive network yet, issue 8), a terminal it does not reach, currents that do not sum to zero on a net, a missing or garbled currents file, one without every proof point of 2.3 times every logic state of the cell (benches/currents.py): the gate fails naming it. The report prints the worst ratio and where. The same gate judges the rails of each abutment array of gate 1 (rows "EM array A|B", em.json in the array's run folder, its worst ratio printed and in the report): each cell on a rail draws its largest port current, the straps stand at the cell edges where the row rule of "Rails and the current they carry" puts them, and each segment between two straps carries every cell on it.
12. Common centroid (checks/centroid.py), for a cell whose placement has `group` lines (gilbert_gain): on the drawn GDS, each group device is the instance of its PCell nearest the origin layout.txt gives it (at most 1 um away, so a device moved by a hand edit is still found), its point the centre of its emitter windows (EmWind 33/0); every two letters' centroids at most the template's centroid_tol (5 nm) apart, exactly it passes. The placer holds the same rule on its own placement (a group that is not common-centroid stops agil, naming the group's line).
13. Liberty (cml_latch and cml_dff, the cells with timing arcs: checks/cells.py LIBERTY; after their sign-off; liberty/check.py, its own rows in build/liberty/liberty.json, "Liberty" below): Liberty regenerated (typical, slow), Verilog specify (each cell), OpenSTA, re-simulation (each cell), corners applied (characterisation).

The roll-up fails when any gate of the cell's fixed list (checks/signoff.required(cell): the gates above, the flip-flop's C++ model rows, and the rows of each of its arrays) is missing from the results, has no verdict, raised or could not run; an exception in any step, a missing specification or a report that cannot be written ends as a failing gate with its message, and the report names the gates that could not run.

Limits, inclusive or not (tests hold each side): swing 250 to 450 mV, both ends in; tail current within 15 % of nominal, exactly 15 % off is met; CLK->Q and D->Q at most their limit; toggle rate at or above its floor; V_CE strictly below 1.6 V; V_CE at least 0.40 V for a conducting HBT; I_C at most 3 mA x Nx; a DC proof state's output pair at least the least swing (250 mV) apart the wanted way, exactly that is held; pair mismatch at most the tolerance. LVS has no tolerance of its own: the kit deck sets none, and KLayout's comparison tells a 1e-5 relative change apart and not a 1e-6 one (both sides are tests).

## The specification
spec/ is a byte-for-byte copy of ../shared/spec (`make spec` makes it; it is committed), so a clone runs with nothing beside it. When ../shared/spec is there and differs, tests/test_readers.py fails and names the file. The checks and benches read it through readers/spec.py (version 2).

## Liberty (lib/agil_typical.lib, lib/agil_slow.lib; specification 1.4, 6.1 to 6.3)
After both cells' sign-off, `make` characterises each on its merged
extracted netlist (benches/char.py, build/C/char/), writes one Liberty file
a figure corner of 2.2 (liberty/write.py, build/liberty/agil_<corner>.lib),
re-simulates with a second bench (benches/resim.py, build/C/resim/) and runs
the Liberty gates (liberty/check.py, build/liberty/liberty.json). The
committed files are lib/agil_typical.lib and lib/agil_slow.lib; `make
liberty-update` copies the regenerated ones there and rewrites the Verilog
models' specify blocks from them (commit both); then `python3
tests/faults/liberty_patches.py` writes the planted patches that hold
committed numbers (F10, a rise/fall swap, a missing table) anew from them,
each edit found by cell, pin and related pin.

What a file holds (units ps, fF, V, mA, uW): `voltage_map (GND, 0)` and
`voltage_map (VEE, <the corner's VEE>)`, `nom_voltage` and the operating
conditions at that VEE and temperature; in every cell `pg_pin (GND)` as
primary_power (GND is the positive rail) and `pg_pin (VEE)` as
primary_ground, the area of the layout, `cell_leakage_power`, a `latch` or
`ff` group, every input pin's capacitance (VB an input pin: a bias),
Q_P's timing tables and D_P's setup and hold.

Differential convention (stated in each file's header too): a pin pair
X_P/X_N is one logic signal, high when X_P is above X_N. Timing arcs, setup
and hold are on the P pins (D_P, CLK_P, Q_P); each N pin is the complement
of its P pin: `complementary_pin` on D_P and CLK_P, `function : "IQN"` on
Q_N. An N pin switches at the same instants as its P pin with rise and
fall exchanged, since every time is read on the differential P - N.

Thresholds: CML has no rail-to-rail levels, so every time is read on the
differential between its settled levels before and after the edge (read
just before the input starts to move and at the end of the window, each
checked to have moved less than 0.5 % of the swing in the 10 ps before).
Delays run from the input's 50 % to the output's 50 %
(`input_threshold_pct_*` and `output_threshold_pct_*` 50), transitions from
20 % to 80 % (`slew_lower/upper_threshold_pct_*` 20 and 80,
`slew_derate_from_library : 1`): an output settles as the RC of its load
resistor, and its last 10 % is slow and depends on how long one waits, while
20 to 80 % is the part that switches the next stage. An input is a linear
ramp whose 20-80 % time is the table's input transition.

Index values: input transition 2, 5, 10, 15, 20 ps (0.1, 0.25, 0.5, 0.75
and 1 x the max_transition of spec.yaml 6.3), load 2, 5, 10, 20, 50 fF a
leg (0.04, 0.1, 0.2, 0.4 and 1 x its max_capacitance). The last index is
the 6.3 limit, so no legal value lies beyond a table; the smallest lie
below the least output transition the cells drive (7.71 ps typical, 9.71
ps slow) and the least pin capacitance they present (7.16 fF typical), and
the points are denser at the small end, where one or two cells load an
output. The load is a capacitor on Q_P and the same on Q_N (a differential
route loads both legs alike); a pin's capacitance is per leg with both legs
switching in antiphase, so it adds to a load index directly.

Arcs: the latch, D_P->Q_P `combinational` `positive_unate` (transparent)
and CLK_P->Q_P `rising_edge` (the opening edge), setup and hold
`setup_falling`/`hold_falling` against the closing edge; the flip-flop,
CLK_P->Q_P `rising_edge`, `setup_rising`/`hold_rising`. Each table point is
one transient of the cell alone (VB from the benches' mirror reference)
with every arc of the cell, 150 ps between events. Setup and hold: each a
bisection of 8 steps in -25..25 ps (0.2 ps a step) at a 10 ps D and CLK
transition and 10 fF a leg, written as the least passing time in a 1 x 1
table whose indices state those transitions. A setup time passes when Q
takes the new value (crosses its 50 % once, ends beyond 80 %) no later
than 1.1 x its delay with D 75 ps before the edge (the flip-flop's CLK->Q,
the latch's D->Q); a hold time when the flip-flop takes the value D had at
the edge in the same way and keeps it, or when the latch's Q never crosses
its 50 % towards D's late value. Input pin capacitance: the charge into
the pin over each of its edges (the settled pin current before and after
taken off) over its voltage step, in every clock state, the greatest; VB:
the imaginary part of its small-signal admittance at 1 GHz over 2 pi f.
`cell_leakage_power`: the greatest over the logic states of the VEE pin
current times abs(VEE): a CML cell draws its tails whatever it does, so
no internal power is written.

The kit's HBT model heats itself (selft=1; its thermal time constant is
some ns), so a delay depends on the edges of the last few ns; every table
point has the same history (from the DC operating point of its first
state, events 150 ps apart). The 6.1 arc of the second bench (below), a
single edge from the DC operating point, lies up to 0.46 ps from the
tables in the run below, partly for this.

The figures at the Verilog point (10 ps, 10 fF a leg) of the `make test`
run of commit 9098382 (build/liberty/agil_<corner>.lib, equal to the
committed files):

| corner | cell | CLK->Q rise / fall | D->Q rise / fall | setup rise / fall | hold rise / fall | D_P / CLK_P / VB | static power |
|---|---|---|---|---|---|---|---|
| typical | cml_latch | 8.98 / 8.96 ps | 6.62 / 7.09 ps | 8.79 / 8.59 ps | -2.34 / -1.76 ps | 7.77 / 7.16 / 9.37 fF | 3.20 mW |
| typical | cml_dff | 10.27 / 10.06 ps | - | 11.33 / 10.16 ps | 2.34 / 2.93 ps | 7.75 / 23.92 / 20.57 fF | 6.38 mW |
| slow | cml_latch | 11.30 / 11.27 ps | 8.01 / 8.43 ps | 8.79 / 8.79 ps | -2.73 / -2.15 ps | 9.31 / 8.51 / 11.60 fF | 2.40 mW |
| slow | cml_dff | 13.07 / 12.72 ps | - | 16.02 / 13.28 ps | 3.12 / 4.10 ps | 9.26 / 26.64 / 25.15 fF | 4.76 mW |

Verilog delays: each model cells/C/C.v carries a specify block (between
its BEGIN and END lines, after the module header, which stays the LVS
port-order check's interface) written by liberty/verilog.py: cell_rise and
cell_fall of every Q_P arc at the table point (10 ps, 10 fF), typical by
default and slow under `define AGIL_SLOW, and the same paths to Q_N with
rise and fall exchanged. Icarus applies them with -gspecify and ignores
them without it (the function benches). Setup and hold are not written:
Icarus does not support timing checks.

OpenSTA (liberty/sta.py): reads both files as the corners typical and
slow, each paired with its 6.3 corner-RC pair (typical_rc; the netlist is
not routed, so no parasitics are read), links liberty/block.v (a flip-flop
feeding a latch on one clock) and reads an SDC written from spec.yaml 6.3
in ps and fF: the clock clk of 100 ps on clk_p with 5 ps uncertainty,
input and output delay 0, derates 0.95/1.05, max_transition 20 ps,
max_capacitance 50 fF, max_fanout 4; 6.3 gives no input transition, so
the inputs and the ideal clock get 10 ps, the setup and hold transition.
6.3's fast corner-RC pair has no Liberty file (2.2's figure corners are
typical and slow). In that run the worst setup slack is 0 ps at both
corners (the latch borrows time) and the worst hold slack -7.93 ps typical
and -9.10 ps slow: the input port feeds the flip-flop with 0 input delay
and 5 ps clock uncertainty against its 2.93 ps (4.10 ps) hold; both are on
the unmet list as figures. No limit is violated.

The Liberty gates (each fails `make` on a miss; liberty/check.py):
1. Liberty regenerated (typical, slow): the committed file against the
   regenerated one: the same groups, attributes and table indices, every
   number within 6.1's liberty_regen (a time 1 % or 0.5 ps, the larger;
   any other number 1 %; exactly the limit passes). A miss names cell, arc
   and entry. A rebuild from source gave the same numbers to the last
   digit written.
2. Verilog specify (cml_latch, cml_dff): the block in the model equals
   what liberty/verilog.py makes from the committed files.
3. OpenSTA: sta exits 0, prints no warning or error and reports a max and
   a min path with a slack at each corner (slacks and limit violators are
   the netlist's timing, written beside the verdict).
4. re-simulation (cml_latch, cml_dff): the second bench, benches/resim.py:
   its own decks, PWL sources and measures (ngspice `meas` only), importing
   nothing of benches/char.py. The 6.1 arc: the latch's D->Q (a single
   edge from the DC operating point) and the flip-flop's CLK->Q (a single
   clocked edge), at 7 ps and 7 fF (between the indices), delay and
   transition of both edges against the committed table interpolated
   there, within 6.1's arc_resim (5 % or 2 ps, the larger): in that run
   within 0.46 ps. Every entry type against the regenerated file: cell_rise,
   cell_fall, rise_transition and fall_transition of every arc at the points
   (2 ps, 2 fF), (15 ps, 5 fF) and (20 ps, 50 fF), with the
   characterisation's edge history, within 0.1 % or 0.01 ps (the larger);
   each arc's timing_sense and timing_type from which way Q_P went for which
   way the input went and from Q staying after the closing clock edges; each
   setup and hold value must pass at itself + 0.05 ps and fail at itself -
   0.25 ps (one bisection step and the margin); every pin's capacitance
   within 0.1 % or 0.01 fF (VB 5 %: the second bench steps VB by 10 mV, the
   characterisation takes its small-signal value); cell_leakage_power within
   0.02 %. In that run the two benches agreed within 0.0002 ps, 0.0008 fF,
   1.8 % on VB and 0.008 % on the power. So the check catches a factor of 2;
   rise and fall exchanged wherever they differ by more than its tolerance
   (in that run every arc's delay tables and transition tables did at one of
   the points checked at least: by 0.02 to 0.93 ps, the latch's CLK->Q
   delays the least); a wrong timing sense or edge; setup written as hold;
   and the least written for the greatest of a pin's capacitance (over its
   edges and states) or of the power (over the states: 0.068 % and more
   apart). These tolerances are the project's (the specification gives
   only 6.1's).
5. corners applied (characterisation): every deck of both benches applied
   its corner (checks/corners.py's check of each deck and its log).

Planted cases (tests/test_liberty.py): on copies of the committed files,
F10 (above), cml_latch's D->Q cell_rise and cell_fall exchanged, the delay
template's index_1 and index_2 exchanged, the slow file without its last
two lines, cml_dff's slow fall_transition table removed: gate 1 fails
naming each. On copies of the writer: delays doubled, rise and fall
exchanged, the latch's D->Q sense negative, setup written as hold (the
second bench re-run on that file), the least capacitance and power written
for the greatest: gate 4 fails naming each. Each limit has a case just
inside and just past it on each side; the greatest written (capacitance,
power) is tested on unequal lists in both orders.

Cost in that run (build/times.txt, `make ci-time`; JOBS=4 on 6 cores,
both cells side by side): char 44.1 s (latch) and 96.7 s (flip-flop),
write 0.2 s, resim 22.7 s and 39.7 s, check 1.2 s. The characterisation
is 70 transients a cell and corner (25 table points, 4 bisections of 11
runs, one pins run), one ngspice process at a time in each run folder;
the second bench 18. On two cores (`python3 -m checks.citime clone --cores
0,1`, the clean clone of commit 143535a in reports/ci-runs.tsv: 19.7 min in
all, exit 0, its build gave the committed files' numbers to the last digit):
char 95.8 s and 123.4 s, write 0.3 s, resim 23.3 s and 42.3 s, check 0.5 s;
the flip-flop's char and resim follow its sign-off, about 2.8 min of the
run's wall time. The committed files are that run's.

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
alone, port order). F9 also breaks the block (tests/test_block.py): with the
patched latch LEF the router lands u_lock's D_P where the cell has no metal
and the block's LVS fails naming D_P. tests/faults/array_via_removed.patch erases the eight
Via1s of Q7's second emitter finger inside its PCell cell, the PCell context
kept, so that a reader with the kit library would bring them back: the
array built from that GDS keeps them erased, and its LVS fails as a rule,
but not always (tests/test_array.py, a listed miss: the kit's extraction
may take the finger still joined to ES as the HBT's emitter; it did once in
about thirty runs on one GDS). One Via1 of
a finger of eight changes no connectivity and breaks no rule, so no DRC or
LVS sees it; the test for it asserts that the array keeps it erased.
On the flip-flop cml_dff (tests/test_faults.py): F8 (the inner node between
master and slave cut: QM_P's longest Metal2 wire left out of the GDS: LVS,
net QM_P) and F1 (the layout generated from a schematic with D and CLK
swapped: LVS names the D and CLK nets). On the gain cell gilbert_gain: F8
(an inner node cut: X1's longest Metal2 wire, the run that crosses the
cell's axis from Q1/Q3 to the inner pair's Q5, left out of the GDS: LVS,
net X1). F5's patch (in the writer, so after the router's length
balancing) is still caught by the router's match check on the latch, and
a balanced leg one nm past its tolerance fails the same check
(tests/cpp/test_balance.cpp). F10 (tests/test_liberty.py): the
committed typical Liberty file with cml_dff's CLK_P->Q_P cell_rise at its
middle point halved: the regeneration gate fails naming cell, arc and entry
("Liberty" above has the other planted Liberty cases).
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
- `checks/`: the gates and figure judges (they may run benches); `checks/unmet.py` holds the unmet list; `checks/block.py` the block's steps and gates.
- `blocks/`: the block's structural Verilog and its OpenROAD Tcl script.
- `readers/`: what benches and checks both read: the specification copy, the kit's paths, SPICE netlists, the Verilog interface and the block's structural Verilog, the block's DEF (readers/lefdef.py).
- `spec/`: the specification, copied from ../shared/spec by `make spec`.
- `docs/flow.md`: the steps and the files between them.
- `tests/`: pytest and GoogleTest; `tests/faults/` the fixed fault list as patches.
- `liberty/`: the Liberty writer, the gates on the Liberty files, the Verilog specify blocks, OpenSTA and its netlist block.v.
- `lef/`, `lib/`, `reports/`: committed views (LEF, Liberty) and measured tables; `lef/agil_site.lef` the row site; the datasheets are build/<cell>/datasheet.pdf (not committed).
