* non-converging op (test input): an ideal current source into a node with no dc path
I1 0 a 1m
C1 a 0 1p
.control
op
.endc
.end
