# cml_latch: measured table

Run: `make (commit b27c78435e6e)`, on the merged netlist of the generated layout: klayout-pex 2.5D
coupling capacitance and the resistor networks of the drawn metal (checks/rnet.py).
Written by checks/signoff.py; every number below is from that run.

| corner | least single-ended swing | tail current | power (tail x abs(VEE)) | CLK->Q (largest edge) | D->Q (largest edge) | maximum toggle rate |
|---|---|---|---|---|---|---|
| typical | 296.7 mV | 0.968 mA | 3.20 mW | 7.86 ps | 5.45 ps | 48.6 GHz |
| slow | 309.5 mV | 0.953 mA | 2.38 mW | 10.44 ps | 6.79 ps | 38.2 GHz |

The bench (benches/bench.py, the same for every figure):

- Output load: Q_P/Q_N drive D_P/D_N of a second instance of the same netlist, clocked in antiphase (slave of a master-slave pair).
- Inputs: ideal sources at the interface levels, D high 0 V / low -0.3 V, CLK high -0.85 V / low -1.15 V; VB from the mirror reference (an ideal 1 mA into a diode-connected npn13G2 Nx=2 over an rppd, the bench's stand-in for C5).
- Input edges: function and toggle benches, linear 0-100 % edges of 0.1 of the clock period (10 ps at 10 GHz); delay bench, 10 ps edges, delays between the 50 % crossings of the differential input and output; swing, tail and DC proof, DC levels.
- Function gate and toggle rate: PRBS-7 on D, clock high from 0 and rising at T + kT for bit k; each bit is sampled twice, 0.4 T after its clock rise (transparent: Q = bit k) and 0.9 T after it (holding bit k while D already shows bit k+1), as the sign of v(Q_P) - v(Q_N) interpolated on the transient, and compared with the Verilog model under Icarus on the same stimulus. The function gate runs at 10 GHz; the toggle rate is the highest clock frequency at which every sample still equals the model, by a bisection with a fixed number of steps and the same sampling.
- Tail current: the cell's VEE pin current, i(VIEE), positive out of the pin, the latch transparent with D high and low; the value further from the nominal is judged.
- Power: the tail current times abs(VEE), i.e. everything the cell draws from VEE (tail and substrate tie). It does not include the VB mirror reference (a C5 cell's share), the input sources or the load instance.

DC proof over the six points of specification 2.3 and every logic state (6 states):
- largest V_CE 1.416 V: Q7 (X$3 extracted), hbt_wcs/res_wcs/cap_wcs 125 C VEE -3.3 V, CLK low, D low, Q low
- least V_CE of a conducting HBT 0.495 V: Q1 (X$6 extracted) at 0.95 mA, hbt_wcs/res_wcs/cap_wcs 125 C VEE -3.3 V, CLK high, D high, Q high

Gates:

- DRC cell: pass
- DRC array cml_latch|cml_latch: pass
- LVS array cml_latch|cml_latch: pass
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

- tail current (typical): 0.0009684 A, limit [0.00085, 0.00115]: met
- tail current (slow): 0.0009531 A, limit [0.00085, 0.00115]: met
- clk to q (slow): 1.044e-11 s, limit 2.5e-11: met
- d to q (slow): 6.79e-12 s, limit 2e-11: met
- maximum toggle rate (typical): 4.859e+10 Hz, limit 10000000000.0: met
- maximum toggle rate (slow): 3.82e+10 Hz, limit 10000000000.0: met

Wire resistance (checks/rnet.py: KLayout's pex module on Metal1-3 and Via1-2, sheet and via resistances of the process specification's 2.13 and 2.14, tech/wire_resistance.yaml), each net's largest resistance from its pin (or, without one, its first terminal) to a port:

- D_P: 9.78 ohm, pin to Q1.B (1 resistor)
- D_N: 9.78 ohm, pin to Q2.B (1 resistor)
- CLK_P: 9.94 ohm, pin to Q5.B (1 resistor)
- CLK_N: 9.94 ohm, pin to Q6.B (1 resistor)
- Q_P: 47.21 ohm, pin to Q3.B (21 resistors)
- Q_N: 47.28 ohm, pin to Q4.B (21 resistors)
- VB: 18.96 ohm, pin to Q7.B (1 resistor)
- GND: 0.17 ohm, pin to RL2.2 (2 resistors)
- VEE: 0.26 ohm, pin to RT.1 (3 resistors)
- ED: 13.84 ohm, Q1.E to Q2.E (42 resistors)
- EH: 18.47 ohm, Q3.E to Q6.C (57 resistors)
- ET: 20.91 ohm, Q5.E to Q6.E (42 resistors)
- ES: 9.58 ohm, Q7.E to RE.2 (40 resistors)

Each figure with wire resistance (judged) and on the capacitance-only netlist (the same benches, not judged):

| figure | corner | with wire resistance | capacitance only | change |
|---|---|---|---|---|
| tail current | typical | 0.0009684 A | 0.001009 A | -4.0 % |
| tail current | slow | 0.0009531 A | 0.0009889 A | -3.6 % |
| clk to q | slow | 1.044e-11 s | 9.872e-12 s | +5.7 % |
| d to q | slow | 6.79e-12 s | 6.318e-12 s | +7.5 % |
| maximum toggle rate | typical | 4.859e+10 Hz | 5.156e+10 Hz | -5.8 % |
| maximum toggle rate | slow | 3.82e+10 Hz | 3.969e+10 Hz | -3.7 % |

Electromigration (specification 5.7, checks/em.py on the drawn GDS, currents of the DC operating points at the six proof points and every logic state):

- worst ratio of current to limit 0.842: net ES, Via1 via at (9.25, 2.75) um, 1.01 mA against 1.2 mA; 282 items judged
- cell size with every route 200 nm and single vias (commit b7b1edd): 30.00 x 21.00 um; with wires and vias sized for their current (this run): 30.00 x 21.00 um

Beside the kit's cells and the source comparator:

- area 30.00 x 21.00 um = 630 um2 (this run's layout). The kit's sg13g2_dfrbp_1 flip-flop is 13.92 x 3.78 um = 52.6 um2 with CLK->Q 0.287/0.262 ns and 0.077 pJ internal energy a transition (its typical Liberty at 1.2 V, as the kit notes give it); the master-slave flip-flop of two of these latches is cml_dff (reports/cml_dff.md).
- the source comparator (Ryman et al., "A SiGe 8-Channel Comparator for Application in a Synthetic Aperture Radiometer", Sec. III.B, Table I) drew 48 mW a channel at 4.5 GS/s (VEE -3.3 V) and 17 mW at 1 GS/s (VEE -2.5 V), output drivers included; the paper gives no figure for its latch or flip-flop alone.

Differential pairs, leg lengths measured by KLayout on the drawn GDS (checks/match.py):

- D_P/D_N: 1740 / 1740 nm, mismatch 0 nm, tolerance 17 nm
- CLK_P/CLK_N: 2240 / 2240 nm, mismatch 0 nm, tolerance 22 nm
- Q_P/Q_N: 33120 / 33120 nm, mismatch 0 nm, tolerance 331 nm

The router's own match check (match.txt, second witness):

- D_P/D_N: 1740 / 1740 nm, mismatch 0 nm, tolerance 17 nm
- CLK_P/CLK_N: 2240 / 2240 nm, mismatch 0 nm, tolerance 22 nm
- Q_P/Q_N: 31310 / 31310 nm, mismatch 0 nm, tolerance 313 nm
