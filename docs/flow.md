# How a cell is built, and the files between the steps

All lengths in the files below are integers in nm (the sg13g2 layout dbu is
1 nm). Paths are relative to the repository root. `build/<cell>/` holds
everything a run writes for a cell (never committed).

## Steps (Makefile per cell)
1. `build/bin/agil devices cells/C/C.spice > build/C/devices.txt`
   one line a distinct PCell variant used by the schematic.
2. `klayout -zz -r klayout/footprints.py -rd devices=... -rd out=build/C/footprints.txt`
   reads each variant from the kit's SG13_dev PCells (never retyped).
3. `python3 -m benches.currents --cell C --netlist cells/C/C.spice --out build/C/currents`
   the DC current into every device terminal and port of the hand schematic
   at the six proof points of specification 2.3 and every logic state
   (ngspice operating points; the file format is in benches/currents.py's
   docstring), written to build/C/currents/currents.txt: the router sizes
   wires and vias for it, the electromigration gate judges the drawn GDS
   with it. The file lists the proof points and the cell's logic states
   (its `points` and `logic` lines) and must hold every pair of the two as
   a state. The writer refuses rows without every pair; the Python reader
   (benches.currents.read, the electromigration gate's) holds the points
   line to spec.yaml, the logic line to benches/dcop.py's states of the
   file's cell, and the state lines to both lines; the router's reader
   (parsers/currents.cpp) reads neither spec.yaml nor dcop and holds the
   state lines to the file's own two lines. Each names the states missing.
4. `build/bin/agil layout --netlist cells/C/C.spice --place cells/C/C.place
   --template template/slice.tmpl --footprints build/C/footprints.txt
   --currents build/C/currents/currents.txt
   --out build/C/layout.txt --match build/C/match.txt`
   parses, places, routes (differential pairs together), sizes every wire,
   via and stub for its current ("Wires sized for their current" below), measures each pair's
   leg lengths on the routed geometry (the match check, gate 6) and writes.
   Exit 0 only when every pair is within tolerance; on any error it prints
   `file:line: message` (or `agil: message`), exits non-zero and leaves no
   output file behind (write to a temporary name, rename at the end).
5. `klayout -zz -r klayout/assemble.py -rd layout=build/C/layout.txt -rd gds=build/C/C.gds`
   places the kit PCells and merges the routes into GDS.
6. `python3 -m checks.signoff --cell C --build build/C`: the gates (README):
   DRC and LVS of the cell and of its abutment arrays, pin labels, LEF,
   kit-cell XOR, the pair match on the drawn GDS (checks/match.py) and the
   router's match.txt, electromigration on the drawn GDS (checks/em.py, with
   build/C/currents/currents.txt) and on the rails of each abutment array
   (checks/em.py --array-top, with the currents.txt of each of its cells,
   build/C/array/<top>/em/em.json), extraction (klayout-pex 2.5D, then the
   resistor networks of the drawn metal merged in: checks/rnet.py, "Wire
   resistance" below), then the benches on the merged netlist (they
   measure; checks/figures.py judges) and the figure benches once more on
   the capacitance-only netlist for the report, the DC
   proof and the check that every deck applied its corner; for the
   flip-flop also its samples against the C++ model (`agil dff-model`,
   checks/dffmodel.py); for a cell with common-centroid groups the
   centroid gate on the drawn GDS (checks/centroid.py). A gain cell
   (gilbert_gain) runs function, swing, tail and its gain bench
   (benches/gain.py) in place of the delay and toggle benches
   (benches/bench.figure_benches). The benches get `--cell C` and the extraction's
   device map (`--names build/C/pex/pex.json`), through which a bench finds
   a device or an inner net by its schematic name. Each step writes
   a JSON verdict in its run folder under build/C; build/C/signoff.json and
   reports/C.md sum them up.
7. `build/venv/bin/python -m checks.datasheet --cell C --build build/C --out build/C/datasheet.pdf`
   the one-page datasheet (A4 landscape) from build/C/signoff.json, build/C/C.gds
   and the delay bench's raw files build/C/benches/delay/{typical,slow}/delay.raw
   (README, "The datasheet"); read back with pdfinfo and pdftotext before it
   is kept: one page, each corner's table line the report row's numbers.
   Exit 0 written, 1 the read-back failed, 2 could not make it (no file kept).

