Oscillator tail current from enable
.include ../../ip/bias.spice
.include ../../ip/vco_core.spice
.include ../../ip/capbank.spice
.include ../../ip/coil.spice
.param vdd=1.8

* Supply
vsupply vdd 0 {vdd}

* Enable at 10 ns with hold already high, as the logic starts the synthesizer
ven ensrc 0 pwl(0 0 10n 0 10.1n {vdd})
ren ensrc en 1k
vhold holdsrc 0 {vdd}
rhold holdsrc hold 1k
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
xbias en hold vsel0 vsel1 iref vbp vbn vset vdd 0 bias

* Bias loads: the pump's reference input and the wires
riref iref 0 73k
cw_vbp vbp 0 6f
cw_vbn vbn 0 6f
cw_iref iref 0 3f
cw_vset vset 0 3f

* Oscillator on band 8, its supply current sensed
* vtune sits at vmid through the held pump's resistance. The buffer is left out, because it only loads the
* tank and takes its current from vbn.
vsense vdd coresupply 0
xcore tank_p tank_n vtune vbp coresupply 0 vco_core
xcoil tank_p tank_n coil
xbank tank_p tank_n b0 b1 b2 b3 vdd 0 capbank
vtunesrc tunesrc 0 {vdd/2}
rtune tunesrc vtune 1k
rbit0 b0 0 1k
rbit1 b1 0 1k
rbit2 b2 0 1k
rbit3 b3 vdd 1k
cw_tank_p tank_p 0 5f
cw_tank_n tank_n 0 5f
cw_vtune vtune 0 8f

* Start the tank with small differential kicks every 100 ns
* A single kick at enable dies away before the tail current is up, and devices are silent in transient. Each kick
* is 16 fC, under 1 % of the tank's charge, so it leaves the running tail current alone. A seeded random source
* in its place took over twice as long.
ikick tank_n tank_p pulse(0 0.2m 12n 10p 10p 80p 100n)

* The run reads a cycle-averaged current and no frequency, so 20 steps of the fastest cycle suffice.
.options method=trap
.save v(en) v(vdd) v(tank_p) v(tank_n) v(xcore.quiet) i(vsense)

.control
tran 22p 1.61u 0 22p
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(en) v(vdd) v(tank_p) v(tank_n) v(xcore.quiet) i(vsense)
echo "done startup"
quit
.endc
.end
