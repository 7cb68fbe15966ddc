Divider ratios 24 and 25 and supply current
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/prescaler.spice
.include ../../ip/counters.spice
.include ../../ip/divider.spice

.param vsupply=1.8 fclk=2e9 tswitch=120n tstop=240n
.csparam vsupply={vsupply}
.csparam fclk={fclk}
.csparam tswitch={tswitch}
.csparam tstop={tstop}
.temp 27
.options method=trap

* supply and dclk through the buffer's output resistance
vdd vdd 0 {vsupply}
vss vss 0 0
vclk source 0 pulse(0 {vsupply} 0 50p 50p {0.5/fclk-50p} {1/fclk})
rclk source clk 200

* chan low, then high from tswitch
vchan chansource 0 pwl(0 0 {tswitch} 0 {tswitch+200p} {vsupply})
rchan chansource chan 1k

xdut clk chan div vdd vss divider

* PFD input and wire
cload div 0 20f

.control
tran 5p $&tstop
let vth = vsupply/2
let tclk = 1/fclk
let n24 = 0
let n25 = 0
let nbad = 0
let tprev = -1
echo "divider: checking div periods against clk"

* classify each div period, skipping the first and the one around the chan change
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25
  let tedge = -1
  meas tran tedge when v(div)=$&vth rise=$k
  if tedge < 0
    break
  end
  if tprev > 10e-9
    let ratio = (tedge - tprev)/tclk
    if tprev > tswitch
      let expect = 25
    else
      let expect = 24
    end
    if tedge > tswitch & tprev < tswitch
      let expect = 0
    end
    if expect > 0
      if abs(ratio - expect) < 0.2
        if expect = 24
          let n24 = n24 + 1
        else
          let n25 = n25 + 1
        end
      else
        let nbad = nbad + 1
        echo "divider: bad period ending at $&tedge s, ratio $&ratio, expected $&expect"
      end
    end
  end
  let tprev = tedge
end

* supply current and the charge taken from dclk
meas tran idd avg i(vdd) from=20n to=$&tswitch
let icharge = (abs(i(vclk)) - i(vclk))/2
meas tran iclock avg icharge from=20n to=$&tswitch
let cin_ff = 1e15*iclock/(vsupply*fclk)
let idd_ua = -1e6*idd
echo "periods_n24 = $&n24"
echo "periods_n25 = $&n25"
echo "periods_bad = $&nbad"
echo "idd_ua = $&idd_ua"
echo "clock_input_ff = $&cin_ff"
.endc
.end
