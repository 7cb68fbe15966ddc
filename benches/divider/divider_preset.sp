Divider started in a known state for a loop run
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/prescaler.spice
.include ../../ip/counters.spice
.include ../../ip/divider.spice

.param vsupply=1.8 fclk=2e9 chanlevel=1 tstop=60n
.param ratio={24+chanlevel}
.csparam vsupply={vsupply}
.csparam fclk={fclk}
.csparam ratio={ratio}
.csparam tstop={tstop}
.temp 27
.options method=trap

* supply and dclk through the buffer's output resistance, low at t = 0
vdd vdd 0 {vsupply}
vss vss 0 0
vclk source 0 pulse(0 {vsupply} {0.5/fclk} 50p 50p {0.5/fclk-50p} {1/fclk})
rclk source clk 200
vchan chan 0 {chanlevel*vsupply}

xdut clk chan div vdd vss divider
cload div 0 20f

* prescaler in 100 and counters in 000, so the first clk rising edge raises div
.ic v(xdut.xprescaler.q1b)=0 v(xdut.xprescaler.q2)=0 v(xdut.xprescaler.q3b)={vsupply}
.ic v(xdut.xcounters.q1)=0 v(xdut.xcounters.q2b)={vsupply} v(xdut.xcounters.q3b)={vsupply}
.ic v(xdut.xcounters.mcb)={vsupply}

.control
tran 5p $&tstop
let vth = vsupply/2
let tclk = 1/fclk

* delay of the first div edge
meas tran tclock when v(clk)=$&vth rise=1
meas tran tfirst when v(div)=$&vth rise=1
let delay_ps = 1e12*(tfirst - tclock)
echo "divider_preset: first div edge $&delay_ps ps after the first clk rising edge"

* check the next three periods
let nbad = 0
let tprev = tfirst
foreach k 2 3 4
  let tedge = -1
  meas tran tedge when v(div)=$&vth rise=$k
  let periods = (tedge - tprev)/tclk
  if abs(periods - ratio) > 0.2
    let nbad = nbad + 1
    echo "divider_preset: period ending at div edge $k is $&periods clk cycles"
  end
  let tprev = tedge
end
echo "first_edge_delay_ps = $&delay_ps"
echo "periods_bad = $&nbad"
.endc
.end
