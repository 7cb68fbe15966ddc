Oscillator small-signal loop gain {{name}}
.include "{{header}}"
.include "{{netlist}}"

* Supply, bias and vtune at vmid, band {{band}}
vsupply vdd 0 {{vdd}}
ren en vdd 1k
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
xbias en vsel0 vsel1 iref vbp vbn vsetbias vdd 0 bias
vtune vtune 0 {{vmid}}
vbit0 b0 0 {{b0}}
vbit1 b1 0 {{b1}}
vbit2 b2 0 {{b2}}
vbit3 b3 0 {{b3}}
cw_vbp vbp 0 6f
cw_vbn vbn 0 6f
cw_iref iref 0 3f
riref iref 0 73k

* Whole oscillator with the fixture's loads, for the operating point
xcore outp outn vtune vbp vdd 0 vco_core
xcoil outp outn coil
xbank outp outn b0 b1 b2 b3 vdd 0 capbank
xbuffer outp outn lo_p lo_n dclk vbn vdd 0 lo_buffer
cw_tank_p outp 0 10f
cw_tank_n outn 0 10f
clo_p lo_p 0 100f
clo_n lo_n 0 100f
cdclkload dclk 0 {{dclk_load}}
cw_dclk dclk 0 8f

* Core alone and tank alone, driven differentially at that point
vcorep corep 0 dc 0.6 ac 0.5
vcoren coren 0 dc 0.6 ac 0.5 180
xcorecopy corep coren vtune vbp vdd 0 vco_core
vtankp tankp 0 dc 0.6 ac 0.5
vtankn tankn 0 dc 0.6 ac 0.5 180
xcoilcopy tankp tankn coil
xbankcopy tankp tankn b0 b1 b2 b3 vdd 0 capbank
xbuffercopy tankp tankn lo_pcopy lo_ncopy dclkcopy vbn vdd 0 lo_buffer
cw_tank_pcopy tankp 0 10f
cw_tank_ncopy tankn 0 10f
clo_pcopy lo_pcopy 0 100f
clo_ncopy lo_ncopy 0 100f
cdclkloadcopy dclkcopy 0 {{dclk_load}}
cw_dclkcopy dclkcopy 0 8f

.control
op
let common = v(outp)
alter vcorep dc=$&common
alter vcoren dc=$&common
alter vtankp dc=$&common
alter vtankn dc=$&common
ac lin 281 1.2e9 2.6e9
let ycore = -(i(vcorep) - i(vcoren))/2
let ytank = -(i(vtankp) - i(vtankn))/2
let susceptance = imag(ycore + ytank)
let gcore = real(ycore)
let gtank = real(ytank)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt susceptance gcore gtank
echo "done loop_gain"
quit
.endc
.end
