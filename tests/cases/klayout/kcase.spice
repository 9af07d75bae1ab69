* kcase: the schematic of kcase.layout.txt (kit LVS form: Q/R prefixes, sub!)
.subckt kcase D Q GND VEE
R1 C GND sub! rppd w=1u l=0.9u b=0 m=1
Q1 C D Q sub! npn13G2 le=900n we=70n Nx=1 m=1
RT VEE sub! ptap1 A=608.4f P=3.12u
.ends kcase
