* Kit device for the job key tests
.subckt kitres r0 r1 b l=1
r0 r0 r1 {l*1k}
.ends kitres
