Prescaler ratios 4 and 5 at the top input frequency
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/prescaler.spice

.param vsupply=1.8 fclk=2.6e9 edge=50p tswitch=40n tstop=90n
.csparam vsupply={vsupply}
.csparam fclk={fclk}
.csparam tswitch={tswitch}
.csparam tstop={tstop}
.temp 27
.options method=trap

* supply and dclk through the buffer's output resistance
vdd vdd 0 {vsupply}
vss vss 0 0
vclk source 0 pulse(0 {vsupply} 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})
rclk source clk 200

* mc low, then high from tswitch, with logic-like edges
vmc mcsource 0 pwl(0 0 {tswitch} 0 {tswitch+100p} {vsupply})
rmc mcsource mc 1k

xdut clk mc out vdd vss prescaler

* counters clock input and wire
cload out 0 15f

.control
tran 2p $&tstop
let vth = vsupply/2
let tclk = 1/fclk
let nfour = 0
let nfive = 0
let nbad = 0
let tprev = -1
echo "prescaler: checking out periods against clk"

* classify each out period, skipping the one around the mc change
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  let tedge = -1
  meas tran tedge when v(out)=$&vth rise=$k
  if tedge < 0
    break
  end
  if tprev > 0
    let ratio = (tedge - tprev)/tclk
    if tprev > tswitch + 4*tclk
      let expect = 5
    else
      let expect = 4
    end
    if tedge > tswitch - tclk & tprev < tswitch + 4*tclk
      let expect = 0
    end
    if expect > 0
      if abs(ratio - expect) < 0.05
        if expect = 4
          let nfour = nfour + 1
        else
          let nfive = nfive + 1
        end
      else
        let nbad = nbad + 1
        echo "prescaler: bad period ending at $&tedge s, ratio $&ratio, expected $&expect"
      end
    end
  end
  let tprev = tedge
end

* supply current in each mode
let tfive = tswitch + 10n
meas tran ifour avg i(vdd) from=10n to=$&tswitch
meas tran ifive avg i(vdd) from=$&tfive to=$&tstop
let idd_four_ua = -1e6*ifour
let idd_five_ua = -1e6*ifive
echo "periods_div4 = $&nfour"
echo "periods_div5 = $&nfive"
echo "periods_bad = $&nbad"
echo "idd_div4_ua = $&idd_four_ua"
echo "idd_div5_ua = $&idd_five_ua"
.endc
.end
