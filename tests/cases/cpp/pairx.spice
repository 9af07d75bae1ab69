* pairx: two mirrored resistors and two differential pairs for the router
* tests; P/N stay on their side, XP/XN both cross the axis (cross-coupled).
.subckt pairx P N XP XN
RA P XN sub! rppd w=1u l=0.9u b=0 m=1
RB N XP sub! rppd
+ w=1u l=0.9u b=0 m=1
RT VEE sub! ptap1 A=608.4f P=3.12u
.ends pairx
