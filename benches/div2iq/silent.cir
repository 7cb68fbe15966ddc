Quadrature buffers with the input silent {{name}}
.include "{{header}}"
.include "{{netlist}}"
.include "{{divider}}"
.options method=trap klu

* Supply
vsupply vdd 0 {{vdd}}

* vbn from the bias cell, enabled, hold high, level select low
ren en vdd 1k
rhold hold vdd 1k
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
xbias {{bias_ports}} vbp vbn vsetbias vdd 0 bias
riref iref 0 73k

* Silent input at the tank's common mode
vcommon cm 0 {{common}}

* Divider and the I and Q buffers, each output at its 100 fF and the I buffer's dclk4 at the prescaler's gates
xdiv cm cm ip in qp qn vbn vdd 0 div2iq
xbufi ip in lo_i_p lo_i_n dclk4 vbn vdd 0 lo_buffer
xbufq qp qn lo_q_p lo_q_n dclkq vbn vdd 0 lo_buffer
cloip lo_i_p 0 100f
clon lo_i_n 0 100f
cloqp lo_q_p 0 100f
cloqn lo_q_n 0 100f
cdclk4 dclk4 0 20f
cdclkq dclkq 0 20f
ikick ip 0 pulse(0 0.5m 0.2n 10p 10p 100p)

.control
set num_threads=1
tran {{step}} {{stop}} {{start}} {{step}}
set wr_singlescale
set wr_vecnames
wrdata silent.txt v(dclk4) v(ip) v(in) v(qp) v(qn) v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)
echo "done silent"
quit
.endc
.end
