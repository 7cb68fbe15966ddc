Varactor gate switch {{name}}
.include "{{header}}"
.include "{{netlist}}"
.include "{{switch}}"
.options method=trap

* Supply and the parking level
vsupply vdd 0 {{vdd}}
vmid vmid 0 {{vmid}}
vtune vtune 0 dc {{vmid}} ac 1

* Joined switch, its gate held 1 mV above vtune
xon vtune gateon vmid vdd vdd 0 varactor_switch
efollow follow 0 vtune 0 1
voffset gateon follow dc 1m

* Idle switch, its gate parked and loaded by the varactors
vmeter vtune tuneoff dc 0
xoff tuneoff gateoff vmid 0 vdd 0 varactor_switch
cvaractor gateoff 0 {{varactor}}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vtune {{low}} {{high}} {{level_step}}
wrdata dc.txt i(voffset) i(vmeter) v(gateoff)
{{ac_runs}}
echo "done switch"
quit
.endc
.end
