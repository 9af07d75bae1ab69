* gilbert_gain: Gilbert gain cell (specification cell C1): its schematic, written directly in SPICE, not generated.
* The comparator's gain stage ("A SiGe 8-Channel Comparator for Application
* in a Synthetic Aperture Radiometer", Sec. II, Fig. 2, Eqs. 1-3): a current
* amplifier with A_I = 1 + I_E/I_B; here the inner and outer currents are
* equal, I_E = I_B = 0.5 mA, so A_I = 2 and A_v = (R_L/R_E)*A_I (Eq. 3).
* Outer pair Q1/Q2 (tail Q7 carrying I_B) with emitter resistors RE1/RE2
* (rsil w=3u l=0.5u, about 4 ohm) turns the input voltage into a current;
* it flows through the common-base pair Q3/Q4 (bases on GND) into the
* loads, and their emitters X1/X2 drive the inner pair Q5/Q6 (tail Q8
* carrying I_E). The loop GND-Q3-Q5 = GND-Q4-Q6 gives I5/I6 = I4/I3, so the
* inner pair adds I_E/I_B times the outer signal current to the same loads.
* Q9/Q10 (bases on GND) cascode the inner pair's collectors: without them
* an inner HBT that is off sits at V_CE = two V_BE, 1.65 V at -40 C, past
* 3.1's 1.6 V. RCI (rppd w=0.5u l=0.5u, 0.2 V at 0.5 mA) in the inner tail
* keeps Q8 below 1.6 V at 125 C and VEE -3.3 V.
* Tails Q7/Q8: npn13G2 Nx=1 over rppd w=0.5u l=0.5u, half of the 1 mA
* mirror reference (a diode-connected npn13G2 Nx=2 over an rppd w=1u
* l=0.5u): each tail is a half-size replica, 0.5 mA. Every HBT is Nx=1.
* The outputs carry I_B + I_E = 1 mA at most, as the latch's do.
* Loads RL1/RL2: rppd w=1u l=1u (about 330 ohm). Single-ended swing
* (I_B + I_E) * R_L, about 0.33 V.
* Interface levels (datasheet): IN high -0.85 V, low -1.15 V (one V_BE below
* the data levels, as the latch's CLK: Q1/Q2 collectors sit one V_BE below
* GND); OUT high 0 V, low about -0.33 V.
* Devices use the element prefixes the kit's LVS reads (Q, R); sub! is the
* substrate, tied to VEE through the ptap1 RT. A resistor's first node is its
* lower pin in the layout (loads: GND on top; tail resistors: VEE below).
.subckt gilbert_gain IN_P IN_N OUT_P OUT_N VB GND VEE
RL1 OUT_N GND sub! rppd w=1u l=1u b=0 m=1
RL2 OUT_P GND sub! rppd w=1u l=1u b=0 m=1
Q1 X1 IN_P E1 sub! npn13G2 le=900n we=70n Nx=1 m=1
Q2 X2 IN_N E2 sub! npn13G2 le=900n we=70n Nx=1 m=1
RE1 EB E1 sub! rsil w=3u l=0.5u m=1
RE2 EB E2 sub! rsil w=3u l=0.5u m=1
Q7 EB VB ES7 sub! npn13G2 le=900n we=70n Nx=1 m=1
R7 VEE ES7 sub! rppd w=0.5u l=0.5u b=0 m=1
Q3 OUT_N GND X1 sub! npn13G2 le=900n we=70n Nx=1 m=1
Q4 OUT_P GND X2 sub! npn13G2 le=900n we=70n Nx=1 m=1
Q5 C5 X1 EI sub! npn13G2 le=900n we=70n Nx=1 m=1
Q6 C6 X2 EI sub! npn13G2 le=900n we=70n Nx=1 m=1
Q9 OUT_P GND C5 sub! npn13G2 le=900n we=70n Nx=1 m=1
Q10 OUT_N GND C6 sub! npn13G2 le=900n we=70n Nx=1 m=1
RCI ET EI sub! rppd w=0.5u l=0.5u b=0 m=1
Q8 ET VB ES8 sub! npn13G2 le=900n we=70n Nx=1 m=1
R8 VEE ES8 sub! rppd w=0.5u l=0.5u b=0 m=1
RT VEE sub! ptap1 A=608.4f P=3.12u
.ends gilbert_gain
