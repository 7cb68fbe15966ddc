4 GHz core small-signal loop gain {{name}}
.include "{{header}}"
.include "{{netlist}}"
.include "{{coil}}"
.include "{{core}}"

* Supply, bias and vtune at vmid
vsupply vdd 0 {{vdd}}
ren en vdd 1k
rhold hold vdd 1k
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
xbias {{bias_ports}} vbp vbn vsetbias vdd 0 bias
riref iref 0 73k
cw_vbp vbp 0 6f
vtune vtune 0 {{vmid}}

* Whole oscillator for the operating point
xcore outp outn vtune vbp vdd 0 vco4_core
xcoil outp outn coil4
xfixeda outp outn sky130_fd_pr__cap_mim_m3_1 w={{fixed_um}} l={{fixed_um}}
xfixedb outn outp sky130_fd_pr__cap_mim_m3_1 w={{fixed_um}} l={{fixed_um}}

* Core alone, driven differentially at the tank's common mode
vcorep corep 0 dc 0.6 ac 0.5
vcoren coren 0 dc 0.6 ac 0.5 180
xcorecopy corep coren vtune vbp vdd 0 vco4_core

* Core with its tail and pair off, which leaves the varactor segments and their legs
* The tank nodes sit at 0 V so that neither half of the pair conducts, while the plates keep the varactor
* channels at their own bias.
voffp offp 0 dc 0 ac 0.5
voffn offn 0 dc 0 ac 0.5 180
xcoreoff offp offn vtune vdd vdd 0 vco4_core

* Coil and centring pair alone
vtankp tankp 0 dc 0.6 ac 0.5
vtankn tankn 0 dc 0.6 ac 0.5 180
xcoilcopy tankp tankn coil4
xfixedcopya tankp tankn sky130_fd_pr__cap_mim_m3_1 w={{fixed_um}} l={{fixed_um}}
xfixedcopyb tankn tankp sky130_fd_pr__cap_mim_m3_1 w={{fixed_um}} l={{fixed_um}}

.control
set num_threads=1

* Drive the copies at the oscillator's own common mode
op
let common = v(outp)
alter vcorep dc=$&common
alter vcoren dc=$&common
alter vtankp dc=$&common
alter vtankn dc=$&common

* Sweep through the resonance
ac lin 301 3.0e9 5.0e9
let ycore = -(i(vcorep) - i(vcoren))/2
let yoff = -(i(voffp) - i(voffn))/2
let ytank = -(i(vtankp) - i(vtankn))/2
let susceptance = imag(ycore + ytank)
let gpair = real(ycore) - real(yoff)
let gloss = real(ytank) + real(yoff)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt susceptance gpair gloss
echo "done loop_gain"
quit
.endc
.end
