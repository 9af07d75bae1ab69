* cml_latch: CML D latch (specification cell C2): its schematic, written directly in SPICE, not generated.
* Transparent while CLK_P > CLK_N: the input pair Q1/Q2 steers the tail
* current; otherwise the cross-coupled hold pair Q3/Q4 keeps the state.
* Three-level stack: data/hold pairs, clock pair Q5/Q6, tail Q7 with
* emitter resistor RE. Q7's base is VB (driven from a 1 mA mirror reference:
* a diode-connected npn13G2 Nx=2 over the same RE, a replica of the tail).
* Q7 has two emitters (0.5 mA each) for a lower V_BE spread in the mirror.
* Loads RL1/RL2 give 300 mV single-ended swing at 1 mA.
* Interface levels (datasheet): D and Q high 0 V, low -0.3 V;
* CLK high -0.85 V, low -1.15 V (one V_BE below the data levels).
* Devices use the element prefixes the kit's LVS reads (Q, R); sub! is the
* substrate, tied to VEE through the ptap1 RT. A resistor's first node is its
* lower pin in the layout (loads: GND on top; RE: VEE below).
.subckt cml_latch D_P D_N CLK_P CLK_N Q_P Q_N VB GND VEE
RL1 Q_N GND sub! rppd w=1u l=0.9u b=0 m=1
RL2 Q_P GND sub! rppd w=1u l=0.9u b=0 m=1
Q1 Q_N D_P ED sub! npn13G2 le=900n we=70n Nx=1 m=1
Q2 Q_P D_N ED sub! npn13G2 le=900n we=70n Nx=1 m=1
Q3 Q_N Q_P EH sub! npn13G2 le=900n we=70n Nx=1 m=1
Q4 Q_P Q_N EH sub! npn13G2 le=900n we=70n Nx=1 m=1
Q5 ED CLK_P ET sub! npn13G2 le=900n we=70n Nx=1 m=1
Q6 EH CLK_N ET sub! npn13G2 le=900n we=70n Nx=1 m=1
Q7 ET VB ES sub! npn13G2 le=900n we=70n Nx=2 m=1
RE VEE ES sub! rppd w=1u l=0.5u b=0 m=1
RT VEE sub! ptap1 A=608.4f P=3.12u
.ends cml_latch
