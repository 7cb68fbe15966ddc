Loop filter noise current into vtune {{name}}
.include "{{header}}"
.include "{{netlist}}"

* Filter with vtune held, its current sensed
xfilter vtune c1 0 vset vdd 0 loop_filter

* Precharge switch off, as in the closed loop
vsupply vdd 0 {{vdd}}
vset vset 0 {{vmid}}
vtune vtune 0 dc {{vmid}} ac 1
hsense sense 0 vtune 1

.control
set wr_singlescale
set wr_vecnames
noise v(sense) vtune {{sweep}} 1
setplot noise1
wrdata filter_noise.txt onoise_spectrum
echo "done filter"
quit
.endc
.end
