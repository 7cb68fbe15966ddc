Pump currents, held network and vset levels {{name}}
.include "{{header}}"
.include "{{netlist}}"

* Supply
vsupply vdd 0 {{vdd}}

* Bias, its vset on the pump's hold switch as in the synthesizer
ven en 0 {{vdd}}
vsel0 vsel0 0 0
vsel1 vsel1 0 0
xbias en hold vsel0 vsel1 iref vbp vbn vset vdd 0 bias

* Pump, out held by a source
* The hold resistance is read through the ladder's tap, since C1 settles through both once the pump is held.
* vpump senses the pump's own output capacitance, without the filter's share, which the filter part reads.
xpump up upb dn dnb pumpout iref t0 t1 t2 t3 t4 hold vset vdd 0 pump
vpump out pumpout 0
vout out 0 dc {{vmid}} ac 1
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

* Filter, C1 held by a source
* The precharge switch joins C1 to the same vset node as the hold switch, so the held network is read as a
* whole from the currents of both sources.
xfilter out c1 hold vset vdd 0 loop_filter
vc1 c1 0 {{vmid}}

.control
{{steps}}
quit
.endc
.end
