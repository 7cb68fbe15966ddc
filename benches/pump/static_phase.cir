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
* The detector's operating point has up or dn asserted, which one depending on the mismatch sample, until the
* first edge pair at 22.5 ns. Release the hold after that pair, because a hold released at 20 ns let the stale
* pulse move vtune by up to 230 mV, and the figure was still up to 5 ps off at 150 ns.
vholdsrc holdsrc 0 pwl(0 {vdd} 24n {vdd} 24.1n 0)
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

* Step by truncation error
* Tight trtol and chgtol hold the charge per cycle within 0.005 fC of a fixed 2.5 ps step, where a fixed 10 ps
* step is 0.03 fC off, and let the step grow to 200 ps between edges, at a third of the points.
.options method=trap trtol=1 chgtol=1e-16
.tran 10p 125n 0 200p
.save i(vsense) v(vtune) i(vdd)

.control
* One thread a run: the device loops' threads only spin while the other benches hold the cores
set num_threads=1

* Search settings
* Both windows are two whole cycles from 2.5 ns after a reference edge, where the pump is quiet. The pump
* settles from the hold with a time constant of about 20 ns (the filter resistor against the vtune load, then the
* replica loop), so the run that lands near the zero is read from 100 ns, within 0.5 ps of a 400 ns run. The
* first run only places the second and gives the slope, which both runs take over the window that ends at
* 87.5 ns, where they settle alike. The first run is placed 10 ps below the guess at vmid and 0.35 V, on the
* side where the divider leads, clear of the gain step at zero offset. The zero at VDD - 0.35 V falls 5 to 15 ps
* below vmid's, so there the first run is placed 10 ps above the guess. The second usually lands 10 to 25 ps
* away, and at least 5 ps, so that the two-cycle windows' step noise of about 0.03 fC costs little slope. The
* first Newton step takes the pump's nominal 100 uA.
let cycles = 2
let place_from = 62.5e-9
let place_to = 87.5e-9
let measure_from = 100e-9
let measure_to = 125e-9
let spacing = 10e-12
let least_spacing = 5e-12
let slope = 100e-6 * cycles
let guess = 0
let trial = 0
let newton = 0
let charge_trial = 0
let phases = vector(3)
let index = 0

* Level and edge on their sources
* Each run alters the held level and the divider edge on their sources, since a reset parses and expands the
* whole netlist again, about a tenth of a sample's time. Each operating point then starts from the last run's
* end, which moves a level's figure by up to 0.3 ps.
let supply = @vdd[dc]

* vmid first, so that its zero places the first run at either end of the window
foreach point 0.5 0 1
  let held_level = 0.35 + $point * (supply - 0.7)
  alter vlevel dc = $&held_level
  let index = 2 * $point

  * Net pump charge over a short run 10 ps from the guess
  let trial = guess - spacing
  if $point > 0.75
    let trial = guess + spacing
  end
  echo "static phase: level $point, placing run"
  let delay = 22.5e-9 + trial
  alter @vdivsrc[pulse] = [ 0 $&supply $&delay 60e-12 60e-12 6.19e-9 12.5e-9 ]
  tran 10p $&place_to 0 200p
  meas tran charge_place integ i(vsense) from=$&place_from to=$&place_to
  let charge_trial = charge_place

  * Newton step with the last slope, at least 5 ps from the first run
  let newton = trial - charge_trial / slope
  if abs(newton - trial) < least_spacing
    let newton = trial - least_spacing
  end
  echo "static phase: level $point, measuring run"
  let delay = 22.5e-9 + newton
  alter @vdivsrc[pulse] = [ 0 $&supply $&delay 60e-12 60e-12 6.19e-9 12.5e-9 ]
  tran 10p $&measure_to 0 200p
  meas tran charge_early integ i(vsense) from=$&place_from to=$&place_to
  meas tran charge_zero integ i(vsense) from=$&measure_from to=$&measure_to
  meas tran held avg v(vtune) from=$&measure_from to=$&measure_to
  meas tran supply_current avg i(vdd) from=$&measure_from to=$&measure_to
  let supply_ua = -supply_current * 1e6

  * Slope from both runs over the same early window, where their settling cancels, then the last Newton step
  let slope = (charge_early - charge_trial) / (newton - trial)
  let phase = (newton - charge_zero / slope) * 1e12
  let phases[index] = phase
  let guess = phases[1] * 1e-12
  let gain_ua = slope / cycles * 1e6
  echo "static phase: level $point, out $&held V, signed offset $&phase ps, gain $&gain_ua uA, supply $&supply_ua uA"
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
