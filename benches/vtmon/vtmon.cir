Tuning voltage monitor thresholds against a slow ramp with ripple
.include ../../ip/vtmon.spice

* Supply through a sense source, which reads the monitor's current as positive
vdd vddsrc 0 {vdd}
vsupply vddsrc vdd 0

* Enable after 200 ns off
ven en 0 pwl(0 0 200n 0 201n {vdd})

* Tuning voltage
* Each threshold window is crossed at 0.16 mV/ns, up and then down, so a delay of 10 ns moves a reading by
* under 2 mV. The taps sit at 1/4 and 3/4 of VDD, and every window spans 80 mV either side.
vramp ramp 0 pwl(
+ 0 {0.5*vdd} 400n {0.5*vdd}
+ 500n {0.75*vdd-0.08} 1500n {0.75*vdd+0.08} 2500n {0.75*vdd-0.08}
+ 2700n {0.25*vdd+0.08} 3700n {0.25*vdd-0.08} 4700n {0.25*vdd+0.08}
+ 4800n {0.5*vdd})

* Ripple of the varactors at twice the oscillator frequency, 190 mV peak to peak
vripple vtune ramp dc 0 ac 1 sin(0 95m 4g)

* Flag loads, a logic flip-flop input and its wire
cvt_hi vt_hi 0 5f
cvt_lo vt_lo 0 5f

xmon vtune en vdd 0 vt_hi vt_lo vtmon

.options method=trap
.save v(ramp) v(vt_hi) v(vt_lo) v(vdd) i(vsupply) i(vripple)
.tran 25p 5u 0 25p

.control
* One thread a run: the device loops' threads only spin while the other benches hold the cores
set num_threads=1
run

* Check that the run reached its end
if vecmax(time) < 4.99e-6
  echo "vtmon: error, the run stopped early"
  quit 1
end

* Supply current while off and at vmid
meas tran supply_off_a avg i(vsupply) from=100n to=200n
meas tran supply_on_a avg i(vsupply) from=300n to=400n
let supply = v(vdd)
let half = vecmax(supply) / 2
let off_current_na = supply_off_a * 1e9
let on_current_ua = supply_on_a * 1e6
print on_current_ua
print off_current_na

* Highest flag while off
let off = time le 200n
let off_flags_v = vecmax(v(vt_hi) * off)
if vecmax(v(vt_lo) * off) > off_flags_v
  let off_flags_v = vecmax(v(vt_lo) * off)
end
print off_flags_v

* Flag levels
let high_hi = v(vt_hi) gt half
let high_lo = v(vt_lo) gt half
let last = length(time) - 1

* Toggles of each flag
let toggles_hi = mean(abs(high_hi[1,last] - high_hi[0,last-1])) * last
let toggles_lo = mean(abs(high_lo[1,last] - high_lo[0,last-1])) * last
echo "vtmon: vt_hi toggled $&toggles_hi times, vt_lo $&toggles_lo times"

* First rise of each flag and the first fall after it
* A time of 1 s or more means that the flag never rose or never fell again.
let hi_up_s = vecmin(time + (1 - high_hi))
let hi_down_s = vecmin(time + ((high_hi + (time le hi_up_s)) gt 0))
let lo_up_s = vecmin(time + (1 - high_lo))
let lo_down_s = vecmin(time + ((high_lo + (time le lo_up_s)) gt 0))
let found = (hi_up_s lt 1) + (hi_down_s lt 1) + (lo_up_s lt 1) + (lo_down_s lt 1)
if found < 4
  echo "vtmon: error, a flag did not rise and fall once"
  quit 1
end

* Ramp level at each edge, without the ripple
let hi_trip_v = vecmin(v(ramp) + 10 * (time ne hi_up_s))
let hi_release_v = vecmin(v(ramp) + 10 * (time ne hi_down_s))
let lo_trip_v = vecmin(v(ramp) + 10 * (time ne lo_up_s))
let lo_release_v = vecmin(v(ramp) + 10 * (time ne lo_down_s))
let hi_trip_headroom_v = vecmax(supply) - hi_trip_v
let hi_hysteresis_mv = (hi_trip_v - hi_release_v) * 1000
let lo_hysteresis_mv = (lo_release_v - lo_trip_v) * 1000
print hi_trip_v
print hi_release_v
print lo_trip_v
print lo_release_v
print hi_trip_headroom_v
print hi_hysteresis_mv
print lo_hysteresis_mv

* Toggles beyond one rise and one fall of each flag
let false_toggles = toggles_hi + toggles_lo - 4
print false_toggles

* Load on vtune at 1 MHz, enabled, with vtune at vmid
let enabled = vecmax(supply)
alter @ven[pwl] = [ 0 $&enabled 1 $&enabled ]
ac lin 1 1meg 1meg
let vtune_load_ff = -imag(i(vripple)) / (2 * pi * 1e6) * 1e15
print vtune_load_ff

* Quit here, or batch mode runs the transient once more
quit
.endc
.end
