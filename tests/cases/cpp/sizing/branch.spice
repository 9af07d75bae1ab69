* branch: net A feeds RA (1 mA, wide) and RB (0.1 mA, thin) from pin A
.subckt branch A C
RA A GND sub! rppd w=1u l=0.9u b=0 m=1
RB A C sub! rppd w=1u l=0.9u b=0 m=1
RT VEE sub! ptap1 A=608.4f P=3.12u
.ends branch
