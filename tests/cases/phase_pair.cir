* Clock pair with known edge offsets for the measure tests
.subckt clocks out
vref ref 0 PULSE(0 1.8 100p 60p 60p 190p 500p)
vlate late 0 PULSE(0 1.8 137p 60p 60p 65p 500p)
vearly early 0 PULSE(0 1.8 63p 60p 60p 65p 500p)
rout ref out 1k
rlate late out 1k
rearly early out 1k
.ends

xs out clocks
cout out 0 10f

.options method=trap
.tran 10p 2.5n

.control
set wr_singlescale
set wr_vecnames
run
wrdata phase_pair.txt v(xs.ref) v(xs.late) v(xs.early)
.endc
.end
