* Cells for the job key tests
.subckt top a b vdd vss
xmid a m vdd vss mid
xkit m b vss kitres l=2
.ends top

* middle level
.subckt mid a b vdd vss
xleaf a b vss leaf
c1 b vss 1f $ wire load
.ends mid

.subckt leaf a b vss
r1 a b 1k ; bottom level
.ends leaf

* reached by no deck
.subckt spare a b
r2 a b 2k
.ends spare
