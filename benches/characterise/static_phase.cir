Static phase {{name}}
.include "{{header}}"
.include "{{netlist}}"
{{parents}}

* Supply and controls
vsupply vdd 0 {{vdd}}
ren en vdd 1k
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
rchan chan 0 1k
rfcen fcen 0 1k
rfcclr fcclr 0 1k

* Ideal clock at N = 24 through a driver resistance
vclk clksrc 0 pulse(0 {{vdd}} {{delay}} {{edge}} {{edge}} {{width}} {{period}})
rclk clksrc dclk 100

* Reference through its source resistance, held low while the divided edge is found
.param refdelay=1u
vrefsrc refsrc 0 pulse(0 {{vdd}} {refdelay} {{ref_edge}} {{ref_edge}} {{ref_width}} {{ref_period}})
rref refsrc ref 50

* Divider, fcounter, detector, pump at code 16, filter and lock window as in the synthesizer
xbias en hold vsel0 vsel1 iref vbp vbn vset vdd 0 bias
xdivider dclk chan div vdd 0 divider
xfcounter dclk fcen fcclr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 vdd 0 fcounter
xpfd ref div up upb dn dnb vdd 0 pfd
xpump up upb dn dnb pumpout iref 0 0 0 0 vdd hold vset vdd 0 pump
vsense pumpout vtune 0
xfilter vtune c1 hold vset vdd 0 loop_filter
xlockwin ref div up dn lead_ref lead_div vdd 0 lockwin

* The hold switch sets vtune at vset before the pump takes over
vholdsrc holdsrc 0 pwl(0 {{vdd}} {{hold_end}} {{vdd}} {{hold_release}} 0)
rhold holdsrc hold 1k

* Varactor load at vmid and the loads on the oscillator's bias lines
cvaractor vtune 0 {{varactor}}
cvbp vbp 0 4p
cvbn vbn 0 0.5p

* Estimated wire and flag loads of the synthesizer
cw_dclk dclk 0 8f
cw_div div 0 4f
cw_ref ref 0 4f
cw_up up 0 2f
cw_upb upb 0 2f
cw_dn dn 0 2f
cw_dnb dnb 0 2f
cw_vtune vtune 0 8f
cw_iref iref 0 3f
cw_vset vset 0 3f
clead_ref lead_ref 0 5f
clead_div lead_div 0 5f

{{options}}
.save v(ref) v(div) i(vsense)
.tran {{step}} {{stop}} 0 {{max_step}}

.control
set wr_singlescale
set wr_vecnames
alterparam refdelay = {{refdelay}}
reset
run
{{measure}}
echo "done static phase"

* Quit here, or batch mode runs the transient again
quit
.endc
.end
