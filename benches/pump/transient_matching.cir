Up and down pump currents in the detector transient
.include ../../ip/pfd.spice
.include ../../ip/pump.spice
.include ../../ip/loop_filter.spice
.include ../../ip/bias.spice
.param vdd=1.8
.param offset=0
.param level=0.5

* Supply and controls
vdd vdd 0 {vdd}
ven ensrc 0 {vdd}
ren ensrc en 1k
vsel sel 0 0
vcode code 0 {vdd}
vholdsrc holdsrc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
rhold holdsrc hold 1k

* Held out level, 0.35 V at level 0 and VDD - 0.35 V at level 1
vlevel levelsrc 0 {0.35 + level*(vdd - 0.7)}
rlevel levelsrc level 1k

* Clocks through 100 Ohm, the divider edge late by offset
vrefsrc refsrc 0 pulse(0 {vdd} 22.5n 60p 60p 6.19n 12.5n)
rref refsrc ref 100
vdivsrc divsrc 0 pulse(0 {vdd} {22.5n+offset} 60p 60p 6.19n 12.5n)
rdiv divsrc div 100

* Wire loads
cref ref 0 5f
cdiv div 0 5f
cup up 0 3f
cupb upb 0 3f
cdn dn 0 3f
cdnb dnb 0 3f

* Bias, detector, pump at code 16 and filter
* The hold switch takes its level from the bench so that out can start at either end of the window. The
* bias cell's own vset only sees its wire load here.
xbias en hold sel sel iref vbp vbn vset vdd 0 bias
xpfd ref div up upb dn dnb vdd 0 pfd
xpump up upb dn dnb pumpout iref sel sel sel sel code hold level vdd 0 pump
vsense pumpout vtune 0
xfilter vtune c1 hold level vdd 0 loop_filter

* Oscillator loads on vtune, vbp and vbn
cvaractor vtune 0 0.5p
cvbp vbp 0 4p
cvbn vbn 0 0.5p
cvset vset 0 20f

.options method=trap
.tran 2p 150n 0 10p

.control
let cycles = 4
let near = 50e-12
let far = 150e-12
let early = -near
let earlier = -far

foreach point 0 0.5 1
  alterparam level = $point

  * Up pulse extended at its start by near and far
  echo "transient matching: level $point, up leading"
  alterparam offset = $&near
  reset
  run
  meas tran up_near integ i(vsense) from=100n to=150n
  set up_near = $&up_near
  alterparam offset = $&far
  reset
  run
  meas tran up_far integ i(vsense) from=100n to=150n
  set up_far = $&up_far

  * Down pulse extended the same way
  echo "transient matching: level $point, down leading"
  alterparam offset = $&early
  reset
  run
  meas tran dn_near integ i(vsense) from=100n to=150n
  set dn_near = $&dn_near
  alterparam offset = $&earlier
  reset
  run
  meas tran dn_far integ i(vsense) from=100n to=150n
  set dn_far = $&dn_far

  let up_ua = ($up_far - $up_near) / (far - near) / cycles * 1e6
  let dn_ua = ($dn_near - $dn_far) / (far - near) / cycles * 1e6
  let mismatch_pct = 200 * (up_ua - dn_ua) / (up_ua + dn_ua)
  echo "level $point: up_ua = $&up_ua dn_ua = $&dn_ua mismatch_pct = $&mismatch_pct"
end

* Quit here, or batch mode runs the transient once more
quit
.endc
.end
