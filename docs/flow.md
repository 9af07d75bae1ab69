# How a cell is built, and the files between the steps

All lengths in the files below are integers in nm (the sg13g2 layout dbu is
1 nm). Paths are relative to the repository root. `build/<cell>/` holds
everything a run writes for a cell (never committed).

## Steps (Makefile per cell)
1. `build/bin/agil devices cells/C/C.spice > build/C/devices.txt`
   one line a distinct PCell variant used by the schematic.
2. `klayout -zz -r klayout/footprints.py -rd devices=... -rd out=build/C/footprints.txt`
   reads each variant from the kit's SG13_dev PCells (never retyped).
3. `build/bin/agil layout --netlist cells/C/C.spice --place cells/C/C.place
   --template template/slice.tmpl --footprints build/C/footprints.txt
   --out build/C/layout.txt --match build/C/match.txt`
   parses, places, routes (differential pairs together), measures each pair's
   leg lengths on the routed geometry (the match check, gate 6) and writes.
   Exit 0 only when every pair is within tolerance; on any error it prints
   `file:line: message` (or `agil: message`), exits non-zero and leaves no
   output file behind (write to a temporary name, rename at the end).
4. `klayout -zz -r klayout/assemble.py -rd layout=build/C/layout.txt -rd gds=build/C/C.gds`
   places the kit PCells and merges the routes into GDS.
5. `python3 -m checks.signoff --cell C --build build/C`: the gates (README):
   DRC and LVS of the cell and of its abutment arrays, pin labels, LEF,
   kit-cell XOR, the pair match on the drawn GDS (checks/match.py) and the
   router's match.txt, extraction (klayout-pex 2.5D), then the benches on
   the extracted netlist (they measure; checks/figures.py judges), the DC
   proof and the check that every deck applied its corner; for the
   flip-flop also its samples against the C++ model (`agil dff-model`,
   checks/dffmodel.py). The benches get `--cell C` and the extraction's
   device map (`--names build/C/pex/pex.json`), through which a bench finds
   a device or an inner net by its schematic name. Each step writes
   a JSON verdict in its run folder under build/C; build/C/signoff.json and
   reports/C.md sum them up.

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

## Grid and rules the router keeps (SG13G2 layout rules)
Grid 500 nm on Metal1, Metal2, Metal3; wires 200 nm; via pads 290 x 290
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

## Differential pairs and the match check
For `pair P N` the router routes P, then N as P's mirror image about the
cell's vertical axis. Where the mirror collides with P (the cross-coupled
Q_P/Q_N both cross the axis) the colliding straight run moves one to three
tracks and the choice with the least mismatch is kept; if the legs still
differ the cell is routed again with those spots closed (at most 12
passes). No further length balancing (meanders) is built: a pair the
mirror cannot match fails the match check.

The sign-off measures the pairs a second time on the drawn GDS
(checks/match.py, its docstring has the whole definition): the wire
centrelines of the net's top-cell shapes from its pin label to every
device terminal, the union of the shortest paths; vias count 0 and device
metal crossed on the way is not wire. A pair without pins (the flip-flop's
QM) is measured from the first device terminal the schematic puts on the
net. On router output this gives the router's numbers (the latch: 1740,
2240 and 30560 nm a leg; the flip-flop's QM 58320 nm); a hand edit of the
GDS that lengthens a leg is seen there and not in match.txt.

## agil dff-model (the flip-flop's bit-level model, model/)
    agil dff-model --order 7 --bits N --seed S --latency L [--measured FILE]
Without --measured: `sample <j> <bit>` for periods j = L..L+N-1 (the PRBS
bits in order). With it: FILE holds `<period> <bit>` lines for exactly those
periods; prints `compare <N> samples, <k> differ, first at <j|none>` and
exits 0 equal, 1 different, 2 bad input (FILE:LINE and why).
