Divider input sensitivity {{name}}
.include "{{header}}"
.include "{{netlist}}"
.include "{{divider}}"
.options method=trap klu

* Supply
vsupply vdd 0 {{vdd}}

* vbn from the bias cell, enabled, level select low
ren en vdd 1k
rhold hold vdd 1k
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
xbias {{bias_ports}} vbp vbn vsetbias vdd 0 bias
riref iref 0 73k

* One divider at each amplitude, each driven by an ideal differential sine at the tank's common mode
v0p a0 0 sin({{common}} {{half0}} {{freq}})
v0n b0 0 sin({{common}} -{{half0}} {{freq}})
xdiv0 a0 b0 ip0 in0 qp0 qn0 vbn vdd 0 div2iq
v1p a1 0 sin({{common}} {{half1}} {{freq}})
v1n b1 0 sin({{common}} -{{half1}} {{freq}})
xdiv1 a1 b1 ip1 in1 qp1 qn1 vbn vdd 0 div2iq
v2p a2 0 sin({{common}} {{half2}} {{freq}})
v2n b2 0 sin({{common}} -{{half2}} {{freq}})
xdiv2 a2 b2 ip2 in2 qp2 qn2 vbn vdd 0 div2iq
v3p a3 0 sin({{common}} {{half3}} {{freq}})
v3n b3 0 sin({{common}} -{{half3}} {{freq}})
xdiv3 a3 b3 ip3 in3 qp3 qn3 vbn vdd 0 div2iq
v4p a4 0 sin({{common}} {{half4}} {{freq}})
v4n b4 0 sin({{common}} -{{half4}} {{freq}})
xdiv4 a4 b4 ip4 in4 qp4 qn4 vbn vdd 0 div2iq
v5p a5 0 sin({{common}} {{half5}} {{freq}})
v5n b5 0 sin({{common}} -{{half5}} {{freq}})
xdiv5 a5 b5 ip5 in5 qp5 qn5 vbn vdd 0 div2iq

* Standing loads
* Each output carries about the input of a lo_buffer, which the benches without buffers leave out.
cip0 ip0 0 {{load}}
cin0 in0 0 {{load}}
cqp0 qp0 0 {{load}}
cqn0 qn0 0 {{load}}
cip1 ip1 0 {{load}}
cin1 in1 0 {{load}}
cqp1 qp1 0 {{load}}
cqn1 qn1 0 {{load}}
cip2 ip2 0 {{load}}
cin2 in2 0 {{load}}
cqp2 qp2 0 {{load}}
cqn2 qn2 0 {{load}}
cip3 ip3 0 {{load}}
cin3 in3 0 {{load}}
cqp3 qp3 0 {{load}}
cqn3 qn3 0 {{load}}
cip4 ip4 0 {{load}}
cin4 in4 0 {{load}}
cqp4 qp4 0 {{load}}
cqn4 qn4 0 {{load}}
cip5 ip5 0 {{load}}
cin5 in5 0 {{load}}
cqp5 qp5 0 {{load}}
cqn5 qn5 0 {{load}}

* Start kicks
* A perfectly balanced divider under a balanced drive has no noise to leave its symmetric state, so each gets a
* small current pulse on one output.
ikick0 ip0 0 pulse(0 0.5m 0.2n 10p 10p 100p)
ikick1 ip1 0 pulse(0 0.5m 0.2n 10p 10p 100p)
ikick2 ip2 0 pulse(0 0.5m 0.2n 10p 10p 100p)
ikick3 ip3 0 pulse(0 0.5m 0.2n 10p 10p 100p)
ikick4 ip4 0 pulse(0 0.5m 0.2n 10p 10p 100p)
ikick5 ip5 0 pulse(0 0.5m 0.2n 10p 10p 100p)

.control
set num_threads=1
tran {{step}} {{stop}} {{start}} {{step}}
set wr_singlescale
set wr_vecnames
wrdata sense.txt v(ip0) v(in0) v(qp0) v(qn0) v(ip1) v(in1) v(qp1) v(qn1) v(ip2) v(in2) v(qp2) v(qn2) v(ip3) v(in3) v(qp3) v(qn3) v(ip4) v(in4) v(qp4) v(qn4) v(ip5) v(in5) v(qp5) v(qn5)
echo "done sense"
quit
.endc
.end
