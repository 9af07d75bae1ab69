# gilbert_gain: measured table

Run: `make (commit 9c3d543b3386)`, on the merged netlist of the generated layout: klayout-pex 2.5D
coupling capacitance and the resistor networks of the drawn metal (checks/rnet.py).
Written by checks/signoff.py; every number below is from that run.

| corner | least swing | I_B / I_E (quiescent point) | I_E/I_B | R_L / R_E as drawn | (R_L/R_E)*A_I | corrected formula | gain at 1 GHz | gain / corrected | 3 dB bandwidth |
|---|---|---|---|---|---|---|---|---|---|
| typical | 325.8 mV | 0.4892 mA / 0.4887 mA | 0.9991  | 326.9 ohm / 4.16 ohm | 157.1  | 4.721  | 4.240  (12.55 dB) | 0.898  | 21.3 GHz |
| slow | 340.0 mV | 0.4805 mA / 0.4808 mA | 1.0005  | 351.9 ohm / 5.65 ohm | 124.7  | 3.898  | 3.416  (10.67 dB) | 0.876  | 16.5 GHz |

The bench (benches/bench.py, the same for every figure):

- Output load: OUT_P/OUT_N drive IN_P/IN_N of a second instance of the same netlist through ideal 0.85 V level shifts (the next gain stage; the shift stands in for an emitter follower).
- Inputs: ideal sources at the interface levels, IN high -0.85 V / low -1.15 V; VB from the mirror reference (an ideal 1 mA into a diode-connected npn13G2 Nx=2 over an rppd w=1u l=0.5u, the bench's stand-in for C5); each tail is a half-size replica of it (Nx=1 over an rppd w=0.5u l=0.5u).
- Function gate: PRBS-7 NRZ on IN at 10 Gb/s, linear 0-100 % edges of 0.1 of the bit; one sample a bit, 0.75 T after the bit starts, as the sign of v(OUT_P) - v(OUT_N), compared with the Verilog model (a buffer on the sign of the input) under Icarus on the same stimulus.
- Swing: OUT_P and OUT_N, DC levels with IN high and with IN low (the stage switched fully).
- Tail currents I_B (Q7, the outer pair's tail) and I_E (Q8, the inner pair's): each tail HBT's collector current, with IN high and low; the value further from the 0.5 mA nominal is judged.
- Gain (benches/gain.py): the quiescent point, both inputs at -1 V; an AC analysis 100 MHz to 1 THz, 50 points a decade, inputs +-0.5 V in antiphase: gain = |v(OUT_P) - v(OUT_N)| over the 1 V differential input at 1 GHz; 3 dB bandwidth: the first frequency above 1 GHz where the gain falls to the 1 GHz gain / sqrt(2), interpolated on log f. I_E = I_B from the same quiescent point.
- 4.7's formulas, from the same run: A_I = 1 + I_E/I_B; R_L and R_E as the extracted netlist draws them (their w and l from the layout's LVS extraction, each resistor simulated alone at the corner, 1 mV across it; the means of RL1/RL2 and of RE1/RE2); A_v = (R_L/R_E)*A_I (Eq. 3 of the paper); the corrected formula with R_E + V_T/I_E + the model's emitter resistance in place of R_E, I_E there being the DC emitter current of each degenerated outer-pair HBT (Q1, Q2; V_T/I_E its dynamic emitter resistance), V_T = kT/q at the corner's temperature, the model's emitter resistance the npn13G2 model's re at Nx=1 for the corner's section and temperature (readers/kit.py, read from the kit's model files): typical: I_E 0.2450 mA, 0.2441 mA, re 28.52 ohm, 28.52 ohm; slow: I_E 0.2406 mA, 0.2399 mA, re 32.17 ohm, 32.17 ohm.
- The specification's I_E of 4.7 reads also as the inner pair's bias current (its 'I_E = I_B'); V_T over that current (twice the HBT's emitter current here) would be half the HBT's dynamic emitter resistance. The corrected formula above takes the HBT's own emitter current.

DC proof over the six points of specification 2.3 and every logic state (2 states):
- largest V_CE 1.536 V: Q8 (X$8 extracted), hbt_wcs/res_wcs/cap_wcs 125 C VEE -3.3 V, IN low
- least V_CE of a conducting HBT 0.420 V: Q9 (X$15 extracted) at 0.48 mA, hbt_wcs/res_wcs/cap_wcs 125 C VEE -3.3 V, IN low

Gates:

- DRC cell: pass
- DRC array gilbert_gain|gilbert_gain: pass
- LVS array gilbert_gain|gilbert_gain: pass
- EM array gilbert_gain|gilbert_gain: pass
- DRC array cml_latch|gilbert_gain: pass
- LVS array cml_latch|gilbert_gain: pass
- EM array cml_latch|gilbert_gain: pass
- DRC array cml_dff|gilbert_gain: pass
- LVS array cml_dff|gilbert_gain: pass
- EM array cml_dff|gilbert_gain: pass
- LVS: pass
- pin labels: pass
- LEF: pass
- kit XOR: pass
- match (drawn): pass
- match (router): pass
- common centroid: pass
- electromigration: pass
- extraction: pass
- DC proof: pass
- function (typical): pass
- function (slow): pass
- swing: pass
- corners applied: pass

Figures judged against the specification:

- tail current (Q7) (typical): 0.0004904 A, limit [0.000425, 0.000575]: met
- tail current (Q7) (slow): 0.0004815 A, limit [0.000425, 0.000575]: met
- tail current (Q8) (typical): 0.0004901 A, limit [0.000425, 0.000575]: met
- tail current (Q8) (slow): 0.000482 A, limit [0.000425, 0.000575]: met
- I_E / I_B (typical): 0.9991 , limit [0.95, 1.05]: met
- gain / corrected formula (typical): 0.8982 , limit [0.8, 1.2]: met
- gain at 1 GHz (typical): 12.55 dB, limit 12.0: met
- I_E / I_B (slow): 1.001 , limit [0.95, 1.05]: met
- gain / corrected formula (slow): 0.8764 , limit [0.8, 1.2]: met
- 3 dB bandwidth (slow): 1.649e+10 Hz, limit 15000000000.0: met

Wire resistance (checks/rnet.py: KLayout's pex module on Metal1-3 and Via1-2, sheet and via resistances of the process specification's 2.13 and 2.14, tech/wire_resistance.yaml), each net's largest resistance from its pin (or, without one, its first terminal) to a port:

- IN_P: 10.06 ohm, pin to Q1.B (1 resistor)
- IN_N: 10.06 ohm, pin to Q2.B (1 resistor)
- OUT_P: 19.42 ohm, pin to Q9.C (10 resistors)
- OUT_N: 19.42 ohm, pin to Q10.C (10 resistors)
- VB: 20.14 ohm, pin to Q7.B (2 resistors)
- GND: 25.67 ohm, pin to Q9.B (8 resistors)
- VEE: 0.55 ohm, pin to RT.1 (4 resistors)
- X1: 51.12 ohm, Q1.C to Q5.B (25 resistors)
- E1: 7.33 ohm, Q1.E to RE1.2 (28 resistors)
- X2: 51.05 ohm, Q2.C to Q6.B (25 resistors)
- E2: 7.36 ohm, Q2.E to RE2.2 (28 resistors)
- EB: 10.27 ohm, RE1.1 to Q7.C (28 resistors)
- ES7: 15.19 ohm, Q7.E to R7.2 (19 resistors)
- C5: 18.33 ohm, Q5.C to Q9.E (19 resistors)
- EI: 13.90 ohm, Q5.E to RCI.2 (76 resistors)
- C6: 18.32 ohm, Q6.C to Q10.E (24 resistors)
- ET: 21.27 ohm, RCI.1 to Q8.C (6 resistors)
- ES8: 15.40 ohm, Q8.E to R8.2 (19 resistors)

Each figure with wire resistance (judged) and on the capacitance-only netlist (the same benches, not judged):

| figure | corner | with wire resistance | capacitance only | change |
|---|---|---|---|---|
| tail current (Q7) | typical | 0.0004904 A | 0.0005063 A | -3.1 % |
| tail current (Q7) | slow | 0.0004815 A | 0.0004955 A | -2.8 % |
| tail current (Q8) | typical | 0.0004901 A | 0.0005063 A | -3.2 % |
| tail current (Q8) | slow | 0.000482 A | 0.0004963 A | -2.9 % |
| I_E / I_B | typical | 0.9991  | 0.9996  | -0.1 % |
| gain / corrected formula | typical | 0.8982  | 0.9059  | -0.8 % |
| gain at 1 GHz | typical | 12.55 dB | 12.83 dB | -2.2 % |
| I_E / I_B | slow | 1.001  | 1.001  | -0.1 % |
| gain / corrected formula | slow | 0.8764  | 0.879  | -0.3 % |
| 3 dB bandwidth | slow | 1.649e+10 Hz | 1.769e+10 Hz | -6.8 % |

Electromigration (specification 5.7, checks/em.py on the drawn GDS, currents of the DC operating points at the six proof points and every logic state):

- worst ratio of current to limit 0.846: net ES7, Metal2 line at (21.75, 3.5) um, 0.5074 mA against 0.6 mA; 506 items judged
- EM array cml_dff|gilbert_gain (its rails, straps by the row rule): worst ratio 0.897, rail GND (r0, r1), 4.034 mA against 4.5 mA (Metal1 rail 4.5 um wide between straps at 52.5 and 60.0 um, cells r0c0 cml_dff, r1c1 cml_dff); pass
- EM array cml_latch|gilbert_gain (its rails, straps by the row rule): worst ratio 0.899, rail GND (r0, r1), 4.047 mA against 4.5 mA (Metal1 rail 4.5 um wide between straps at 0.0 and 82.5 um, cells r0c0 cml_latch, r0c1 gilbert_gain, r1c0 gilbert_gain, r1c1 cml_latch); pass
- EM array gilbert_gain|gilbert_gain (its rails, straps by the row rule): worst ratio 0.901, rail GND (r0, r1), 4.055 mA against 4.5 mA (Metal1 rail 4.5 um wide between straps at 0.0 and 105.0 um, cells r0c0 gilbert_gain, r0c1 gilbert_gain, r1c0 gilbert_gain, r1c1 gilbert_gain); pass

Beside the source comparator:

- area 52.50 x 21.00 um = 1102 um2 (this run's layout).
- the source comparator (Ryman et al., 'A SiGe 8-Channel Comparator for Application in a Synthetic Aperture Radiometer', Sec. II, Eqs. 1-3) sets A_I = 1 + I_E/I_B with equal inner and outer currents (A_I = 2) and A_v = (R_L/R_E)*A_I; its Sec. III.A gives the simulated response of its whole input chain (two gain stages), 42 dB and 3.3 GHz at VEE -3.3 V, 33 dB and 2.1 GHz at -2.5 V (typical corner, RC-extracted); it gives no figure for one stage alone.

Common-centroid groups on the drawn GDS (checks/centroid.py: emitter-window centres of each group's devices):

- quad AB/BA: A (26.2500, 9.0000) um; B (26.2500, 9.0000) um; 0.0 nm apart, tolerance 5 nm

Differential pairs, leg lengths measured by KLayout on the drawn GDS (checks/match.py):

- IN_P/IN_N: 2240 / 2240 nm, mismatch 0 nm, tolerance 22 nm
- OUT_P/OUT_N: 15537.5 / 15537.5 nm, mismatch 0 nm, tolerance 155 nm
- X1/X2: 42200 / 42200 nm, mismatch 0 nm, tolerance 422 nm

The router's own match check (match.txt, second witness):

- IN_P/IN_N: 2240 / 2240 nm, mismatch 0 nm, tolerance 22 nm
- OUT_P/OUT_N: 13570 / 13570 nm, mismatch 0 nm, tolerance 135 nm
- X1/X2: 40000 / 40000 nm, mismatch 0 nm, tolerance 400 nm