## Liberty, after every cell's sign-off (Makefile; README "Liberty")
7. `python3 -m benches.char --cell C --pex build/C/pex/pex.json --out build/C/char --jobs N`
   (after build/C/signoff.ok) characterises the merged extracted netlist
   at both figure corners: a transient a table point, a bisection each for
   setup and hold of D's rising and falling edge, one run for the pins and
   the static power; each ngspice process in its own run folder
   build/C/char/<corner>/<run>/ (t<i>_c<j>, setup_rise, ..., pins), N at a
   time. Writes build/C/char/char.json: the index values and thresholds,
   every table (`tables[arc][entry][i][j]`, s), every setup and hold value
   with its bisection steps, each input pin's capacitance at each of its
   edges (`edges`), VB's (`vb_f`) and the static power in each state
   (`power_states_w`).
8. `python3 -m liberty.write --build build --out build/liberty` (after
   every cell's step 7) writes build/liberty/agil_<corner>.lib, one a
   figure corner of spec.yaml, taking the greatest capacitance and power
   over the edges and states, and each cell's area from build/C/layout.txt.
9. `python3 -m benches.resim --cell C --pex build/C/pex/pex.json --liberty build/liberty --out build/C/resim`
   the second bench (its own decks and `meas` measures) on the values of
   the regenerated files: the 6.1 arc, the table entries at three points,
   each setup and hold value just above and below itself, the pins and the
   power; build/C/resim/<corner>/<run>/ and build/C/resim/resim.json.
10. `python3 -m liberty.check --build build` the Liberty gates against the
   committed lib/agil_<corner>.lib and cells/C/C.v (README "Liberty"):
   build/liberty/liberty.json; OpenSTA's run in build/liberty/sta/ (block.sdc
   from spec.yaml 6.3, run.tcl, sta.log, sta.json). The unmet list drops F10
   and each cell's Liberty row only when that file holds their rows, each
   passing.
`make liberty-update` copies the regenerated files to lib/ and rewrites the
specify blocks (`python3 -m liberty.verilog --liberty lib --update`).

## The Verilog models' specify blocks
Between the lines `// BEGIN specify from Liberty ...` and `// END specify
from Liberty` of cells/C/C.v, below the module's always and assign lines:

    specify
    `ifdef AGIL_SLOW
      <path> = (<rise>, <fall>);   // agil_slow.lib
    `else
      <path> = (<rise>, <fall>);   // agil_typical.lib
    `endif
    endspecify

a path per Q_P arc (`(D_P +=> Q_P)` for a combinational arc, `(posedge
CLK_P => (Q_P +: D_P))` for a rising_edge arc) and the same to Q_N
(`-=>`, `-:`) with rise and fall exchanged; the values are cell_rise and
cell_fall at the table point liberty/verilog.py's POINT, in ps to four
decimals as the Liberty file writes them.

## Kit runs, temporary folders and step times
- Every run of the kit's run_drc.py, run_lvs.py and of klayout-pex goes
  through checks/kitrun.py: one thread (run_drc.py `--mp=1
  --density_thr=1`, kpex `--threads 1`; the LVS deck sets none and
  KLayout's default is one), TMPDIR/TMP/TEMP in `<run folder>/tmp`, a
  session of its own ended whole when its watchdog (120 s + 20 ms a shape
  of the GDS top cell, at most 900 s) runs out, and once more from scratch
  after a hang or a crash, each named in the gate's notes; hung or crashed
  twice fails the gate. Why: the kit's KLayout 0.30.8 hung and crashed
  with two threads in deep mode, a time-out of run_drc.py alone left its
  KLayout running, and the kit's PCell library writes `<module>_pre.py`
  into the temporary folder while it loads, so processes sharing one race
  on it (README, "Kit runs").
- The Makefile's footprint, assembly and datasheet steps run with TMPDIR in
  `build/C/tmp/<step>` (the datasheet step loads no PCell library, and its
  matplotlib cache, MPLCONFIGDIR, goes there too); each sign-off step with TMPDIR in
  `build/C/tmp/<its log's name>`; each test in its own tmp_path
  (tests/conftest.py).
