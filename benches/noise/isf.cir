Oscillator impulse sensitivity {{name}}
.include "{{header}}"
.include "{{netlist}}"
.options method=trap klu

* Supply
vsupply vdd 0 {{vdd}}

* Bias, enabled, with its own vset unused
ven ensrc 0 {{vdd}}
ren ensrc en 1k
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
xbias en hold vsel0 vsel1 iref vbp vbn vsetbias vdd 0 bias

* Tank, bank and buffer
xcore tank_p tank_n vtune vbp vdd 0 vco_core
xcoil tank_p tank_n coil
xbank tank_p tank_n b0 b1 b2 b3 vdd 0 capbank
xbuffer tank_p tank_n lo_p lo_n dclk vbn vdd 0 lo_buffer

* vtune held through the pump's hold switch at the level that gives the channel, with the filter on the node
vset vset 0 {{vset}}
xpump up upb dn dnb vtune iref t0 t1 t2 t3 t4 hold vset vdd 0 pump
xfilter vtune c1 hold vset vdd 0 loop_filter

* Pump held at code 16, controls through a driver resistance
rup up 0 1k
rupb upb vdd 1k
rdn dn 0 1k
rdnb dnb vdd 1k
rhold hold vdd 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 vdd 1k

* Band bits through a driver resistance
{{bits}}

* Next stages: LO loads, and the divider and fcounter clock input as measured at this corner
clo_p lo_p 0 100f
clo_n lo_n 0 100f
cdclkload dclk 0 {{dclk_load}}

* Estimated wire loads of the synthesizer
cw_tank_p tank_p 0 5f
cw_tank_n tank_n 0 5f
cw_vtune vtune 0 8f
cw_dclk dclk 0 8f
cw_vbp vbp 0 6f
cw_vbn vbn 0 6f
cw_iref iref 0 3f
cw_vset vsetbias 0 3f

* Bias presets
{{bias}}

* Start with a short differential current kick, which leaves the tank common mode alone
ikick tank_n tank_p pulse(0 5m 0 10p 10p 80p 1)

* Small differential charge kicks spread over the cycle phase, each followed by cycles in which the amplitude settles
iisf tank_n tank_p pwl({{kicks}})

.save v(tank_p) v(tank_n) v(vtune) v(vbp) v(xcore.top)

.control
set wr_singlescale
set wr_vecnames
{{presets}}
tran {{step}} {{stop}} {{save_from}} {{step}}
wrdata isf.txt v(tank_p) v(tank_n) v(vtune) v(vbp) v(xcore.top)
echo "done isf"
quit
.endc
.end
