* Loop filter stand-in
.subckt loop_filter vtune vss
rzero vtune zero 46k
cone zero vss 12p
.ends
