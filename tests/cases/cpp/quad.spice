* quad: four npn13G2 of one variant in a 2 x 2 common-centroid group (the
* placer's group expansion and centroid check tests).
.subckt quad A B C
QA A B C sub! npn13G2 le=900n we=70n Nx=1 m=1
QB A B C sub! npn13G2 le=900n we=70n Nx=1 m=1
QC A B C sub! npn13G2 le=900n we=70n Nx=1 m=1
QD A B C sub! npn13G2 le=900n we=70n Nx=1 m=1
RT VEE sub! ptap1 A=608.4f P=3.12u
.ends quad
