# cml_latch: measured table

Run: `make (commit df657c61f733)`, on the klayout-pex 2.5D netlist (coupling capacitance, no wire
resistance) of the generated layout. Written by checks/signoff.py; every number
below is from that run.

| corner | least single-ended swing | tail current | power (tail x abs(VEE)) | CLK->Q (largest edge) | D->Q (largest edge) | maximum toggle rate |
|---|---|---|---|---|---|---|
| typical | 302.5 mV | 1.009 mA | 3.33 mW | 7.03 ps | 5.16 ps | 53.0 GHz |
| slow | 314.7 mV | 0.989 mA | 2.47 mW | 9.39 ps | 6.36 ps | 41.2 GHz |

DC proof over the six points of specification 2.3 and every logic state:
- largest V_CE 1.425 V: Q7 (X$3 extracted), hbt_wcs/res_wcs/cap_wcs 125 C VEE -3.3 V, CLK high, D low, Q low
- least V_CE of a conducting HBT 0.499 V: Q1 (X$9 extracted) at 0.99 mA, hbt_wcs/res_wcs/cap_wcs 125 C VEE -3.3 V, CLK high, D high, Q high

Gates:

- DRC cell: pass
- DRC array: pass
- LVS: pass
- extraction: pass
- LEF: pass
- kit XOR: pass
- match: pass
- function (typical): pass
- function (slow): pass
- swing: pass
- DC proof: pass

Figures judged against the specification:

- tail current (typical): 0.001009 A, limit [0.00085, 0.00115]: met
- tail current (slow): 0.0009889 A, limit [0.00085, 0.00115]: met
- clk to q (slow): 9.391e-12 s, limit 2.5e-11: met
- d to q (slow): 6.357e-12 s, limit 2e-11: met
- maximum toggle rate (typical): 5.305e+10 Hz, limit 10000000000.0: met
- maximum toggle rate (slow): 4.117e+10 Hz, limit 10000000000.0: met

Beside the kit's cells and the source comparator:

- area 30.00 x 21.00 um = 630 um2 (this run's layout). The kit's sg13g2_dfrbp_1 flip-flop is 13.92 x 3.78 um = 52.6 um2 with CLK->Q 0.287/0.262 ns and 0.077 pJ a transition (its typical Liberty at 1.2 V, as the kit notes give it); two of these latches, a master-slave flip-flop (C3, not built yet), would take 1260 um2 and twice the power in the table.
- the source comparator (Ryman et al., "A SiGe 8-Channel Comparator for Application in a Synthetic Aperture Radiometer", Sec. III.B, Table I) drew 48 mW a channel at 4.5 GS/s (VEE -3.3 V) and 17 mW at 1 GS/s (VEE -2.5 V), output drivers included; the paper gives no figure for its latch alone.

Routed differential pairs (match check on the routed geometry):

- D_P/D_N: 1740 / 1740 nm, mismatch 0 nm, tolerance 17 nm
- CLK_P/CLK_N: 2240 / 2240 nm, mismatch 0 nm, tolerance 22 nm
- Q_P/Q_N: 30560 / 30560 nm, mismatch 0 nm, tolerance 305 nm
