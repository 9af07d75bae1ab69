* cml_latch in the form klayout-pex 0.6.12 writes (a test input written for
* the tests from the schematic: X$ device names, \$ net names, ports in another
* order, coupling capacitors Cext_*). Not an extraction result.
.SUBCKT cml_latch VEE GND VB Q_N Q_P CLK_N CLK_P D_N D_P
X$1 GND Q_N sub! rppd w=1e-06 l=9e-07 ps=1.8e-07 b=0 m=1
X$2 GND Q_P sub! rppd w=1e-06 l=9e-07 ps=1.8e-07 b=0 m=1
X$3 Q_N D_P \$5 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$4 Q_P D_N \$5 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$5 Q_N Q_P \$6 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$6 Q_P Q_N \$6 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$7 \$5 CLK_P \$7 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$8 \$6 CLK_N \$7 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$9 \$7 VB \$8 sub! npn13G2 le=9e-07 we=7e-08
+ Nx=2 m=1
X$10 \$8 VEE sub! rppd w=1e-06 l=5e-07 ps=1.8e-07 b=0 m=1
X$11 VEE sub! ptap1
Cext_1 Q_P Q_N 0.35f
Cext_2 Q_P VEE 1.2f
Cext_3 Q_N VEE 1.2f
Cext_4 \$5 \$6 0.2f
Cext_5 \$7 VEE 0.8f
.ENDS cml_latch
