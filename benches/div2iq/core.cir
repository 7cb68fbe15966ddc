Divider on the 4 GHz core {{name}}
.include "{{header}}"
.include "{{netlist}}"
.include "{{coil}}"
.include "{{core}}"
.include "{{bank}}"
.include "{{divider}}"
.options method=trap klu

* Supply, the divider on its own source for its current
vsupply vdd 0 {{vdd}}
vsupplydiv vdddiv 0 {{vdd}}
vlow low 0 0

* Tail bias and vbn from the bias cell, enabled, hold high, level select low
ren en vdd 1k
rhold hold vdd 1k
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
xbias {{bias_ports}} vbp vbn vsetbias vdd 0 bias
riref iref 0 73k

* Core, coil and bank at band 8, vtune at vmid
vtune vtune 0 {{vmid}}
xcore tp tn vtune vbp vdd 0 vco4_core
xcoil tp tn coil4
xbank tp tn low low low vdd vdd 0 capbank4

* Divider with standing loads for the buffers' inputs
xdiv tp tn ip in qp qn vbn vdddiv 0 div2iq
cip ip 0 {{load}}
cin in 0 {{load}}
cqp qp 0 {{load}}
cqn qn 0 {{load}}
ikick ip 0 pulse(0 0.5m 0.2n 10p 10p 100p)

* Start the tank from a small differential step
.ic v(tp)=0.8 v(tn)=0.6

.control
set num_threads=1
tran {{step}} {{stop}} {{start}} {{step}}
let div_ma = -mean(i(vsupplydiv))*1e3
print div_ma
set wr_singlescale
set wr_vecnames
wrdata core.txt v(tp) v(tn) v(ip) v(in) v(qp) v(qn)
echo "done core"
quit
.endc
.end
