Divider delay {{name}}
.include "{{header}}"
.include "{{netlist}}"
{{parents}}
.options method=trap

* Supply
vsupply vdd 0 {{vdd}}

* Clock at N = 24 through a driver resistance
vclk clksrc 0 pulse(0 {{vdd}} {{delay}} {{edge}} {{edge}} {{width}} {{period}})
rclk clksrc dclk 100

* Divider and fcounter on dclk, the divider loaded by the PFD
xdivider dclk chan div vdd 0 divider
xfcounter dclk fcen fcclr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 vdd 0 fcounter
rchan chan 0 1k
rfcen fcen 0 1k
rfcclr fcclr 0 1k
rref ref 0 1k
xpfd ref div up upb dn dnb vdd 0 pfd

* Estimated wire loads of the synthesizer
cw_dclk dclk 0 8f
cw_div div 0 4f
cw_ref ref 0 4f
cw_up up 0 2f
cw_upb upb 0 2f
cw_dn dn 0 2f
cw_dnb dnb 0 2f

.save v(dclk) v(div)

.control
set wr_singlescale
set wr_vecnames
tran {{step}} {{stop}} 0 {{step}}
wrdata divider.txt v(dclk) v(div)
echo "done divider"
quit
.endc
.end
