Quadrature buffers on the 4 GHz core {{name}}
.include "{{header}}"
.include "{{netlist}}"
.include "{{coil}}"
.include "{{core}}"
.include "{{bank}}"
.include "{{divider}}"
.options method=trap klu

* Supply, the divider and the buffers on their own sources for their currents
vsupply vdd 0 {{vdd}}
vsupplydiv vdddiv 0 {{vdd}}
vsupplybuf vddbuf 0 {{vdd}}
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

* Divider and the I and Q buffers, each output at its 100 fF and the I buffer's dclk4 at the prescaler's gates
xdiv tp tn ip in qp qn vbn vdddiv 0 div2iq
xbufi ip in lo_i_p lo_i_n dclk4 vbn vddbuf 0 lo_buffer
xbufq qp qn lo_q_p lo_q_n dclkq vbn vddbuf 0 lo_buffer
cloip lo_i_p 0 100f
clon lo_i_n 0 100f
cloqp lo_q_p 0 100f
cloqn lo_q_n 0 100f
cdclk4 dclk4 0 20f
cdclkq dclkq 0 20f
ikick ip 0 pulse(0 0.5m 0.2n 10p 10p 100p)

* Start the tank from a small differential step
.ic v(tp)=0.8 v(tn)=0.6

.control
set num_threads=1
tran {{step}} {{stop}} {{start}} {{step}}
let div_ma = -mean(i(vsupplydiv))*1e3
let buffers_ma = -mean(i(vsupplybuf))*1e3
print div_ma buffers_ma
set wr_singlescale
set wr_vecnames
wrdata iq.txt v(tp) v(tn) v(ip) v(in) v(qp) v(qn) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
echo "done iq"
quit
.endc
.end
