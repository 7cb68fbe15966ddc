Frequency counter carry from a preset count
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../ip/fcounter.spice

.param vsupply=1.8 fclk=2e9 edge=50p preset=16383 tstart=3.13n window=5n tstop=20n
.csparam vsupply={vsupply}
.csparam fclk={fclk}
.csparam preset={preset}
.csparam tstart={tstart}
.csparam window={window}
.csparam tstop={tstop}
.temp 27
.options method=trap

* supply and dclk through the buffer's output resistance
vdd vdd 0 {vsupply}
vss vss 0 0
vclk source 0 pulse(0 {vsupply} 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})
rclk source clk 200

* one short en window, clr held low
ven ensource 0 pwl(0 0 {tstart} 0 {tstart+100p} {vsupply} {tstart+window} {vsupply} {tstart+window+100p} 0)
ren ensource en 1k
vclr clr 0 0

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

* start from a preset count with every latch consistent
* A slave node equals its bit. The master holds the bit while the previous bit is 1 and its inverse while it is 0.
.func bit(k) {floor(preset/2**k) - 2*floor(preset/2**(k+1))}
.ic v(vdd)={vsupply} v(xdut.clrb)={vsupply} v(xdut.enb1)={vsupply}
.ic v(xdut.sync1_x)={vsupply} v(xdut.sync1_y)={vsupply} v(xdut.sync2_x)=0 v(xdut.sync2_y)={vsupply}
.ic v(xdut.clkb)={vsupply} v(xdut.gclkb)={vsupply} v(xdut.gclk)=0 v(xdut.ensync)=0
.ic v(xdut.t0_x)={vsupply*bit(0)} v(xdut.t0_y)={vsupply} v(xdut.s0)={vsupply*(1-bit(0))} v(q0)={vsupply*bit(0)}
.ic v(q1)={vsupply*bit(1)} v(xdut.s1)={vsupply*(1-bit(1))} v(xdut.e1)={vsupply*bit(1)}
+ v(xdut.m1)={vsupply*(1 - bit(1) - bit(0) + 2*bit(1)*bit(0))} v(xdut.n1)={vsupply*(bit(1) + bit(0) - 2*bit(1)*bit(0))}
.ic v(q2)={vsupply*bit(2)} v(xdut.s2)={vsupply*(1-bit(2))} v(xdut.e2)={vsupply*bit(2)}
+ v(xdut.m2)={vsupply*(1 - bit(2) - bit(1) + 2*bit(2)*bit(1))} v(xdut.n2)={vsupply*(bit(2) + bit(1) - 2*bit(2)*bit(1))}
.ic v(q3)={vsupply*bit(3)} v(xdut.s3)={vsupply*(1-bit(3))} v(xdut.e3)={vsupply*bit(3)}
+ v(xdut.m3)={vsupply*(1 - bit(3) - bit(2) + 2*bit(3)*bit(2))} v(xdut.n3)={vsupply*(bit(3) + bit(2) - 2*bit(3)*bit(2))}
.ic v(q4)={vsupply*bit(4)} v(xdut.s4)={vsupply*(1-bit(4))} v(xdut.e4)={vsupply*bit(4)}
+ v(xdut.m4)={vsupply*(1 - bit(4) - bit(3) + 2*bit(4)*bit(3))} v(xdut.n4)={vsupply*(bit(4) + bit(3) - 2*bit(4)*bit(3))}
.ic v(q5)={vsupply*bit(5)} v(xdut.s5)={vsupply*(1-bit(5))} v(xdut.e5)={vsupply*bit(5)}
+ v(xdut.m5)={vsupply*(1 - bit(5) - bit(4) + 2*bit(5)*bit(4))} v(xdut.n5)={vsupply*(bit(5) + bit(4) - 2*bit(5)*bit(4))}
.ic v(q6)={vsupply*bit(6)} v(xdut.s6)={vsupply*(1-bit(6))} v(xdut.e6)={vsupply*bit(6)}
+ v(xdut.m6)={vsupply*(1 - bit(6) - bit(5) + 2*bit(6)*bit(5))} v(xdut.n6)={vsupply*(bit(6) + bit(5) - 2*bit(6)*bit(5))}
.ic v(q7)={vsupply*bit(7)} v(xdut.s7)={vsupply*(1-bit(7))} v(xdut.e7)={vsupply*bit(7)}
+ v(xdut.m7)={vsupply*(1 - bit(7) - bit(6) + 2*bit(7)*bit(6))} v(xdut.n7)={vsupply*(bit(7) + bit(6) - 2*bit(7)*bit(6))}
.ic v(q8)={vsupply*bit(8)} v(xdut.s8)={vsupply*(1-bit(8))} v(xdut.e8)={vsupply*bit(8)}
+ v(xdut.m8)={vsupply*(1 - bit(8) - bit(7) + 2*bit(8)*bit(7))} v(xdut.n8)={vsupply*(bit(8) + bit(7) - 2*bit(8)*bit(7))}
.ic v(q9)={vsupply*bit(9)} v(xdut.s9)={vsupply*(1-bit(9))} v(xdut.e9)={vsupply*bit(9)}
+ v(xdut.m9)={vsupply*(1 - bit(9) - bit(8) + 2*bit(9)*bit(8))} v(xdut.n9)={vsupply*(bit(9) + bit(8) - 2*bit(9)*bit(8))}
.ic v(q10)={vsupply*bit(10)} v(xdut.s10)={vsupply*(1-bit(10))} v(xdut.e10)={vsupply*bit(10)}
+ v(xdut.m10)={vsupply*(1 - bit(10) - bit(9) + 2*bit(10)*bit(9))} v(xdut.n10)={vsupply*(bit(10) + bit(9) - 2*bit(10)*bit(9))}
.ic v(q11)={vsupply*bit(11)} v(xdut.s11)={vsupply*(1-bit(11))} v(xdut.e11)={vsupply*bit(11)}
+ v(xdut.m11)={vsupply*(1 - bit(11) - bit(10) + 2*bit(11)*bit(10))} v(xdut.n11)={vsupply*(bit(11) + bit(10) - 2*bit(11)*bit(10))}
.ic v(q12)={vsupply*bit(12)} v(xdut.s12)={vsupply*(1-bit(12))} v(xdut.e12)={vsupply*bit(12)}
+ v(xdut.m12)={vsupply*(1 - bit(12) - bit(11) + 2*bit(12)*bit(11))} v(xdut.n12)={vsupply*(bit(12) + bit(11) - 2*bit(12)*bit(11))}
.ic v(q13)={vsupply*bit(13)} v(xdut.s13)={vsupply*(1-bit(13))} v(xdut.e13)={vsupply*bit(13)}
+ v(xdut.m13)={vsupply*(1 - bit(13) - bit(12) + 2*bit(13)*bit(12))} v(xdut.n13)={vsupply*(bit(13) + bit(12) - 2*bit(13)*bit(12))}

.control
tran 5p $&tstop uic
let vth = vsupply/2
let expected = preset + floor(window*fclk + 0.5)
if expected > 16383
  let expected = expected - 16384
end
echo "fcounter_preset: reading the count before and after the window"

* read the bits at each time
foreach tread 2e-9 19e-9
  let count = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13
    meas tran level find v(q$bit) at=$tread
    if level > vth
      let count = count + weight
    end
    let weight = 2*weight
  end
  echo "fcounter_preset: count at $tread s is $&count"
end
let count_error = count - expected
echo "count_after = $&count"
echo "count_error = $&count_error"
.endc
.end
