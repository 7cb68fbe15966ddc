Loop at N = {{modulus}}
.include "{{header}}"
.include "{{netlist}}"
{{parents}}

* Supply
vdd vdd 0 {vdd}

* Reference through its source resistance
vsource source 0 pwl(
{{reference}}
+ )
rsource source ref 50

* Control pins
rchan chan {{chan}} 1k
rb0 b0 {{b0}} 1k
rb1 b1 {{b1}} 1k
rb2 b2 {{b2}} 1k
rb3 b3 {{b3}} 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 vdd 1k
rhold hold 0 1k
ren en vdd 1k
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
rfcen fc_en 0 1k
rfcclr fc_clr 0 1k

* Synthesizer, coil and output loads
* Keep one group of ports a line, in the order of the synth subcircuit.
xsynth ref chan b0 b1 b2 b3 t0 t1 t2 t3 t4 hold en vsel0 vsel1 fc_en fc_clr
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13
+ tank_p tank_n lo_p lo_n div vtune
+ lead_ref lead_div vt_hi vt_lo
+ vdd 0 synth
xcoil tank_p tank_n coil
clo_p lo_p 0 100f
clo_n lo_n 0 100f
clead_ref lead_ref 0 2f
clead_div lead_div 0 2f
cvt_hi vt_hi 0 2f
cvt_lo vt_lo 0 2f

* Start the tank with a short differential current kick, which leaves its common mode alone
ikick tank_n tank_p pulse(0 5m 0 10p 10p 80p 1)

* Preset tuning voltage, filter, PFD and divider
* vtune starts below C1 by the lift that the varactors give it as the oscillation builds.
.ic v(vtune)={{vtune}} v(xsynth.c1)={{vtune_c1}}
{{start}}

* Fixed 10 ps step. The static phase bench's trtol=1 and chgtol=1e-16 would remove about -10 ps of false charge
* from the 2f0 ripple at the pump output, but make the 500 ns loops about five times as long.
.options method=trap klu
.save {{saves}} i(vdd)
.tran {{sample}} {{stop}} 0 10p
{{measures}}

.control
run
{{derived}}
linearize {{waves}}
set wr_singlescale
set wr_vecnames
wrdata {{wave}} {{waves}}

* Quit here, or batch mode runs the whole transient again
quit
.endc
.end