- Every Makefile step of a cell runs through `python3 -m checks.citime
  step`, which appends `<cell> <step> <seconds> <exit>` to build/times.txt;
  build/C/signoff.json holds each sign-off step's seconds (step_seconds);
  `make ci-time` reads both and build/pytest.xml.

## Wire resistance (checks/rnet.py; build/C/pex/)
    C.pex.spice   klayout-pex's netlist (devices and coupling capacitances)
    C.rnet.txt    each net's resistor network (format in checks/rnet.py's docstring)
    C.rc.spice    the two merged: every device terminal on its own node of its
                  net's network, RW resistors, the capacitances at each net's anchor
The networks come from KLayout's pex module (RNetExtractor, square counting)
on each net's Metal1-3 and Via1-2, sub-cell metal included; ports: the pin
label (a vertex port) and every device terminal's footprint shape (a
polygon port). Resistances: tech/wire_resistance.yaml (the process
specification's 2.13 and 2.14); a via's per-cut value is given to the
module per area with the cut size of the kit's DRC deck.

## devices.txt
    device <pcell> <param>=<value> ...        e.g. device npn13G2 Nx=1 le=0.9u we=0.07u
Values are the kit's PCell strings (`0.9u`); the netlist's `le=900n` is
converted to `0.9u`. npn13G2: Nx, le, we. rppd/rsil: w, l, b. ptap1: none
(A and P are read from the schematic only for LVS). cmim: w, l.

## footprints.txt (written by klayout/footprints.py)
    footprint <pcell> <param>=<value> ...     same key as devices.txt
    bbox <x0> <y0> <x1> <y1>                  device origin at (0,0), R0
    term <name> <layer> <x0> <y0> <x1> <y1>   a terminal shape (from the PCell's pin, datatype 2)
    shape <layer> <x0> <y0> <x1> <y1> <term|->  every other Metal1..Metal5/Via1..Via4 shape, as
                                              boxes, with the terminal it connects to ('-' if none)
    end
Layers by kit name: Metal1 Metal2 Metal3 Metal4 Metal5 Via1 Via2 Via3 Via4.
Terminal names: npn13G2 C B E; rppd/rsil 1 (the pin below the body, y < 0)
and 2 (above); ptap1 1 (its Metal1). The substrate terminal has no shape.
SPICE node order: Q c b e sub; R n1 n2 sub (rppd, rsil); ptap1 R n1 sub.

## layout.txt (written by agil, read by klayout/assemble.py and the LEF writer)
    cell <name> <width> <height>
    inst <devname> <pcell> <x> <y> <R0|MY> <param>=<value> ...   origin and orientation
    shape <layer> <x0> <y0> <x1> <y1> <net>   a drawn box (Metal1-3, Via1-2)
    pin <layer> <x0> <y0> <x1> <y1> <net>     a pin box: drawn, pin (datatype 2) and a
                                              label at its centre (Metal1 8/25, Metal2 10/25, Metal3 30/25)
    route <net> <layer> <x0> <y0> <x1> <y1>   one routed centreline segment (for the match check)
MY = mirrored about the device's vertical axis through its origin, then the
origin is placed at (x, y).

## match.txt (agil's match check)
    pair <P> <N> len <lenP> <lenN> mismatch <d> tol <t> <PASS|FAIL>
Leg length of a net = the sum of its route centreline segment lengths
(vias count 0). Tolerance = min(500 nm, 1 % of the shorter leg), rounded
down to whole nm: the specification's 5.4 limit itself.

## Wires sized for their current (specification 5.7)
Limits: parsers/rules.h holds the process specification's 2.15 numbers as
spec.yaml 5.7 gives them (tests/test_em_limits.py compares them): a Metal1
line up to 360 nm wide carries 0.36 mA, a wider one 1 mA per um; Metal2 and
Metal3 up to 300 nm 0.6 mA, wider 2 mA per um; a Via1 or Via2 cut 0.4 mA.
The router sizes for the template's em_margin_pct (110 %) of each current.
1. A net's class, from the currents: in each state the current its wiring
   can carry at most is half the sum of the magnitudes of what its
   terminals and port feed in and drain (no segment carries more); the
   largest over the states, with the margin, gives its widest wire per metal
   in whole tracks (a k-track wire is 200 + 500(k-1) nm wide) and its
   largest via array (n cuts, at most 2 x 2 in a 700 nm pad at the V1.b
   pitch of 410 nm). A net whose class is one track and one cut everywhere
   is routed as before. For a 1 mA net: Metal1 3 tracks, Metal2 and Metal3
   2 tracks, 3 cuts.
2. A wire of an even track count lies one track off its grid line (from
   100 nm below to 600 nm above it, or right; the N leg of a pair: left,
   its mirror image), so a 2-track wire takes two tracks, not three.
3. A sized net is routed with its class sizes for every node, pad, via
   array and stub (later nets keep clear of that), except the branches to
   terminals whose own current fits one track and one cut (a base, a pin):
   those are routed and kept at the template's sizes, after the wide
   ones, and nothing wide starts from them. A wide branch starts from the
   net's wide wiring or its rail, never from a pin or from another device's
   terminal (no current through a device's own metal). Metal1 of a net
   wider than one Metal1 track has no runs, only stubs and via pads (a
   1200 nm run would not pass between the device bars); its stub onto a
   device terminal covers the terminal's whole bar, so the current enters
   metal as wide as the bar.
4. After routing, each unit edge, via and stub gets the size for the
   current it carries: on the net's tree, in every state, the sum of what
   the terminals on one side feed in; the largest over the states. Never
   more than its class (that stops the run: "more than the size it was
   routed at"); a loop in a net's wiring, a terminal with no current in
   the file or currents that do not sum to zero on a net stop the run too.
   Stubs and via pads of a sized net keep their class size (as the router
   checked them); a run drawn narrower than its class that would leave a
   notch next to its own net's metal goes back to the class width; the
   legs of a pair keep the larger size of the two at each mirrored place.
5. Nodes from which another net's terminal is reached cost two grid steps
   more to use, so that early nets leave the later ones their way in.
6. A load resistor's GND head and the tail resistor's and tap's VEE metal
   lie on their rails (the placement's rows put them there): they need no
   wire. The loads' GND heads lie wholly on the 4.5 um GND rail; the tail
   resistor's VEE head reaches 120 nm past the VEE rail's edge, and that
   Metal1 between its Cont bar and the rail is the kit PCell's, which the
   electromigration gate judges (README, gate 11).
7. A pair's N leg is P's mirror image with colliding runs moved (below);
   a moved node keeps its own size class where it lands (thin where it was
   thin, at the class size where it was, also on a thin branch's node it
   lands on), the moved leg's own via arrays keep V1.b / Vn.b from each
   other, and the two legs are sized alike only where both are routed alike
   (both thin or both at the class size). The router's own final check
   names one net's routed cuts closer than V1.b / Vn.b, as it names shapes
   of two nets too close.

## Grid and rules the router keeps (SG13G2 layout rules)
A pin is reached along Metal2, never by a via on its own node (a via there
leaves the pin's Metal2 below Mn.d's 0.144 um2): such a via is closed and
the path searched again, as a via clash is. A gap narrower than the spacing
between two of a net's own shapes facing each other (a via array's pad one
node from a turn of the same path) is filled in the final drawing.
A rail's current also feeds the terminals whose own metal lies on it (a
load's head on GND); sizing takes theirs off the rail's share.
Grid 500 nm on Metal1, Metal2, Metal3; wires 200 nm (sized nets: above); via pads 290 x 290
(Via1/Via2 190 nm with 50 nm enclosure on every side, which covers V1.c/c1
and Vn.c/c1). M1.b 180, Mn.b 210; wide-metal spacing M1.e 220 and Mn.e 240
next to the rails. A node is blocked for a net when its wire square or via
pad, grown by the layer's spacing, touches a shape of another net.
Preferred directions: Metal1 vertical, Metal2 horizontal, Metal3 vertical
(VB rail horizontal on Metal3), as a cost, not a hard rule. No stacked
Via1+Via2 on one node (keeps Metal2 area above Mn.d 0.144 um2).
Device origins: y on the routing grid (the npn13G2 C and B bars then sit a
stub away from a grid row); x on the 5 nm manufacturing grid with the bbox
centred in its column, so every column keeps 400 nm to the cell edge and
abutted cells keep pSD.b (310 nm) between their rings.
The middle strap_band (template, 2.5 um) of the GND and VEE rails is an
obstacle of every net on Metal2, Metal3, Via1 and Via2 (placer/placer.cpp's
keepouts): a block's via stacks from the rails to its straps land there.

## Differential pairs and the match check
For `pair P N` the router routes P, then N as P's mirror image about the
cell's vertical axis. Where the mirror collides with P (the cross-coupled
Q_P/Q_N both cross the axis) the colliding straight run moves one to three
tracks and the choice with the least mismatch is kept; if the legs still
differ the cell is routed again with those spots closed (at most 12
passes). A pair whose terminals are not mirror images is routed leg by
leg.

## Length balancing (router/balance.cpp)
Where the legs still differ by more than the match tolerance on the best
pass (terminals that are not mirror images, or an image moved off a
collision), after sizing the router adds U bumps to the shorter leg: a
unit edge drawn out across and back, 250 to 500 nm deep on the 5 nm grid,
adding twice its depth (`bumpDepths`: as few bumps as the length needs,
their total within 5 nm of it). Under 495 nm no bump fits: the longer leg
gets one of 250 nm and the shorter the difference more. Bumps sit only on
unit edges drawn at the template's width (a sized net's thin branches, or
an unsized net), whose ends carry no via or stub, with both new nodes free
for the net (wireLegal, the full 500 nm U checked, so a shallower one
fits), and never share a node; later bumps keep clear of them. The
router's lengths count the stubs onto terminals; the drawn check counts a
stub as device metal where the node's own metal reaches the terminal, so
half the legs' difference in such stubs is left over: both checks see the
same mismatch. A pair with no room keeps its mismatch, with a note, and
fails the match check. layout.txt: a bump's three centreline segments are
route lines and its three boxes shape lines (tests/cpp/test_balance.cpp,
tests/test_balance.py).

## Common-centroid groups and wide nets (placement file)
    group <name> <pattern> rows <row>,.. cols <col>,.. <L>=<dev>,<dev>.. ...
The pattern's rows are split by '/', one per named row; letter k of a row
goes to column k of cols (whole or .5); a letter's devices take its places
in reading order (rows in turn, left to right). A device right of the
cell's axis is placed mirrored. A group holds npn13G2 of one variant; each
letter's emitter centroid (the E terminal's centre after snapping) must lie
within the template's centroid_tol of every other letter's, else agil
stops naming the group's line. The drawn check is checks/centroid.py.
    wide <net> <tracks> <cuts>
The net's Metal2/Metal3 wires at least `tracks` tracks and its via arrays
at least `cuts` cuts wherever its current does not ask for more; its thin
branches (to a base or a pin) stay thin. For low resistance where it
counts: the gain cell's emitter paths.

The sign-off measures the pairs a second time on the drawn GDS
(checks/match.py, its docstring has the whole definition): the wire
centrelines of the net's top-cell shapes from its pin label to every
device terminal, the union of the shortest paths; vias count 0 and device
metal crossed on the way is not wire. A pair without pins (the flip-flop's
QM) is measured from the first device terminal the schematic puts on the
net. The drawn centrelines of two-track wires lie 250 nm off the router's
grid lines and run 350 nm past their end nodes, so the drawn lengths of a
sized pair are longer than the router's (both are in the reports); both
legs stay mirror images, so both gates see the same mismatch. A hand edit
of the GDS that lengthens a leg is seen there and not in match.txt.

## Loops bounded by count
Every loop of the router whose end depends on a search or on sizes that
stop changing has a bound by count; past it the run stops with a message
(`agil: ...`, exit non-zero, no output file), or, where the bound is a
budget for a search, the router takes its stated way out.
- Sizing's last step, the pair legs made alike and notches closed, repeated
  until nothing changes: at most 2 + 2 x the unit edges of the sized nets
  (router/router.h, settlePasses, says why); "sizing did not settle".
  Each net's notch passes inside it: one more than its unit edges.
- A* (Boost astar_search): at most the routing graph's vertices examined (its
  heuristic is consistent, so each vertex at most once).
