Pump up and down current against out
.include ../../ip/pump.spice
.param vdd=1.8
.param code=16

* Supply and reference currents
vdd vdd 0 {vdd}
irefup vdd irefup 10u
irefdn vdd irefdn 10u

* Trim code
vt0 t0 0 {vdd*(code-2*floor(code/2))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 t4 0 {vdd*floor(code/16)}
vset vset 0 {vdd/2}

* Source up on one pump and down on the other, at the same out
vout outup 0 {vdd/2}
eout outdn 0 outup 0 1
xup vdd 0 0 vdd outup irefup t0 t1 t2 t3 t4 0 vset vdd 0 pump
xdn 0 vdd vdd 0 outdn irefdn t0 t1 t2 t3 t4 0 vset vdd 0 pump

.control
let supply = 1.8
let low = 0.35
let high = supply - 0.35
foreach value 0 16 31
  echo "matching: code $value"
  alterparam code = $value
  reset
  dc vout $&low $&high 0.05
  let iup = i(vout)
  let idn = -i(eout)
  let middle = floor(length(iup) / 2)
  let mismatch = 100 * (iup - idn) / (0.5 * (iup + idn))
  let worst = vecmax(abs(mismatch))
  let iupmid = iup[middle] * 1e6
  let idnmid = idn[middle] * 1e6
  echo "code $value: up_ua = $&iupmid dn_ua = $&idnmid worst_mismatch_pct = $&worst"
  print iup idn mismatch
end
.endc
.end
