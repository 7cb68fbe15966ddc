Precharge switch off with hold low
.include ../../ip/loop_filter.spice
.param vdd=1.8

* Supply, hold low and vset at vmid
vdd vdd 0 {vdd}
vhold hold 0 0
vset vset 0 {vdd/2}

* C1 driven where a drift can leave it, vtune with it so R carries nothing
xfilter vtune c1 hold vset vdd 0 loop_filter
vc1 c1 0 {vdd/2}
vshort vtune c1 0

.control
set num_threads=1
let supply = 1.8
let low = supply/2 - 0.5
let high = supply/2 + 0.5
echo "precharge off: current from C1 into the open switch at vmid, and 0.5 V below and above"
op
let leak_mid_pa = -i(vc1)*1e12
print leak_mid_pa
alter vc1 dc=$&low
op
let leak_low_pa = -i(vc1)*1e12
print leak_low_pa
alter vc1 dc=$&high
op
let leak_high_pa = -i(vc1)*1e12
print leak_high_pa
.endc
.end
