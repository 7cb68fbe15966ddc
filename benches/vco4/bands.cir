4 GHz bank's end bands {{name}}
.include "{{header}}"
.include "{{netlist}}"
.include "{{coil}}"
.include "{{core}}"
.include "{{bank}}"
.options method=trap klu

* Supply
vsupply vdd 0 {{vdd}}
vlow low 0 0

* Tail bias from the bias cell, enabled, level select low
ren en vdd 1k
rhold hold vdd 1k
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
xbias {{bias_ports}} vbp vbn vsetbias vdd 0 bias
riref iref 0 73k
cw_vbp vbp 0 6f

* Window ends and vmid
vwindowlow vwl 0 {{window_low}}
vwindowmid vwm 0 {{vmid}}
vwindowhigh vwh 0 {{window_high}}

* Band 0 (every bit low) and band 15 (every bit high) at each vtune
xcore0 p0 n0 vwl vbp vdd 0 vco4_core
xcoil0 p0 n0 coil4
xbank0 p0 n0 low low low low vdd 0 capbank4
xcore1 p1 n1 vwm vbp vdd 0 vco4_core
xcoil1 p1 n1 coil4
xbank1 p1 n1 low low low low vdd 0 capbank4
xcore2 p2 n2 vwh vbp vdd 0 vco4_core
xcoil2 p2 n2 coil4
xbank2 p2 n2 low low low low vdd 0 capbank4
xcore3 p3 n3 vwl vbp vdd 0 vco4_core
xcoil3 p3 n3 coil4
xbank3 p3 n3 vdd vdd vdd vdd vdd 0 capbank4
xcore4 p4 n4 vwm vbp vdd 0 vco4_core
xcoil4 p4 n4 coil4
xbank4 p4 n4 vdd vdd vdd vdd vdd 0 capbank4
xcore5 p5 n5 vwh vbp vdd 0 vco4_core
xcoil5 p5 n5 coil4
xbank5 p5 n5 vdd vdd vdd vdd vdd 0 capbank4

* Start every tank from a small differential step
.ic v(p0)=0.8 v(n0)=0.6 v(p1)=0.8 v(n1)=0.6 v(p2)=0.8 v(n2)=0.6
+ v(p3)=0.8 v(n3)=0.6 v(p4)=0.8 v(n4)=0.6 v(p5)=0.8 v(n5)=0.6

.control
set num_threads=1
tran {{step}} {{stop}} {{start}} {{step}}
set wr_singlescale
set wr_vecnames
wrdata bands.txt v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(p4) v(n4) v(p5) v(n5)
echo "done bands"
quit
.endc
.end