- A connection's path with a via clash or a notch: at most 64 vias and
  nodes closed, each a new search (the cells close at most 1); past them the
  connection fails as an unroutable one ("still a via clash or a notch").
- A cell's routing passes: at most 12 (the flip-flop takes 8); the best
  complete result is kept, and with none the run stops ("routing failed").
- Length balancing: each pair once, each unit edge of the shorter leg and
  side at most once; the bumps a length needs are counted before any is
  placed.
- A pair's mirror image freed by moving runs: at most 16 rounds (the cells
  take 3); past them the N leg is routed on its own, with a note.
- Dead-end pruning: one pass more than the route's unit edges and vias; the
  targets a net reaches through device metal: as many passes as targets; a
  straight run: at most a grid row or column; the walk of a net's tree in
  sizing: each vertex once.
The placer and the parsers have no such loop: theirs run over their input
lines and containers.

## agil dff-model (the flip-flop's bit-level model, model/)
    agil dff-model --order 7 --bits N --seed S --latency L [--measured FILE]
Without --measured: `sample <j> <bit>` for periods j = L..L+N-1 (the PRBS
bits in order). With it: FILE holds `<period> <bit>` lines for exactly those
periods; prints `compare <N> samples, <k> differ, first at <j|none>` and
exits 0 equal, 1 different, 2 bad input (FILE:LINE and why).

