Frequency counter gated count, hold and clear
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/fcounter.spice

.param vsupply=1.8 fclk=2e9 tstart=10.13n window=100n tstop=280n
.csparam vsupply={vsupply}
.csparam fclk={fclk}
.csparam tstart={tstart}
.csparam window={window}
.csparam tstop={tstop}
.temp 27
.options method=trap

* supply and dclk through the buffer's output resistance
vdd vdd 0 {vsupply}
vss vss 0 0
vclk source 0 pulse(0 {vsupply} 0 50p 50p {0.5/fclk-50p} {1/fclk})
rclk source clk 200

* en window unrelated to clk, clear at start and near the end
ven ensource 0 pwl(0 0 {tstart} 0 {tstart+100p} {vsupply} {tstart+window} {vsupply} {tstart+window+100p} 0)
ren ensource en 1k
vclr clrsource 0 pwl(0 {vsupply} 5n {vsupply} 5.1n 0 260n 0 260.1n {vsupply} 265n {vsupply} 265.1n 0)
rclr clrsource clr 1k

xdut clk en clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 vdd vss fcounter

* logic inputs and wire
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f

.control
tran 5p $&tstop
let vth = vsupply/2
let expected = floor(window*fclk + 0.5)
echo "fcounter: reading the count after the window, after the hold and after clear"

* read the bits at each time
foreach tread 9e-9 120e-9 250e-9 275e-9
  let count = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13
    meas tran level find v(q$bit) at=$tread
    if level > vth
      let count = count + weight
    end
    let weight = 2*weight
  end
  echo "fcounter: count at $tread s is $&count"
  if $tread = 120e-9
    let count_window = count
  end
  if $tread = 250e-9
    let count_hold = count
  end
  if $tread = 275e-9
    let count_clear = count
  end
end

* compare and measure current while counting and while holding
let count_error = count_window - expected
let hold_error = count_hold - count_window
meas tran icount avg i(vdd) from=20n to=100n
let icharge = (abs(i(vclk)) - i(vclk))/2
meas tran iclock avg icharge from=150n to=250n
let cin_ff = 1e15*iclock/(vsupply*fclk)
meas tran ihold avg i(vdd) from=150n to=250n
let icount_ua = -1e6*icount
let ihold_ua = -1e6*ihold
echo "count_window = $&count_window"
echo "count_error = $&count_error"
echo "hold_error = $&hold_error"
echo "count_clear = $&count_clear"
echo "idd_count_ua = $&icount_ua"
echo "idd_hold_ua = $&ihold_ua"
echo "clock_input_ff = $&cin_ff"
.endc
.end
