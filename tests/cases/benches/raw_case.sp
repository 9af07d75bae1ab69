* small op and tran for the raw-file tests (test input): a 1 V divider
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.control
set filetype=ascii
op
write op_good.raw v(a) v(b) i(v1)
tran 0.2p 11.6p
write tran_good.raw v(b)
.endc
.end
