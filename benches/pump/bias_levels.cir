Bias currents and levels
.include ../../ip/bias.spice
.include ../../ip/pump.spice
.param vdd=1.8
.csparam supply={vdd}

* Supply and controls
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsel0 vsel0 0 0
vsel1 vsel1 0 0

* Bias loaded by the pump at code 16 and by one unit of each consumer
xbias en 0 vsel0 vsel1 irefbias vbp vbn vset vdd 0 bias
vmeasref irefbias iref 0
xpump 0 vdd 0 vdd vset iref 0 0 0 0 vdd 0 vset vdd 0 pump
vmeasp vdd vbpunit 0
xvbpunit tailp vbp vbpunit vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=1.45 as=1.74 pd=21.16 ps=26.45
vtailp tailp 0 0.9
xvbnunit vbnunit vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmeasn vdd vbnunit 0

.control
set num_threads=1

* Enabled, vset at vmid
echo "bias: enabled, vsel 00"
op
let iref_ua = i(vmeasref) * 1e6
let vbp_unit_ua = i(vmeasp) * 1e6
let vbn_unit_ua = i(vmeasn) * 1e6
let supply_ua = -i(vdd) * 1e6
let vref_v = v(xbias.vref)
let vset_mid_v = v(vset)
let vmid_error_mv = (v(vset) - supply / 2) * 1e3
print iref_ua vbp_unit_ua vbn_unit_ua supply_ua vref_v vset_mid_v vmid_error_mv

* Each op makes a new plot, so vmid is carried as a variable
set level_mid = "$&vset_mid_v"

* Lower and upper trim levels
echo "bias: vsel 01"
alter vsel0 dc = $&supply
op
let vset_lo_v = v(vset)
let vlo_step_mv = ($level_mid - vset_lo_v) * 1e3
print vset_lo_v vlo_step_mv
echo "bias: vsel 10"
alter vsel0 dc = 0
alter vsel1 dc = $&supply
op
let vset_hi_v = v(vset)
let vhi_step_mv = (vset_hi_v - $level_mid) * 1e3
print vset_hi_v vhi_step_mv

* Disabled
echo "bias: disabled"
alter vsel1 dc = 0
alter ven dc = 0
op
let off_supply_ua = -i(vdd) * 1e6
print off_supply_ua
quit
.endc
.end
