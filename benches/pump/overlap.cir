PFD overlap and dead zone
.include ../../ip/pfd.spice
.include ../../ip/pump.spice
.param vdd=1.8
.param skew=0

* Supply and pump reference
vdd vdd 0 {vdd}
iref vdd iref 10u
vset vset 0 {vdd/2}

* Clocks through 100 Ohm, div late by skew
vrefsrc refsrc 0 pulse(0 {vdd} 2n 60p 60p 6.19n 12.5n)
rref refsrc ref 100
vdivsrc divsrc 0 pulse(0 {vdd} {2n+skew} 60p 60p 6.19n 12.5n)
rdiv divsrc div 100
cref ref 0 5f
cdiv div 0 5f

* Detector and pump at code 16, out held at mid-supply
xpfd ref div up upb dn dnb vdd 0 pfd
xpump up upb dn dnb out iref 0 0 0 0 vdd 0 vset vdd 0 pump
vout out 0 {vdd/2}

.options method=trap
.tran 2p 62.5n 0 10p

.control
let supply = 1.8
let half = supply / 2
foreach offset -40e-12 -20e-12 -10e-12 -5e-12 0 5e-12 10e-12 20e-12 40e-12
  alterparam skew = $offset
  reset
  echo "overlap: div late by $offset"
  run
  * Measure the last cycle's pulses and the net charge of the last two cycles
  meas tran up_s trig v(up) val=$&half rise=1 td=50n targ v(up) val=$&half fall=1 td=50n
  meas tran dn_s trig v(dn) val=$&half rise=1 td=50n targ v(dn) val=$&half fall=1 td=50n
  meas tran upb_s trig v(upb) val=$&half fall=1 td=50n targ v(upb) val=$&half rise=1 td=50n
  meas tran dnb_s trig v(dnb) val=$&half fall=1 td=50n targ v(dnb) val=$&half rise=1 td=50n
  meas tran rise_skew trig v(up) val=$&half rise=1 td=50n targ v(upb) val=$&half fall=1 td=50n
  meas tran fall_skew trig v(up) val=$&half fall=1 td=50n targ v(upb) val=$&half rise=1 td=50n
  meas tran switch_rise trig v(xpump.upbi) val=$&half fall=1 td=50n targ v(xpump.upi) val=$&half rise=1 td=50n
  meas tran switch_fall trig v(xpump.upbi) val=$&half rise=1 td=50n targ v(xpump.upi) val=$&half fall=1 td=50n
  meas tran on_skew trig v(xpump.upbi) val=$&half fall=1 td=50n targ v(xpump.dni) val=$&half rise=1 td=50n
  meas tran off_skew trig v(xpump.upbi) val=$&half rise=1 td=50n targ v(xpump.dni) val=$&half fall=1 td=50n
  meas tran charge integ i(vout) from=37.5n to=62.5n
  let up_ps = up_s * 1e12
  let dn_ps = dn_s * 1e12
  let rise_ps = rise_skew * 1e12
  let fall_ps = fall_skew * 1e12
  let switch_rise_ps = switch_rise * 1e12
  let switch_fall_ps = switch_fall * 1e12
  let on_ps = on_skew * 1e12
  let off_ps = off_skew * 1e12
  let net_fc = charge * 1e15 / 2
  echo "skew $offset: up_ps = $&up_ps dn_ps = $&dn_ps upb_late_ps = $&rise_ps $&fall_ps switch_late_ps = $&switch_rise_ps $&switch_fall_ps dn_switch_late_ps = $&on_ps $&off_ps net_fc_per_cycle = $&net_fc"
end
.endc
.end
