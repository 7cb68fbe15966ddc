Band search at N = {{modulus}}
.include "{{header}}"
.include "{{netlist}}"

* Supply
vdd vdd 0 {vdd}

* Band bits and tuning voltage, set by the search
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vtune level 0 {{vmid}}

* Feed vtune through a resistor, as the filter does, so that it carries the varactors' ripple
rtune level vtune 5k

* Bias on with vset at vmid
ren en vdd 1k
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
xbias en vsel0 vsel1 iref vbp vbn vset vdd 0 bias

* Oscillator, bank, buffer and coil
xcore tank_p tank_n vtune vbp vdd 0 vco_core
xbank tank_p tank_n b0 b1 b2 b3 vdd 0 capbank
xbuffer tank_p tank_n lo_p lo_n dclk vbn vdd 0 lo_buffer
xcoil tank_p tank_n coil

* Loads the synthesizer puts on these nets
ctank_p tank_p 0 10f
ctank_n tank_n 0 10f
clo_p lo_p 0 100f
clo_n lo_n 0 100f
cdclk dclk 0 30f

* Stand in for the pump's reference diode, which takes about 10 uA at 0.73 V
riref iref 0 73k

* Start the tank with a short differential current kick, which leaves its common mode alone
ikick tank_n tank_p pulse(0 5m 0 10p 10p 80p 1)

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
