Detector, pump and filter in lock
.include "{{header}}"
.include "{{netlist}}"
.param offset=0

* Supply and controls
vdd vdd 0 {{vdd}}
ven ensrc 0 {{vdd}}
ren ensrc en 1k
vsel sel 0 0
vholdsrc holdsrc 0 pwl(0 {{vdd}} 20n {{vdd}} 20.1n 0)
rhold holdsrc hold 1k

* Trim code through a driver resistance
vt0 t0src 0 {{t0}}
rt0 t0src t0 1k
vt1 t1src 0 {{t1}}
rt1 t1src t1 1k
vt2 t2src 0 {{t2}}
rt2 t2src t2 1k
vt3 t3src 0 {{t3}}
rt3 t3src t3 1k
vt4 t4src 0 {{t4}}
rt4 t4src t4 1k

* Lock vtune, held until the loop is closed
vlevel levelsrc 0 {{level}}
rlevel levelsrc level 1k

* Clocks through 100 Ohm, the divider edge late by offset
vrefsrc refsrc 0 pulse(0 {{vdd}} 22.5n 60p 60p 6.19n 12.5n)
rref refsrc ref 100
vdivsrc divsrc 0 pulse(0 {{vdd}} {22.5n+offset} 60p 60p 6.19n 12.5n)
rdiv divsrc div 100

* Wire loads
cref ref 0 5f
cdiv div 0 5f
cup up 0 3f
cupb upb 0 3f
cdn dn 0 3f
cdnb dnb 0 3f
cvset vset 0 20f

* Bias, detector, pump and filter
xbias en hold sel sel iref vbp vbn vset vdd 0 bias
xpfd ref div up upb dn dnb vdd 0 pfd
xpump up upb dn dnb pumpout iref t0 t1 t2 t3 t4 hold level vdd 0 pump
vsense pumpout vtune 0
xfilter vtune c1 hold level vdd 0 loop_filter

* Varactor load measured at the lock vtune, and the oscillator's bias loads
cvaractor vtune 0 {{load}}
cvbp vbp 0 4p
cvbn vbn 0 0.5p

.options method=trap klu
.save v(vtune) i(vsense)

.control
set wr_singlescale
set wr_vecnames
let low = -20e-12
let high = 20e-12

* Net pump charge per cycle at two offsets
echo "spur: offset -20 ps"
alterparam offset = $&low
reset
tran 2p {{search_stop}} 0 10p
meas tran charge_low integ i(vsense) from={{search_from}} to={{search_stop}}
set qlow = $&charge_low
echo "spur: offset +20 ps"
alterparam offset = $&high
reset
tran 2p {{search_stop}} 0 10p
meas tran charge_high integ i(vsense) from={{search_from}} to={{search_stop}}
set qhigh = $&charge_high

* Zero crossing, then one secant step from it
* Keep each result in a variable, since a vector lives only in the plot of its own run
let slope = ($qhigh - $qlow) / (high - low)
set slopeall = $&slope
let first = low - $qlow / slope
set offsetfirst = $&first
echo "spur: refining at the zero crossing"
alterparam offset = $offsetfirst
reset
tran 2p {{search_stop}} 0 10p
meas tran charge_first integ i(vsense) from={{search_from}} to={{search_stop}}
let zero = $offsetfirst - charge_first / $slopeall
set offsetzero = $&zero

* Lock run at the static offset
echo "spur: lock run"
alterparam offset = $offsetzero
reset
tran 2p {{stop}} 0 10p
meas tran charge_lock integ i(vsense) from={{window}} to={{stop}}
let offset_ps = $offsetzero * 1e12
let residual_fc = charge_lock / {{window_cycles}} * 1e15
print offset_ps residual_fc
wrdata {{wave}} v(vtune)
echo "done lock"

* Quit here, or batch mode runs the transient once more
quit
.endc
.end
