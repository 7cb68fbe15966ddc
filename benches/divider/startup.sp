Divider start-up from a forced state without reset
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/prescaler.spice
.include ../../ip/counters.spice
.include ../../ip/divider.spice

.param vsupply=1.8 fclk=2e9 chanlevel=1 pattern=0 tstop=150n
.param ratio={24+chanlevel}
.csparam vsupply={vsupply}
.csparam fclk={fclk}
.csparam ratio={ratio}
.csparam pattern={pattern}
.csparam tstop={tstop}
.temp 27
.options method=trap

* supply and dclk through the buffer's output resistance
vdd vdd 0 {vsupply}
vss vss 0 0
vclk source 0 pulse(0 {vsupply} 0 50p 50p {0.5/fclk-50p} {1/fclk})
rclk source clk 200
vchan chan 0 {chanlevel*vsupply}

xdut clk chan div vdd vss divider
cload div 0 20f

* start every flop output from one bit of pattern, both supplies already up
.func bit(k) {vsupply*(floor(pattern/2**k) - 2*floor(pattern/2**(k+1)))}
.ic v(vdd)={vsupply} v(clk)=0 v(source)=0 v(chan)={chanlevel*vsupply}
.ic v(xdut.xprescaler.q1b)={bit(0)} v(xdut.xprescaler.q2)={bit(1)} v(xdut.xprescaler.q3b)={bit(2)}
.ic v(xdut.xcounters.q1)={bit(3)} v(xdut.xcounters.q2b)={bit(4)} v(xdut.xcounters.q3b)={bit(5)}
.ic v(xdut.xcounters.mcb)={bit(6)}

.control
tran 5p $&tstop uic
let vth = vsupply/2
let tclk = 1/fclk
let tprev = -1
let first_good = 0
let nbad_late = 0
echo "startup: pattern $&pattern, checking div periods for ratio $&ratio"

* find the first good period and count bad ones after it
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13
  let tedge = -1
  meas tran tedge when v(div)=$&vth rise=$k
  if tedge < 0
    break
  end
  if tprev > 0
    let periods = (tedge - tprev)/tclk
    if abs(periods - ratio) < 0.2
      if first_good = 0
        let first_good = $k
      end
    else
      echo "startup: period ending at div edge $k is $&periods clk cycles"
      if first_good > 0
        let nbad_late = nbad_late + 1
      end
    end
  end
  let tprev = tedge
end
echo "first_good_edge = $&first_good"
echo "bad_after_settle = $&nbad_late"
.endc
.end
