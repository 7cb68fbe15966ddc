4 GHz core tuning curve {{name}}
.include "{{header}}"
.include "{{netlist}}"
.include "{{coil}}"
.include "{{core}}"
.options method=trap klu

* Supply, the 0.9 V core on its own source for the core current
vsupply vdd 0 {{vdd}}
vsupplymid vddmid 0 {{vdd}}

* Tail bias from the bias cell, enabled, level select low
ren en vdd 1k
rhold hold vdd 1k
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
xbias {{bias_ports}} vbp vbn vsetbias vdd 0 bias
riref iref 0 73k
cw_vbp vbp 0 6f

* vtune points
vtune0 vt0 0 {{v0}}
vtune1 vt1 0 {{v1}}
vtune2 vt2 0 {{v2}}
vtune3 vt3 0 {{v3}}
vtune4 vt4 0 {{v4}}
vtune5 vt5 0 {{v5}}
vtune6 vt6 0 {{v6}}
vtune7 vt7 0 {{v7}}
vtune8 vt8 0 {{v8}}

* One core, coil and centring pair at each point
* The centring pair stands in for the bank at mid-range. Its two plates face opposite ways so that the
* bottom-plate load is equal on both sides once extraction adds it.
xcore0 p0 n0 vt0 vbp vdd 0 vco4_core
xcoil0 p0 n0 coil4
xfixed0a p0 n0 sky130_fd_pr__cap_mim_m3_1 w={{fixed_um}} l={{fixed_um}}
xfixed0b n0 p0 sky130_fd_pr__cap_mim_m3_1 w={{fixed_um}} l={{fixed_um}}
xcore1 p1 n1 vt1 vbp vdd 0 vco4_core
xcoil1 p1 n1 coil4
xfixed1a p1 n1 sky130_fd_pr__cap_mim_m3_1 w={{fixed_um}} l={{fixed_um}}
xfixed1b n1 p1 sky130_fd_pr__cap_mim_m3_1 w={{fixed_um}} l={{fixed_um}}
xcore2 p2 n2 vt2 vbp vdd 0 vco4_core
xcoil2 p2 n2 coil4
xfixed2a p2 n2 sky130_fd_pr__cap_mim_m3_1 w={{fixed_um}} l={{fixed_um}}
xfixed2b n2 p2 sky130_fd_pr__cap_mim_m3_1 w={{fixed_um}} l={{fixed_um}}
xcore3 p3 n3 vt3 vbp vdd 0 vco4_core
xcoil3 p3 n3 coil4
xfixed3a p3 n3 sky130_fd_pr__cap_mim_m3_1 w={{fixed_um}} l={{fixed_um}}
xfixed3b n3 p3 sky130_fd_pr__cap_mim_m3_1 w={{fixed_um}} l={{fixed_um}}
xcore4 p4 n4 vt4 vbp vddmid 0 vco4_core
xcoil4 p4 n4 coil4
xfixed4a p4 n4 sky130_fd_pr__cap_mim_m3_1 w={{fixed_um}} l={{fixed_um}}
xfixed4b n4 p4 sky130_fd_pr__cap_mim_m3_1 w={{fixed_um}} l={{fixed_um}}
xcore5 p5 n5 vt5 vbp vdd 0 vco4_core
xcoil5 p5 n5 coil4
xfixed5a p5 n5 sky130_fd_pr__cap_mim_m3_1 w={{fixed_um}} l={{fixed_um}}
xfixed5b n5 p5 sky130_fd_pr__cap_mim_m3_1 w={{fixed_um}} l={{fixed_um}}
xcore6 p6 n6 vt6 vbp vdd 0 vco4_core
xcoil6 p6 n6 coil4
xfixed6a p6 n6 sky130_fd_pr__cap_mim_m3_1 w={{fixed_um}} l={{fixed_um}}
xfixed6b n6 p6 sky130_fd_pr__cap_mim_m3_1 w={{fixed_um}} l={{fixed_um}}
xcore7 p7 n7 vt7 vbp vdd 0 vco4_core
xcoil7 p7 n7 coil4
xfixed7a p7 n7 sky130_fd_pr__cap_mim_m3_1 w={{fixed_um}} l={{fixed_um}}
xfixed7b n7 p7 sky130_fd_pr__cap_mim_m3_1 w={{fixed_um}} l={{fixed_um}}
xcore8 p8 n8 vt8 vbp vdd 0 vco4_core
xcoil8 p8 n8 coil4
xfixed8a p8 n8 sky130_fd_pr__cap_mim_m3_1 w={{fixed_um}} l={{fixed_um}}
xfixed8b n8 p8 sky130_fd_pr__cap_mim_m3_1 w={{fixed_um}} l={{fixed_um}}

* Start every tank from a small differential step
.ic v(p0)=0.8 v(n0)=0.6 v(p1)=0.8 v(n1)=0.6 v(p2)=0.8 v(n2)=0.6 v(p3)=0.8 v(n3)=0.6 v(p4)=0.8 v(n4)=0.6
+ v(p5)=0.8 v(n5)=0.6 v(p6)=0.8 v(n6)=0.6 v(p7)=0.8 v(n7)=0.6 v(p8)=0.8 v(n8)=0.6

.control
set num_threads=1
tran {{step}} {{stop}} {{start}} {{step}}
set wr_singlescale
set wr_vecnames
wrdata tune.txt v(p0) v(n0) v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(p4) v(n4) v(p5) v(n5) v(p6) v(n6) v(p7) v(n7) v(p8) v(n8)
let core_ma = -mean(i(vsupplymid))*1e3
print core_ma
echo "done tune"
quit
.endc
.end
