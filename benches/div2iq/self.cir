Divider self-resonance {{name}}
.include "{{header}}"
.include "{{netlist}}"
.include "{{divider}}"
.options method=trap klu

* Supply
vsupply vdd 0 {{vdd}}
vsupplydiv vdddiv 0 {{vdd}}

* vbn from the bias cell, enabled, level select low
ren en vdd 1k
rhold hold vdd 1k
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
xbias {{bias_ports}} vbp vbn vsetbias vdd 0 bias
riref iref 0 73k

* Silent input at the tank's common mode, on its own supply for the divider's current
vcommon cm 0 {{common}}
xdiv cm cm ip in qp qn vbn vdddiv 0 div2iq
cip ip 0 {{load}}
cin in 0 {{load}}
cqp qp 0 {{load}}
cqn qn 0 {{load}}
ikick ip 0 pulse(0 0.5m 0.2n 10p 10p 100p)

.control
set num_threads=1
op
let div_ma = -i(vsupplydiv)*1e3
print div_ma
tran {{step}} {{stop}} {{start}} {{step}}
set wr_singlescale
set wr_vecnames
wrdata self.txt v(ip) v(in) v(qp) v(qn)
echo "done self"
quit
.endc
.end
