Static phase error of the detector and pump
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
* The detector leaves its metastable operating point in the first 1.4 ns and lifts the nor series nodes of the
* pump above VDD. Keep the hold to 20 ns, because a 2 ns hold moves the low-level figure by 0.9 ps at ss_hot.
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
xbias en sel sel iref vbp vbn vset vdd 0 bias
xpfd ref div up upb dn dnb vdd 0 pfd
xpump up upb dn dnb pumpout iref sel sel sel sel code hold level vdd 0 pump
vsense pumpout vtune 0
xfilter vtune c1 hold level vdd 0 loop_filter

* Oscillator loads on vtune, vbp and vbn
cvaractor vtune 0 0.5p
cvbp vbp 0 4p
cvbn vbn 0 0.5p
cvset vset 0 20f

* Step by truncation error
* Tight trtol and chgtol hold the charge per cycle within 0.005 fC of a fixed 2.5 ps step, where a fixed 10 ps
* step is 0.03 fC off, and let the step grow to 200 ps between edges, at a third of the points.
.options method=trap trtol=1 chgtol=1e-16
.tran 10p 150n 0 200p

.control
* One thread a run: the device loops' threads only spin while the other benches hold the cores
set num_threads=1
let cycles = 4
let low = -20e-12
let high = 20e-12
let phases = vector(3)
let index = 0

foreach point 0 0.5 1
  alterparam level = $point

  * Net pump charge per cycle at two offsets
  echo "static phase: level $point, offset -20 ps"
  alterparam offset = $&low
  reset
  run
  meas tran charge_low integ i(vsense) from=100n to=150n
  set qlow = $&charge_low
  echo "static phase: level $point, offset +20 ps"
  alterparam offset = $&high
  reset
  run
  meas tran charge_high integ i(vsense) from=100n to=150n
  set qhigh = $&charge_high

  * Zero crossing, then one secant step from it
  let zero = low - $qlow * (high - low) / ($qhigh - $qlow)
  set offsetzero = $&zero
  echo "static phase: level $point, refining at the zero crossing"
  alterparam offset = $offsetzero
  reset
  run
  meas tran charge_zero integ i(vsense) from=100n to=150n
  meas tran held avg v(vtune) from=100n to=150n
  meas tran supply_current avg i(vdd) from=100n to=150n
  let supply_ua = -supply_current * 1e6
  let slope = ($qhigh - $qlow) / (high - low)
  let phase = ($offsetzero - charge_zero / slope) * 1e12
  let phases[index] = phase

  * Small-signal gain on each side of the static offset
  let up_ua = ($qhigh - charge_zero) / (high - $offsetzero) / cycles * 1e6
  let dn_ua = (charge_zero - $qlow) / ($offsetzero - low) / cycles * 1e6
  echo "static phase: level $point, out $&held V, signed offset $&phase ps, up gain $&up_ua uA, down gain $&dn_ua uA, supply $&supply_ua uA"
  let index = index + 1
end

* Each held level, then the worst
let static_phase_low_ps = abs(phases[0])
let static_phase_vmid_ps = abs(phases[1])
let static_phase_high_ps = abs(phases[2])
let static_phase_ps = vecmax(abs(phases))
print static_phase_low_ps static_phase_vmid_ps static_phase_high_ps static_phase_ps

* Quit here, or batch mode runs the transient once more
quit
.endc
.end
