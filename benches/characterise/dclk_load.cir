Divider and fcounter clock input load {{name}}
.include "{{header}}"
.include "{{netlist}}"
{{parents}}
.options method=trap

* Supply
vsupply vdd 0 {{vdd}}

* Clock at N = 24 through a driver resistance
vclk clksrc 0 pulse(0 {{vdd}} {{delay}} {{edge}} {{edge}} {{width}} {{period}})
rclk clksrc dclk 100

* Divider and fcounter on dclk, the fcounter stopped
xdivider dclk chan div vdd 0 divider
xfcounter dclk fcen fcclr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 vdd 0 fcounter
rchan chan 0 1k
rfcen fcen 0 1k
rfcclr fcclr 0 1k
cw_div div 0 4f

.save i(vclk) v(dclk)

.control
set wr_singlescale
set wr_vecnames
tran {{step}} {{stop}} 0 {{step}}
wrdata dclk_load.txt i(vclk) v(dclk)
echo "done dclk_load"
quit
.endc
.end
