Lock window against the lead of either clock
.include ../../ip/pfd.spice
.include ../../ip/lockwin.spice
.param lead=1e-9

* Supply through the package and on-chip decoupling
* An ideal source straight on vdd stopped some runs with too small a time step, where a flip-flop
* resolved a lead at the window's edge. The series resistance and decoupling let them finish.
vdd vddsrc 0 {vdd}
rvdd vddsrc vdd 0.5
cvdd vdd 0 20p

* Reference at 80 MHz through 100 Ohm
vrefsrc refsrc 0 pulse(0 {vdd} 5n 60p 60p 6.19n 12.5n)
rref refsrc ref 100

* Divided clock, late by lead in cycles three and four only
* The edges of the other cycles line up with the reference, so the flags must rise from
* quiet and fall back again. A negative lead puts the divided clock ahead.
vdivsrc divsrc 0 pwl(
+ 0 0 5n 0 5.06n {vdd} 11.25n {vdd} 11.31n 0
+ 17.5n 0 17.56n {vdd} 23.75n {vdd} 23.81n 0
+ {30n+lead} 0 {30.06n+lead} {vdd} {36.25n+lead} {vdd} {36.31n+lead} 0
+ {42.5n+lead} 0 {42.56n+lead} {vdd} {48.75n+lead} {vdd} {48.81n+lead} 0
+ 55n 0 55.06n {vdd} 61.25n {vdd} 61.31n 0
+ 67.5n 0 67.56n {vdd} 73.75n {vdd} 73.81n 0)
rdiv divsrc div 100

* Wire and next-stage loads
* The pump's gating gates load up, upb, dn and dnb, and each flag drives a logic flip-flop input.
cref ref 0 4f
cdiv div 0 4f
cup up 0 3f
cupb upb 0 3f
cdn dn 0 3f
cdnb dnb 0 3f
clead_ref lead_ref 0 5f
clead_div lead_div 0 5f

* Detector and lock window
xpfd ref div up upb dn dnb vdd 0 pfd
xwin ref div up dn lead_ref lead_div vdd 0 lockwin

.options method=trap
.tran 2p 81n 0 5p

.control
* One thread a run: the device loops' threads only spin while the other benches hold the cores
set num_threads=1
* Fixed leads in ns, positive for the reference ahead
let fixed = vector(6)
let fixed[0] = 0.5
let fixed[1] = 1
let fixed[2] = 2
let fixed[3] = -0.5
let fixed[4] = -1
let fixed[5] = -2
let flags = vector(6)
let false_flags = 0
let searching = 6
let steps = 12
let low = 0.5
let high = 2
let bracketed = 0
let window_ref_ns = -1
let window_div_ns = -1
let period = 12.5e-9
let first = 5e-9
let complete = 1
let i = 0

