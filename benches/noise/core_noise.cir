Oscillator core noise at the cycle's bias points {{name}}
.include "{{header}}"
.include "{{netlist}}"

* Supply
vsupply vdd 0 {{vdd}}

* Tank nodes held at the cycle's voltages, the differential current sensed as (ip - in) / 2
vholdp p 0 0
vholdn n 0 0
hsensep sense sensemid vholdp 0.5
hsensen sensemid 0 vholdn -0.5

* Tail node and tail gate set at DC through large inductors, so that they float at the noise frequencies
vtopdc topforce 0 0
ltop topforce top 1e6
vbpdc bpforce 0 0
lvbp bpforce vbp 1e6

* Bias cell on the tail gate, enabled, its hold low as in the closed loop, so the tail gate filter is in
ven ensrc 0 {{vdd}}
ren ensrc en 1k
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
rbiashold biashold 0 1k
xbias en biashold vsel0 vsel1 iref vbp vbn vsetbias vdd 0 bias
cw_vbp vbp 0 6f
cw_vbn vbn 0 6f
cw_iref iref 0 3f

* Tail current step that gives the sign with which the tail reaches the tank
itailac vdd top dc 0 ac 1

* Tail and cross-coupled pairs of the core
{{devices}}

.control
set wr_singlescale
set wr_vecnames
{{steps}}
quit
.endc
.end
