# cml_dff: measured table

Run: `make (commit 9c3d543b3386)`, on the merged netlist of the generated layout: klayout-pex 2.5D
coupling capacitance and the resistor networks of the drawn metal (checks/rnet.py).
Written by checks/signoff.py; every number below is from that run.

| corner | least swing Q / QM | tail Q7M / Q7S | power (VEE pin x abs(VEE)) | CLK->Q rise / fall | maximum toggle rate (divide-by-2) |
|---|---|---|---|---|---|
| typical | 295.7 mV / 298.0 mV | 0.964 mA / 0.964 mA | 6.37 mW | 8.84 ps / 8.92 ps | 44.1 GHz |
| slow | 306.8 mV / 306.9 mV | 0.941 mA / 0.941 mA | 4.72 mW | 11.89 ps / 11.83 ps | 35.2 GHz |

The bench (benches/bench.py, the same for every figure):

- Output load: Q_P/Q_N drive D_P/D_N of a second instance of the same netlist on the same clock (the next stage of a shift register).
- Inputs: ideal sources at the interface levels, D high 0 V / low -0.3 V, CLK high -0.85 V / low -1.15 V; VB from the mirror reference (an ideal 1 mA into a diode-connected npn13G2 Nx=2 over an rppd, the bench's stand-in for C5), shared by both tails.
- Function gate: PRBS-7 on D at 10 GHz, linear 0-100 % edges of 0.1 of the clock period; D shows bit k from 0.25 T after the rising edge at kT; Q is sampled once a clock period, 0.6 T after the rising edge of period j, as the sign of v(Q_P) - v(Q_N); the sample of period j is bit j - 1. The samples are compared with the Verilog model under Icarus on the same stimulus and with the bit-level C++ model (`agil dff-model`, model/ in the C++ tree, its own PRBS-7 of the specification's length and seed, latency one period).
- CLK->Q: 10 ps edges, Q set low, then a rising and a falling output edge, each taken by a rising clock edge with D changed 25 ps before; delay between the 50 % crossings of the differential clock and output; both output edges are in the table.
- Maximum toggle rate as a divide-by-2: Q_N fed to D, the clock a differential sine whose peaks are the CLK levels, starting low; a step passes when the output toggles every clock period (sampled 0.6 T after each rising crossing) over 32 cycles after 8 settling cycles, with at least the specification's least single-ended swing (4.1) on Q_P and Q_N in every output period; a bisection of 7 steps between 10 GHz and 200 GHz (the upper end taken as failing).
- Tail currents: each latch's tail HBT collector current (Q7M master, Q7S slave), with CLK high and D = QM = Q high and low; the value further from the nominal is judged.
- Swing: Q_P, Q_N and the master's QM_P, QM_N (inner nets, read at Q2M's and Q1M's collectors), CLK high with D = QM = Q high and low.
- Power: the cell's VEE pin current times abs(VEE), i.e. both tails and the substrate tie. It does not include the VB mirror reference (a C5 cell's share), the input sources or the load instance.

DC proof over the six points of specification 2.3 and every logic state (8 states):
- largest V_CE 1.412 V: Q7S (X$5 extracted), hbt_wcs/res_wcs/cap_wcs 125 C VEE -3.3 V, CLK low, D low, QM low, Q low
- least V_CE of a conducting HBT 0.497 V: Q1M (X$11 extracted) at 0.95 mA, hbt_wcs/res_wcs/cap_wcs 125 C VEE -3.3 V, CLK low, D high, QM high, Q high

Gates:

- DRC cell: pass
- DRC array cml_dff|cml_dff: pass
- LVS array cml_dff|cml_dff: pass
- EM array cml_dff|cml_dff: pass
- DRC array cml_latch|cml_dff: pass
- LVS array cml_latch|cml_dff: pass
- EM array cml_latch|cml_dff: pass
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
- C++ model (typical): pass
- C++ model (slow): pass
- corners applied: pass

Figures judged against the specification:

- tail current (Q7M) (typical): 0.0009636 A, limit [0.00085, 0.00115]: met
- tail current (Q7M) (slow): 0.0009409 A, limit [0.00085, 0.00115]: met
- tail current (Q7S) (typical): 0.0009637 A, limit [0.00085, 0.00115]: met
- tail current (Q7S) (slow): 0.000941 A, limit [0.00085, 0.00115]: met
- clk to q (slow): 1.189e-11 s, limit 2.5e-11: met
- maximum toggle rate (divide-by-2) (typical): 4.414e+10 Hz, limit 35000000000.0: met
- divide-by-2 target (4.13) (typical): 4.414e+10 Hz, limit 60000000000.0: unmet
- maximum toggle rate (divide-by-2) (slow): 3.523e+10 Hz, limit 25000000000.0: met
- divide-by-2 target (4.13) (slow): 3.523e+10 Hz, limit 45000000000.0: unmet

Wire resistance (checks/rnet.py: KLayout's pex module on Metal1-3 and Via1-2, sheet and via resistances of the process specification's 2.13 and 2.14, tech/wire_resistance.yaml), each net's largest resistance from its pin (or, without one, its first terminal) to a port:

- D_P: 10.06 ohm, pin to Q1M.B (1 resistor)
- D_N: 10.06 ohm, pin to Q2M.B (1 resistor)
- CLK_P: 29.15 ohm, pin to Q6M.B (2 resistors)
- CLK_N: 47.03 ohm, pin to Q5M.B (2 resistors)
- Q_P: 35.28 ohm, pin to Q3S.B (18 resistors)
- Q_N: 35.22 ohm, pin to Q4S.B (18 resistors)
- VB: 20.87 ohm, pin to Q7M.B (2 resistors)
- GND: 0.46 ohm, pin to RL2M.2 (4 resistors)
- VEE: 0.32 ohm, pin to RES.1 (4 resistors)
- QM_N: 66.95 ohm, RL1M.1 to Q4M.B (18 resistors)
- QM_P: 67.01 ohm, RL2M.1 to Q3M.B (18 resistors)
- EDM: 17.95 ohm, Q1M.E to Q2M.E (57 resistors)
- EHM: 42.64 ohm, Q3M.E to Q6M.C (60 resistors)
- ETM: 18.97 ohm, Q5M.E to Q6M.E (60 resistors)
- ESM: 9.78 ohm, Q7M.E to REM.2 (27 resistors)
- EDS: 17.52 ohm, Q1S.E to Q5S.C (50 resistors)
- EHS: 19.45 ohm, Q3S.E to Q6S.C (60 resistors)
- ETS: 34.94 ohm, Q5S.E to Q6S.E (78 resistors)
- ESS: 9.71 ohm, Q7S.E to RES.2 (44 resistors)

Each figure with wire resistance (judged) and on the capacitance-only netlist (the same benches, not judged):

| figure | corner | with wire resistance | capacitance only | change |
|---|---|---|---|---|
| tail current (Q7M) | typical | 0.0009636 A | 0.001005 A | -4.1 % |
| tail current (Q7M) | slow | 0.0009409 A | 0.0009769 A | -3.7 % |
| tail current (Q7S) | typical | 0.0009637 A | 0.001005 A | -4.1 % |
| tail current (Q7S) | slow | 0.000941 A | 0.0009769 A | -3.7 % |
| clk to q | slow | 1.189e-11 s | 1.099e-11 s | +8.2 % |
| maximum toggle rate (divide-by-2) | typical | 4.414e+10 Hz | 5.008e+10 Hz | -11.9 % |
| divide-by-2 target (4.13) | typical | 4.414e+10 Hz | 5.008e+10 Hz | -11.9 % |
| maximum toggle rate (divide-by-2) | slow | 3.523e+10 Hz | 3.82e+10 Hz | -7.8 % |
| divide-by-2 target (4.13) | slow | 3.523e+10 Hz | 3.82e+10 Hz | -7.8 % |

Electromigration (specification 5.7, checks/em.py on the drawn GDS, currents of the DC operating points at the six proof points and every logic state):

- worst ratio of current to limit 0.841: net ESM, Via1 via at (17.25, 3.75) um, 1.009 mA against 1.2 mA; 668 items judged
- EM array cml_dff|cml_dff (its rails, straps by the row rule): worst ratio 0.897, rail VEE (r0), 4.038 mA against 4.5 mA (Metal1 rail 4.5 um wide between straps at 0.0 and 120.0 um, cells r0c0 cml_dff, r0c1 cml_dff); pass
- EM array cml_latch|cml_dff (its rails, straps by the row rule): worst ratio 0.897, rail GND (r0, r1), 4.034 mA against 4.5 mA (Metal1 rail 4.5 um wide between straps at 30.0 and 60.0 um, cells r0c1 cml_dff, r1c0 cml_dff); pass
- cell size with every route 200 nm and single vias (commit b7b1edd): 60.00 x 21.00 um; with wires and vias sized for their current (this run): 60.00 x 21.00 um

Beside the latch, the kit's cells and the source comparator (typical corner):

- this cell: area 60.00 x 21.00 um = 1260 um2 (this run's layout); CLK->Q 8.84 ps / 8.92 ps (rise / fall); power 6.37 mW, i.e. 0.637 pJ a clock cycle at 10 GHz (a CML cell draws its tail current whatever it does, so its energy a transition is its power over the rate).
- the latch cml_latch (make (commit 9c3d543b3386)): area 30.00 x 21.00 um = 630 um2; CLK->Q 7.66 ps (largest edge); power 3.20 mW.
- the kit's sg13g2_dfrbp_1 flip-flop is 13.92 x 3.78 um = 52.6 um2 with CLK->Q 0.287/0.262 ns and 0.077 pJ internal energy a transition (its typical Liberty at 1.2 V, as the kit notes give it); it is a static CMOS cell at 1.2 V whose energy goes with its transitions, this a current-steering cell whose power does not.
- the source comparator (Ryman et al., "A SiGe 8-Channel Comparator for Application in a Synthetic Aperture Radiometer", Sec. III.B, Table I) drew 48 mW a channel at 4.5 GS/s (VEE -3.3 V) and 17 mW at 1 GS/s (VEE -2.5 V), output drivers included; the paper gives no figure for its latch or flip-flop alone.

Differential pairs, leg lengths measured by KLayout on the drawn GDS (checks/match.py):

- D_P/D_N: 2240 / 2240 nm, mismatch 0 nm, tolerance 22 nm
- CLK_P/CLK_N: 46980 / 46980 nm, mismatch 0 nm, tolerance 469 nm
- QM_P/QM_N: 66385 / 66385 nm, mismatch 0 nm, tolerance 500 nm
- Q_P/Q_N: 32145 / 32145 nm, mismatch 0 nm, tolerance 321 nm

The router's own match check (match.txt, second witness):

- D_P/D_N: 2240 / 2240 nm, mismatch 0 nm, tolerance 22 nm
- CLK_P/CLK_N: 46980 / 46980 nm, mismatch 0 nm, tolerance 469 nm
- QM_P/QM_N: 65070 / 65070 nm, mismatch 0 nm, tolerance 500 nm
- Q_P/Q_N: 30810 / 30810 nm, mismatch 0 nm, tolerance 308 nm
