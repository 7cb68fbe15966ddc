Oscillator small-signal loop gain in band 15
.include ../../ip/coil.spice
.include ../../ip/vco_core.spice
.include ../../ip/capbank.spice
.include ../../ip/lo_buffer.spice
.include ../../ip/bias.spice
.param vdd=1.8

* Supply, bias held as at start-up, and vtune at vmid, band 15
vsupply vdd 0 {vdd}
ren en vdd 1k
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
rhold hold vdd 1k
xbias en hold vsel0 vsel1 iref vbp vbn vsetbias vdd 0 bias
vtune vtune 0 {vdd/2}
vbit0 b0 0 {vdd}
vbit1 b1 0 {vdd}
vbit2 b2 0 {vdd}
vbit3 b3 0 {vdd}
cw_vbp vbp 0 6f
cw_vbn vbn 0 6f
cw_iref iref 0 3f
riref iref 0 73k

* Whole oscillator for the operating point
* The divider's and fcounter's clock inputs load dclk with about 21 fF (characterisation at tt). They stand
* here as a capacitor, since the dynamic divider has no DC operating point of its own.
xcore outp outn vtune vbp vdd 0 vco_core
xcoil outp outn coil
xbank outp outn b0 b1 b2 b3 vdd 0 capbank
xbuffer outp outn lo_p lo_n dclk vbn vdd 0 lo_buffer
cw_tank_p outp 0 5f
cw_tank_n outn 0 5f
clo_p lo_p 0 100f
clo_n lo_n 0 100f
cw_dclk dclk 0 8f
cdclkload dclk 0 22f

* Core alone, driven differentially at the tank's common mode
vcorep corep 0 dc 0.6 ac 0.5
vcoren coren 0 dc 0.6 ac 0.5 180
xcorecopy corep coren vtune vbp vdd 0 vco_core

* Core with its tail and pair off, which leaves the varactor segments and their legs
* The tank nodes sit at 0 V so that neither half of the pair conducts, while the plates keep the varactor
* channels at their own bias.
voffp offp 0 dc 0 ac 0.5
voffn offn 0 dc 0 ac 0.5 180
xcoreoff offp offn vtune vdd vdd 0 vco_core

* Coil, bank and buffer alone, with the buffer's loads
vtankp tankp 0 dc 0.6 ac 0.5
vtankn tankn 0 dc 0.6 ac 0.5 180
xcoilcopy tankp tankn coil
xbankcopy tankp tankn b0 b1 b2 b3 vdd 0 capbank
xbuffercopy tankp tankn lo_pcopy lo_ncopy dclkcopy vbn vdd 0 lo_buffer
cw_tank_pcopy tankp 0 5f
cw_tank_ncopy tankn 0 5f
clo_pcopy lo_pcopy 0 100f
clo_ncopy lo_ncopy 0 100f
cw_dclkcopy dclkcopy 0 8f
cdclkloadcopy dclkcopy 0 22f

.control
set num_threads=1

* Drive the copies at the oscillator's own common mode
op
let common = v(outp)
alter vcorep dc=$&common
alter vcoren dc=$&common
alter vtankp dc=$&common
alter vtankn dc=$&common

* Sweep through the band's resonance
ac lin 281 1.2e9 2.6e9
let ycore = -(i(vcorep) - i(vcoren))/2
let yoff = -(i(voffp) - i(voffn))/2
let ytank = -(i(vtankp) - i(vtankn))/2
let susceptance = imag(ycore + ytank)
let gpair = real(ycore) - real(yoff)
let gloss = real(ytank) + real(yoff)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt susceptance gpair gloss
quit
.endc
.end
