Tank and varactor bias noise {{name}}
.include "{{header}}"
.include "{{netlist}}"

{{core}}

* Supply
vsupply vdd 0 {{vdd}}

* Bias, enabled, for the buffer, its hold low as in the closed loop
ven ensrc 0 {{vdd}}
ren ensrc en 1k
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
rbiashold biashold 0 1k
xbias en biashold vsel0 vsel1 iref vbp vbn vsetbias vdd 0 bias

* Tank nodes held at the cycle's common mode, driven differentially for the admittance
vholdp tank_p 0 dc {{common}} ac 0.5
vholdn tank_n 0 dc {{common}} ac 0.5 180
hsensep sense sensemid vholdp 0.5
hsensen sensemid 0 vholdn -0.5

* Core without its tail and pair, coil, bank and buffer
xcore tank_p tank_n vtune vbp vdd 0 vco_core_passive
xcoil tank_p tank_n coil
xbank tank_p tank_n b0 b1 b2 b3 vdd 0 capbank
xbuffer tank_p tank_n lo_p lo_n dclk vbn vdd 0 lo_buffer
{{bits}}

* vtune held, since the loop sets its noise
vtune vtune 0 {{vtune}}

* Next stages and wire loads
clo_p lo_p 0 100f
clo_n lo_n 0 100f
cdclkload dclk 0 {{dclk_load}}
cw_tank_p tank_p 0 5f
cw_tank_n tank_n 0 5f
cw_dclk dclk 0 8f
cw_vbp vbp 0 6f
cw_vbn vbn 0 6f

* Mean of the varactor channels, whose noise against vtune tunes the oscillator
bchannel channel 0 v={{average}}

.control
set wr_singlescale
set wr_vecnames
op
ac lin 3 {{low}} {{high}}
let y = (i(vholdn) - i(vholdp)) / 2
wrdata tank_ac.txt y
noise v(sense) vholdp {{sweep}} 1
setplot noise1
wrdata tank_sense.txt onoise_spectrum
noise v(channel) vholdp {{sweep}} 1
setplot noise3
wrdata tank_varactor.txt onoise_spectrum
echo "done tank"
quit
.endc
.end
