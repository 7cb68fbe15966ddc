Pump output noise in lock {{name}}
.include "{{header}}"
.include "{{netlist}}"

* Supply
vsupply vdd 0 {{vdd}}

* Bias, its vset open as the held pump leaves it at DC
ven en 0 {{vdd}}
vsel0 vsel0 0 0
vsel1 vsel1 0 0
xbias en hold vsel0 vsel1 iref vbp vbn vsetbias vdd 0 bias

* Pump alone, out held at the lock vtune, its current sensed
xpump up upb dn dnb out iref t0 t1 t2 t3 t4 hold vset vdd 0 pump
vset vset 0 {{vmid}}
vout out 0 dc {{vmid}} ac 1
hsense sense 0 vout 1
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vhold hold 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0

.control
set wr_singlescale
set wr_vecnames
{{steps}}
quit
.endc
.end
