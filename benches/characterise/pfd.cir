PFD overlap {{name}}
.include "{{header}}"
.include "{{netlist}}"
.options method=trap

* Supply
vsupply vdd 0 {{vdd}}

* Coincident reference and divider edges through a driver resistance
vrefsrc refsrc 0 pulse(0 {{vdd}} {{delay}} {{edge}} {{edge}} {{width}} {{period}})
rref refsrc ref 100
vdivsrc divsrc 0 pulse(0 {{vdd}} {{delay}} {{edge}} {{edge}} {{width}} {{period}})
rdiv divsrc div 100

* Bias and pump at code 16 as the load, out held at vmid
ren en vdd 1k
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
xbias en 0 vsel0 vsel1 iref vbp vbn vset vdd 0 bias
xpfd ref div up upb dn dnb vdd 0 pfd
xpump up upb dn dnb out iref 0 0 0 0 vdd 0 vset vdd 0 pump
vout out 0 {{vmid}}

* Estimated wire loads of the synthesizer
cw_ref ref 0 4f
cw_div div 0 4f
cw_up up 0 2f
cw_upb upb 0 2f
cw_dn dn 0 2f
cw_dnb dnb 0 2f
cw_iref iref 0 3f
cw_vset vset 0 3f

.save v(up) v(dn)

.control
set wr_singlescale
set wr_vecnames
tran {{step}} {{stop}} 0 {{step}}
wrdata pfd.txt v(up) v(dn)
echo "done pfd"
quit
.endc
.end
