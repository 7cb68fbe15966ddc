* Loop filter stand-in
.subckt loop_filter vtune c1 hold vset vdd vss
rzero vtune c1 46k
cone c1 vss 12p
.ends
