# cml_latch: measured table

Run: `make (commit 9c3d543b3386)`, on the merged netlist of the generated layout: klayout-pex 2.5D
coupling capacitance and the resistor networks of the drawn metal (checks/rnet.py).
Written by checks/signoff.py; every number below is from that run.

| corner | least single-ended swing | tail current | power (tail x abs(VEE)) | CLK->Q (largest edge) | D->Q (largest edge) | maximum toggle rate |
|---|---|---|---|---|---|---|
| typical | 296.8 mV | 0.969 mA | 3.20 mW | 7.66 ps | 5.52 ps | 50.1 GHz |
| slow | 309.5 mV | 0.954 mA | 2.38 mW | 10.18 ps | 6.66 ps | 38.2 GHz |

The bench (benches/bench.py, the same for every figure):

- Output load: Q_P/Q_N drive D_P/D_N of a second instance of the same netlist, clocked in antiphase (slave of a master-slave pair).
- Inputs: ideal sources at the interface levels, D high 0 V / low -0.3 V, CLK high -0.85 V / low -1.15 V; VB from the mirror reference (an ideal 1 mA into a diode-connected npn13G2 Nx=2 over an rppd, the bench's stand-in for C5).
- Input edges: function and toggle benches, linear 0-100 % edges of 0.1 of the clock period (10 ps at 10 GHz); delay bench, 10 ps edges, delays between the 50 % crossings of the differential input and output; swing, tail and DC proof, DC levels.
- Function gate and toggle rate: PRBS-7 on D, clock high from 0 and rising at T + kT for bit k; each bit is sampled twice, 0.4 T after its clock rise (transparent: Q = bit k) and 0.9 T after it (holding bit k while D already shows bit k+1), as the sign of v(Q_P) - v(Q_N) interpolated on the transient, and compared with the Verilog model under Icarus on the same stimulus. The function gate runs at 10 GHz; the toggle rate is the highest clock frequency at which every sample still equals the model, by a bisection with a fixed number of steps and the same sampling.
- Tail current: the cell's VEE pin current, i(VIEE), positive out of the pin, the latch transparent with D high and low; the value further from the nominal is judged.
- Power: the tail current times abs(VEE), i.e. everything the cell draws from VEE (tail and substrate tie). It does not include the VB mirror reference (a C5 cell's share), the input sources or the load instance.

DC proof over the six points of specification 2.3 and every logic state (6 states):
- largest V_CE 1.416 V: Q7 (X$3 extracted), hbt_wcs/res_wcs/cap_wcs 125 C VEE -3.3 V, CLK low, D low, Q low
- least V_CE of a conducting HBT 0.495 V: Q1 (X$7 extracted) at 0.95 mA, hbt_wcs/res_wcs/cap_wcs 125 C VEE -3.3 V, CLK high, D high, Q high

Gates:

- DRC cell: pass
- DRC array cml_latch|cml_latch: pass
- LVS array cml_latch|cml_latch: pass
- EM array cml_latch|cml_latch: pass
- LVS: pass
- pin labels: pass
- LEF: pass
- kit XOR: pass
- match (drawn): pass
- match (router): pass
- electromigration: pass
- extraction: pass
- DC proof: pass
- function (typical): pass
- function (slow): pass
- swing: pass
- corners applied: pass

Figures judged against the specification:

- tail current (typical): 0.0009689 A, limit [0.00085, 0.00115]: met
- tail current (slow): 0.0009536 A, limit [0.00085, 0.00115]: met
- clk to q (slow): 1.018e-11 s, limit 2.5e-11: met
- d to q (slow): 6.657e-12 s, limit 2e-11: met
- maximum toggle rate (typical): 5.008e+10 Hz, limit 10000000000.0: met
- maximum toggle rate (slow): 3.82e+10 Hz, limit 10000000000.0: met

Wire resistance (checks/rnet.py: KLayout's pex module on Metal1-3 and Via1-2, sheet and via resistances of the process specification's 2.13 and 2.14, tech/wire_resistance.yaml), each net's largest resistance from its pin (or, without one, its first terminal) to a port:

- D_P: 10.06 ohm, pin to Q1.B (1 resistor)
- D_N: 10.06 ohm, pin to Q2.B (1 resistor)
- CLK_P: 9.73 ohm, pin to Q5.B (1 resistor)
- CLK_N: 9.73 ohm, pin to Q6.B (1 resistor)
- Q_P: 35.28 ohm, pin to Q3.B (18 resistors)
- Q_N: 35.22 ohm, pin to Q4.B (18 resistors)
- VB: 18.86 ohm, pin to Q7.B (1 resistor)
- GND: 0.09 ohm, pin to RL2.2 (2 resistors)
- VEE: 0.15 ohm, pin to RT.1 (3 resistors)
- ED: 12.77 ohm, Q1.E to Q2.E (61 resistors)
- EH: 18.47 ohm, Q3.E to Q6.C (57 resistors)
- ET: 20.91 ohm, Q5.E to Q6.E (42 resistors)
- ES: 9.56 ohm, Q7.E to RE.2 (40 resistors)

Each figure with wire resistance (judged) and on the capacitance-only netlist (the same benches, not judged):

| figure | corner | with wire resistance | capacitance only | change |
|---|---|---|---|---|
| tail current | typical | 0.0009689 A | 0.001009 A | -4.0 % |
| tail current | slow | 0.0009536 A | 0.0009889 A | -3.6 % |
| clk to q | slow | 1.018e-11 s | 9.476e-12 s | +7.5 % |
| d to q | slow | 6.657e-12 s | 6.333e-12 s | +5.1 % |
| maximum toggle rate | typical | 5.008e+10 Hz | 5.305e+10 Hz | -5.6 % |
| maximum toggle rate | slow | 3.82e+10 Hz | 4.117e+10 Hz | -7.2 % |

Electromigration (specification 5.7, checks/em.py on the drawn GDS, currents of the DC operating points at the six proof points and every logic state):

- worst ratio of current to limit 0.842: net ES, Via1 via at (9.25, 3.75) um, 1.01 mA against 1.2 mA; 309 items judged
- EM array cml_latch|cml_latch (its rails, straps by the row rule): worst ratio 0.898, rail GND (r0, r1), 4.039 mA against 4.5 mA (Metal1 rail 4.5 um wide between straps at 0.0 and 60.0 um, cells r0c0 cml_latch, r0c1 cml_latch, r1c0 cml_latch, r1c1 cml_latch); pass
- cell size with every route 200 nm and single vias (commit b7b1edd): 30.00 x 21.00 um; with wires and vias sized for their current (this run): 30.00 x 21.00 um

Beside the kit's cells and the source comparator:

- area 30.00 x 21.00 um = 630 um2 (this run's layout). The kit's sg13g2_dfrbp_1 flip-flop is 13.92 x 3.78 um = 52.6 um2 with CLK->Q 0.287/0.262 ns and 0.077 pJ internal energy a transition (its typical Liberty at 1.2 V, as the kit notes give it); the master-slave flip-flop of two of these latches is cml_dff (reports/cml_dff.md).
- the source comparator (Ryman et al., "A SiGe 8-Channel Comparator for Application in a Synthetic Aperture Radiometer", Sec. III.B, Table I) drew 48 mW a channel at 4.5 GS/s (VEE -3.3 V) and 17 mW at 1 GS/s (VEE -2.5 V), output drivers included; the paper gives no figure for its latch or flip-flop alone.

Differential pairs, leg lengths measured by KLayout on the drawn GDS (checks/match.py):

- D_P/D_N: 2240 / 2240 nm, mismatch 0 nm, tolerance 22 nm
- CLK_P/CLK_N: 1740 / 1740 nm, mismatch 0 nm, tolerance 17 nm
- Q_P/Q_N: 32145 / 32145 nm, mismatch 0 nm, tolerance 321 nm

The router's own match check (match.txt, second witness):

- D_P/D_N: 2240 / 2240 nm, mismatch 0 nm, tolerance 22 nm
- CLK_P/CLK_N: 1740 / 1740 nm, mismatch 0 nm, tolerance 17 nm
- Q_P/Q_N: 30810 / 30810 nm, mismatch 0 nm, tolerance 308 nm
