Oscillator fixture {{name}}
.include "{{header}}"
.include "{{netlist}}"
.options method=trap klu

* Supply
vsupply vdd 0 {{supply}}

* Bias, enabled, its level select through a driver resistance
ven ensrc 0 {{vdd}}
ren ensrc en 1k
vsel0 selsrc0 0 0
rvsel0 selsrc0 vsel0 1k
vsel1 selsrc1 0 0
rvsel1 selsrc1 vsel1 1k
* The bias hold is high, as in the band search and the self-test, unless a run lowers it to put the tail gate
* filter in.
vbiashold biasholdsrc 0 {{vdd}}
rbiashold biasholdsrc biashold 1k
xbias en biashold vsel0 vsel1 iref vbp vbn vsetbias vdd 0 bias

* Tank, bank and buffer
xcore tank_p tank_n varactor vbp vdd 0 vco_core
xcoil tank_p tank_n coil
xbank tank_p tank_n b0 b1 b2 b3 vdd 0 capbank
xbuffer tank_p tank_n lo_p lo_n dclk vbn vdd 0 lo_buffer

* vtune driven as the loop and the self-test drive it, from vset through the held pump with the filter on the node
xpump up upb dn dnb vtune iref t0 t1 t2 t3 t4 hold vset vdd 0 pump
xfilter vtune c1 hold vset vdd 0 loop_filter
vvaractor vtune varactor 0

* vset from the bias cell's ladder, or from a source behind the tap's impedance and a copy of its decoupling
* The ladder has taps at vlo, vmid and vhi alone, so the window's ends and the load steps come from the source.
* Each run opens one path with the two link resistors, and a deck that sets neither takes the source.
rsetladder vsetbias vset 1e12
vsetlevel vsetmid 0 {{vmid}}
vsetramp vsetsrc vsetmid {{ramp}}
rsettap vsetsrc vsetcopy {{tap_ohm}}
xcsetcopy1 vsetcopy 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; as xcset1 of the bias cell
xcsetcopy2 vsetcopy 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; as xcset2 of the bias cell
rsetcopy vsetcopy vset 1e-3

* Low-frequency pin on vset
* Once held for microseconds C1 carries no current and vset sits at its level, but a 30 ns run still carries the
* start-up charge and C1's current through the tap, tens of mV. A source at the held level pins vset through 1 uH,
* damped by 450 Ohm, which holds it below a few MHz and leaves the tap and its 2 pF to face the switch at 2f0.
vsetpin vsetpinsrc 0 {{vmid}}
lsetpin vsetpinsrc vsetpinmid 1u
rsetpin vsetpinmid vset 450

* Pump held at code 16, controls through a driver resistance
rup up 0 1k
rupb upb vdd 1k
rdn dn 0 1k
rdnb dnb vdd 1k
rhold hold vdd 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 vdd 1k

* Band bits through a driver resistance
vbit0 bitsrc0 0 0
rbit0 bitsrc0 b0 1k
vbit1 bitsrc1 0 0
rbit1 bitsrc1 b1 1k
vbit2 bitsrc2 0 0
rbit2 bitsrc2 b2 1k
vbit3 bitsrc3 0 0
rbit3 bitsrc3 b3 1k

* Next stages: LO loads, and the divider and fcounter clock input as measured at this corner
clo_p lo_p 0 100f
clo_n lo_n 0 100f
cdclkload dclk 0 {{dclk_load}}

* Estimated wire loads of the synthesizer
cw_tank_p tank_p 0 5f
cw_tank_n tank_n 0 5f
cw_vtune vtune 0 8f
cw_dclk dclk 0 8f
cw_vbp vbp 0 6f
cw_vbn vbn 0 6f
cw_iref iref 0 3f
cw_vset vsetbias 0 3f

* Varactor charge, 1 V per pC
fcharge 0 charge vvaractor 1
ccharge charge 0 1p
rcharge charge 0 1e12

* Bias presets
{{bias}}

* Start with a short differential current kick, which leaves the tank common mode alone
ikick tank_n tank_p pulse(0 5m 0 10p 10p 80p 1)

.save v(tank_p) v(tank_n) v(vtune) v(vset) v(charge) {{bias_save}}

.control
set wr_singlescale
set wr_vecnames
{{runs}}
quit
.endc
.end
