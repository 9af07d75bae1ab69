* cml_dff in the form klayout-pex 0.6.12 writes (a test input written for
* the tests from the schematic: X$ device names in another order than the
* schematic's, \$ net names, ports in another order with sub! a port of its
* own, coupling capacitors Cext_*). Not an extraction result; its device map
* is dff_extracted.pex.json beside it.
.SUBCKT cml_dff VEE GND VB Q_N Q_P CLK_N CLK_P D_N D_P sub!
X$1 VEE sub! ptap1
X$2 VEE \$6 sub! rppd w=1e-06 l=5e-07 ps=0 b=0 m=1
X$3 VEE \$10 sub! rppd w=1e-06 l=5e-07 ps=0 b=0 m=1
X$4 \$9 VB \$10 sub! npn13G2 le=9e-07 we=7e-08 Nx=2 m=1
X$5 \$5 VB \$6 sub! npn13G2 le=9e-07 we=7e-08
+ Nx=2 m=1
X$6 \$3 CLK_N \$5 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$7 \$4 CLK_P \$5 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$8 \$7 CLK_P \$9 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$9 \$8 CLK_N \$9 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$10 \$2 D_N \$3 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$11 \$1 D_P \$3 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$12 \$1 \$2 \$4 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$13 \$2 \$1 \$4 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$14 Q_N \$2 \$7 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$15 Q_P \$1 \$7 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$16 Q_N Q_P \$8 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$17 Q_P Q_N \$8 sub! npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
X$18 \$1 GND sub! rppd w=1e-06 l=9e-07 ps=0 b=0 m=1
X$19 \$2 GND sub! rppd w=1e-06 l=9e-07 ps=0 b=0 m=1
X$20 Q_N GND sub! rppd w=1e-06 l=9e-07 ps=0 b=0 m=1
X$21 Q_P GND sub! rppd w=1e-06 l=9e-07 ps=0 b=0 m=1
Cext_1 \$1 \$2 0.35f
Cext_2 Q_P Q_N 0.35f
Cext_3 \$1 VEE 1.2f
Cext_4 \$2 VEE 1.2f
Cext_5 Q_P VEE 1.2f
Cext_6 Q_N VEE 1.2f
Cext_7 \$5 VEE 0.8f
Cext_8 \$9 VEE 0.8f
.ENDS cml_dff
