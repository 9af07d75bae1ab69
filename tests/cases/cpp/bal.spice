* bal: two mirrored resistors whose pair P/N has pins that are not mirror
* images (P near RA, N on a far track): the legs are routed on their own,
* come out unequal, and the router balances them (length balancing tests).
.subckt bal P N
RA P MA sub! rppd w=1u l=0.9u b=0 m=1
RB N MB sub! rppd w=1u l=0.9u b=0 m=1
RT VEE sub! ptap1 A=608.4f P=3.12u
.ends bal
