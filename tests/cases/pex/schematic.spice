* a two-device schematic in the kit's LVS form (test input)
.subckt t1 C B E
Q1 C B E sub! npn13G2 le=900n we=70n Nx=2 m=1
R1 E sub! ptap1 A=608.4f P=3.12u
RL C B sub! rppd w=1u l=0.9u b=0 m=1
.ends t1
