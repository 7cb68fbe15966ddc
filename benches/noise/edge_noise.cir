Edge pull-up noise {{name}}
.include "{{header}}"
.include "{{netlist}}"

* Supply
vsupply vdd 0 {{vdd}}

* Output pull-ups switched on, outputs held at half the supply, their currents sensed
{{devices}}

.control
set wr_singlescale
set wr_vecnames
{{steps}}
quit
.endc
.end
