Bias currents and levels
.include ../../ip/bias.spice
.include ../../ip/pump.spice
.param vdd=1.8

* Supply and controls
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsel0 vsel0 0 0
vsel1 vsel1 0 0

* Bias loaded by the pump reference and by one unit of each consumer
xbias en vsel0 vsel1 iref vbp vbn vset vdd 0 bias
xpump 0 vdd 0 vdd vset iref 0 0 0 0 vdd 0 vset vdd 0 pump
vmeasp vdd vbpunit 0
xvbpunit tailp vbp vbpunit vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=1.45 as=1.74 pd=21.16 ps=26.45
vtailp tailp 0 0.9
xvbnunit vbnunit vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmeasn vdd vbnunit 0

.control
op
let iref_ua = -i(vdd) * 0
echo "bias: enabled, vsel 00"
let supply_ua = -i(vdd) * 1e6
let vbp_unit_ua = i(vmeasp) * 1e6
let vbn_unit_ua = i(vmeasn) * 1e6
print v(vset) v(vbp) v(vbn) v(xbias.vref) v(xbias.sense) supply_ua vbp_unit_ua vbn_unit_ua
print @m.xbias.xmirefout.msky130_fd_pr__pfet_01v8[id]
alter vsel0 dc = 1.8
op
echo "bias: vsel 01"
print v(vset)
alter vsel0 dc = 0
alter vsel1 dc = 1.8
op
echo "bias: vsel 10"
print v(vset)
alter ven dc = 0
op
echo "bias: disabled"
let supply_ua = -i(vdd) * 1e6
print v(vbp) v(vbn) supply_ua
.endc
.end
