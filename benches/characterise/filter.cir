Loop filter admittance {{name}}
.include "{{header}}"
.include "{{netlist}}"

* Filter driven at vmid
vdrive vtune 0 dc {{vmid}} ac 1
xfilter vtune c1 0 vset vdd 0 loop_filter

* Precharge switch off, as in the closed loop
vsupply vdd 0 {{vdd}}
vset vset 0 {{vmid}}

.control
set wr_singlescale
set wr_vecnames
ac dec 20 {{fstart}} {{fstop}}
wrdata filter.txt i(vdrive)
echo "done filter"
quit
.endc
.end
