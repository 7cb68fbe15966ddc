Divider and frequency counter supply current with dclk stopped
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/prescaler.spice
.include ../../ip/counters.spice
.include ../../ip/divider.spice
.include ../../ip/fcounter.spice

.param vsupply=1.8 fclk=2e9 tstop=60n
.csparam vsupply={vsupply}
.csparam tstop={tstop}
.temp 27
.options method=trap

* supply, and dclk that stops low at 40 ns
vdd vdd 0 {vsupply}
vss vss 0 0
vclk source 0 pulse(0 {vsupply} 0 50p 50p {0.5/fclk-50p} {1/fclk} 80)
rclk source clk 200
vchan chan 0 {vsupply}
ven en 0 0
vclr clr 0 0

xdivider clk chan div vdd vss divider
xfcounter clk en clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 vdd vss fcounter
cload div 0 20f

.control
tran 5p $&tstop
meas tran irun avg i(vdd) from=10n to=38n
meas tran istop avg i(vdd) from=55n to=$&tstop
let running_ua = -1e6*irun
let stopped_na = -1e9*istop
echo "leakage: supply current with dclk running and stopped, en low"
echo "idd_running_ua = $&running_ua"
echo "idd_stopped_na = $&stopped_na"
.endc
.end