while i < searching + steps
  * Choose this run's lead, and search a clock's window only between a quiet 0.5 ns and a flagged 2 ns
  let active = 1
  if i < searching
    let lead_ns = fixed[i]
  else
    if i = searching
      let bracketed = (flags[0] eq 0) and (flags[2] eq 1)
      let low = 0.5
      let high = 2
    end
    if i = searching + steps / 2
      let bracketed = (flags[3] eq 0) and (flags[5] eq 1)
      let low = 0.5
      let high = 2
    end
    let active = bracketed
    let lead_ns = (low + high) / 2
    if i >= searching + steps / 2
      let lead_ns = -lead_ns
    end
  end

  if active = 1
    let lead_s = lead_ns * 1e-9
    echo "lockwin: lead $&lead_ns ns"
    alterparam lead = $&lead_s
    reset
    run

    * Check that the run reached its end
    if vecmax(time) < 80e-9
      let complete = 0
      echo "lockwin: error, the run at lead $&lead_ns ns stopped early"
    end

    * Judge each flag from 3 ns after its clock's edge to the next edge, in cycles two to four and six
    let half = vecmax(v(vdd)) / 2
    let quiet = 0
    let raised = 0
    let k = 2
    while k < 7
      let from_ref = first + (k - 1) * period
      let to_ref = from_ref + period
      let from_div = from_ref
      let to_div = to_ref
      if (k = 3) | (k = 4)
        let from_div = from_div + lead_s
      end
      if (k = 2) | (k = 3)
        let to_div = to_div + lead_s
      end
      let from_ref = from_ref + 3e-9
      let from_div = from_div + 3e-9
      let inside_ref = (time ge from_ref) and (time le to_ref)
      let inside_div = (time ge from_div) and (time le to_div)
      let ref_low = vecmin(v(lead_ref) + 10 * (1 - inside_ref))
      let ref_high = vecmax(v(lead_ref) - 10 * (1 - inside_ref))
      let div_low = vecmin(v(lead_div) + 10 * (1 - inside_div))
      let div_high = vecmax(v(lead_div) - 10 * (1 - inside_div))
      if (k = 3) | (k = 4)
        if lead_s > 0
          if ref_low > half
            let raised = raised + 1
          end
          if ref_high < half
            let quiet = quiet + 1
          end
          if div_high >= half
            let false_flags = false_flags + 1
          end
        else
          if div_low > half
            let raised = raised + 1
          end
          if div_high < half
            let quiet = quiet + 1
          end
          if ref_high >= half
            let false_flags = false_flags + 1
          end
        end
      else
        if ref_high >= half
          let false_flags = false_flags + 1
        end
        if div_high >= half
          let false_flags = false_flags + 1
        end
      end
      let k = k + 1
      if k = 5
        let k = 6
      end
    end

    * Flag 1 when held high in both cycles, 0 when low in both, 0.5 otherwise
    let flag = 0.5
    if raised = 2
      let flag = 1
    end
    if quiet = 2
      let flag = 0
    end
    echo "lockwin: flag $&flag, false flags so far $&false_flags"

    * Keep the flag, or narrow the search
    if i < searching
      let flags[i] = flag
    else
      if flag = 1
        let high = abs(lead_ns)
      else
        let low = abs(lead_ns)
      end
      if i = searching + steps / 2 - 1
        let window_ref_ns = (low + high) / 2
      end
      if i = searching + steps - 1
        let window_div_ns = (low + high) / 2
      end
    end
  end
  let i = i + 1
end

* Smallest lead flagged and largest quiet, the worse of the two clocks
* A clock never flagged reports half a period, beyond which the other clock leads. A clock flagged
* at every lead reports zero, the lead of cycles two and six.
let smallest_ref = 6.25
let smallest_div = 6.25
let quiet_ref = 0
let quiet_div = 0
let j = 2
while j >= 0
  if flags[j] = 1
    let smallest_ref = fixed[j]
  end
  if flags[j + 3] = 1
    let smallest_div = -fixed[j + 3]
  end
  let j = j - 1
end
let j = 0
while j < 3
  if flags[j] = 0
    let quiet_ref = fixed[j]
  end
  if flags[j + 3] = 0
    let quiet_div = -fixed[j + 3]
  end
  let j = j + 1
end
let flag_smallest_ns = smallest_ref
if smallest_div > smallest_ref
  let flag_smallest_ns = smallest_div
end
let quiet_largest_ns = quiet_ref
if quiet_div < quiet_ref
  let quiet_largest_ns = quiet_div
end

* Figures, none from a run that stopped early
if complete = 0
  quit 1
end
let flag_ref_0p5 = flags[0]
let flag_ref_1 = flags[1]
let flag_ref_2 = flags[2]
let flag_div_0p5 = flags[3]
let flag_div_1 = flags[4]
let flag_div_2 = flags[5]
print flag_ref_0p5
print flag_ref_1
print flag_ref_2
print flag_div_0p5
print flag_div_1
print flag_div_2
print flag_smallest_ns
print quiet_largest_ns
print false_flags
if window_ref_ns > 0
  print window_ref_ns
else
  echo "lockwin: no search on the reference, its flags do not bracket 0.5 to 2 ns"
end
if window_div_ns > 0
  print window_div_ns
else
  echo "lockwin: no search on the divided clock, its flags do not bracket 0.5 to 2 ns"
end

* Quit here, or batch mode runs the transient once more
quit
.endc
.end
