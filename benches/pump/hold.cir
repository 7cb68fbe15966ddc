Hold switch and level select settling
.include ../../ip/pump.spice
.include ../../ip/loop_filter.spice
.include ../../ip/bias.spice
.param vdd=1.8

* Supply and controls
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsel0src sel0src 0 pwl(0 0 4u 0 4.001u {vdd} 8u {vdd} 8.001u 0)
rsel0 sel0src vsel0 1k
vsel1src sel1src 0 pwl(0 0 8u 0 8.001u {vdd})
rsel1 sel1src vsel1 1k
vhold hold 0 {vdd}
vlow low 0 0
vcode code 0 {vdd}

* Bias, pump held and filter starting from 0 V
xbias en hold vsel0 vsel1 iref vbp vbn vset vdd 0 bias
xpump low vdd low vdd vtune iref low low low low code hold vset vdd 0 pump
xfilter vtune c1 hold vset vdd 0 loop_filter
cvaractor vtune 0 0.5p
.ic v(c1)=0

.options method=trap
.tran 1n 12u 0 5n

.control
run
echo "hold: vset and vtune at the end of each level, and the C1 voltage"
meas tran mid_vset find v(vset) at=3.99u
meas tran mid_vtune find v(vtune) at=3.99u
meas tran mid_c1 find v(c1) at=3.99u
meas tran low_vset find v(vset) at=7.99u
meas tran low_c1 find v(c1) at=7.99u
meas tran high_vset find v(vset) at=11.99u
meas tran high_c1 find v(c1) at=11.99u
* Precharge of C1 from 0 V to 10 mV of its settled vmid level, since vset itself sags while C1 charges
let c1_error = mid_c1 - v(c1)
meas tran start_settle_s when c1_error=10m fall=1
* Settling of C1 to 2 mV of the new level after the low-to-high step
meas tran high_settle_s when v(c1)=v(vset)-2m cross=last
.endc
.end
