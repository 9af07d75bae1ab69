* obst: pin A must reach RW.1 around the wall drawn in RW's footprint
.subckt obst A B
RW A B sub! rsil w=1u l=0.5u m=1
RT VEE sub! ptap1 A=608.4f P=3.12u
.ends obst