## The block (build/block/, checks/block.py; README "The block")
Three Makefile steps after every cell's sign-off, each timed in build/times.txt:
1. `python3 -m checks.block route --build build/block` runs
   `openroad -exit blocks/cml_shiftreg_div2.tcl` in build/block with
   AGIL_TECH_LEF (the kit's sg13g2_tech.lef), AGIL_LEFS (lef/agil_site.lef,
   then lef/<cell>.lef for every cell of checks/cells.py), AGIL_VERILOG and
   AGIL_OUT in its environment. It writes
       openroad.log             the whole log (stdout and stderr)
       drt.rpt                  the detailed router's DRC report (empty: none)
       cml_shiftreg_div2.def    placed, powered and routed
       route.json               the step's verdict, wire length, area, placement
   and fails (exit 1, route.json's problems) as checks/block.py's docstring
   lists. readers/lefdef.py reads the DEF (every statement of its
   sections, or a DefError naming file:line).
2. `python3 -m checks.block merge --build build/block` runs
   `python3 klayout/merge_def.py --def ... --lef <tech>,<site>,<cells> --gds <cells' GDS>
   --map <kit's sg13g2.map> --top cml_shiftreg_div2 --out build/block/cml_shiftreg_div2.gds`:
   the DEF's wires, vias (drawn into the top cell), special nets and pins
   (with their labels: Metal2/Metal3 for signals, TopMetal1 for GND and VEE)
   over the cells' GDS as written; its self-check or no output.
3. `python3 -m checks.block signoff --build build/block --jobs J`: the
   gates, each in its own folder (drc/, lvs/ with the schematic
   lvs/cml_shiftreg_div2.spice written from the Verilog), then
   build/block/signoff.json (gates, figures, and each gate's record) and
   reports/block.md. The unmet list reads signoff.json as a cell's: a
   failed gate or an unmet pair figure is a row; no signoff.json is a row.
lef/agil_site.lef is written from template/slice.tmpl by
`python3 -m checks.block site` and committed; the gate "site LEF" holds it
to the template.
