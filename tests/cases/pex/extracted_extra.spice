* in the form klayout-pex 0.6.12 writes, with one device more than the schematic (test input)
.SUBCKT t1 C B E sub!
X$1 C B E sub! npn13G2 le=9e-07 we=7e-08 Nx=2 m=1
X$2 E sub! ptap1
X$3 C B sub! rppd w=1e-06 l=9e-07 b=0 m=1
X$4 C E sub! rppd w=1e-06 l=9e-07 b=0 m=1
Cext_1 B C 0.00837437f
.ENDS t1
