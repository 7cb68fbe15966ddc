Band search at N = {{modulus}}
.include "{{header}}"
.include "{{netlist}}"
{{parents}}

* Supply
vdd vdd 0 {vdd}

* Band bits and tuning voltage, set by the search
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vtune vtune 0 {{vmid}}

* Control pins
rref ref 0 1k
rchan chan {{chan}} 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 vdd 1k
rhold hold vdd 1k
ren en vdd 1k
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
rfcen fc_en 0 1k
rfcclr fc_clr 0 1k

* Synthesizer, coil and output loads
xsynth ref chan b0 b1 b2 b3 t0 t1 t2 t3 t4 hold en vsel0 vsel1 fc_en fc_clr
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 tank_p tank_n lo_p lo_n div vtune vdd 0 synth
xcoil tank_p tank_n coil
clo_p lo_p 0 100f
clo_n lo_n 0 100f

* Start the tank with a short differential current kick, which leaves its common mode alone
ikick tank_n tank_p pulse(0 5m 0 10p 10p 80p 1)

* Preset PFD and divider
{{start}}

.options method=trap
.save v(tank_p) v(tank_n)

.control
set code = 0

* Keep a bit while the band stays above the channel less half a step
foreach bit 8 4 2 1
  let trial = $code + $bit
  set trialcode = "$&trial"
  alter vb0 dc = {{vdd}}*(trial - 2*floor(trial/2))
  alter vb1 dc = {{vdd}}*(floor(trial/2) - 2*floor(trial/4))
  alter vb2 dc = {{vdd}}*(floor(trial/4) - 2*floor(trial/8))
  alter vb3 dc = {{vdd}}*floor(trial/8)
  tran 10p {{window_stop}} 0 10p
  meas tran first when v(tank_p)=v(tank_n) rise={{first_rise}}
  meas tran last when v(tank_p)=v(tank_n) rise={{last_rise}}
  let freq = {{cycles}}/(last - first)
  echo "search $trialcode $&freq"
  if freq > {{threshold}}
    set code = "$trialcode"
  end
  destroy all
end

* Tune the chosen band across the window
let chosen = $code
alter vb0 dc = {{vdd}}*(chosen - 2*floor(chosen/2))
alter vb1 dc = {{vdd}}*(floor(chosen/2) - 2*floor(chosen/4))
alter vb2 dc = {{vdd}}*(floor(chosen/4) - 2*floor(chosen/8))
alter vb3 dc = {{vdd}}*floor(chosen/8)
foreach level {{levels}}
  alter vtune dc = $level
  tran 10p {{window_stop}} 0 10p
  meas tran first when v(tank_p)=v(tank_n) rise={{first_rise}}
  meas tran last when v(tank_p)=v(tank_n) rise={{last_rise}}
  let freq = {{cycles}}/(last - first)
  echo "point $code $level $&freq"
  destroy all
end
.endc
.end
