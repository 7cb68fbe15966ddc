* Lock window

.subckt lockwin ref div up dn lead_ref lead_div vdd vss

* Each half samples its detector output about 1.05 ns after its own clock edge at tt. The output
* is still high then only when that clock led by more than the window. The delay is two ramps of a
* wide hvt pull-up into a MIM capacitor, because at w=4 l=0.15 the hvt device is slower at ff_cold
* than at tt, like the detector's reset path, and so the window holds within 0.7 to 1.5 ns over
* the corners. The ramps are sized to centre the window between tt (shortest) and ss at -40 C
* with cap high (longest).

* Reference delay, first half
xmri1n rx1 ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; input inverter, minimum for a light clock load
xmri1p rx1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; input inverter, twice the nfet
xmri2n rx2 rx1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; taper
xmri2p rx2 rx1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; taper
xmri3n rx3 rx2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sharp fall into the slow stage, so its input edge adds no spread
xmri3p rx3 rx2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; only the falling edge is timed
xmrs1p rx4 rx3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; timed pull-up, hvt at w=4 for its corner behaviour
xmrs1n rx4 rx3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; resets the ramp on the falling clock edge
xcr1 rx4 vss sky130_fd_pr__cap_mim_m3_1 w=11.45 l=11.45 ; ramp capacitor, about 0.26 pF, sets the window; at 12.3 um the window reached 1.71 ns at ss, -40 C, 1.71 V, cap high
xmrt1n rx5 rx4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; senses the ramp
xmrt1p rx5 rx4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; senses the ramp
xmri5n rx6 rx5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; taper
xmri5p rx6 rx5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; taper
xmri6n rx7 rx6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sharp fall into the slow stage
xmri6p rx7 rx6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; only the falling edge is timed

* Reference delay, second half
xmrs2p rx8 rx7 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; timed pull-up, as in the first half
xmrs2n rx8 rx7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; resets the ramp
xcr2 rx8 vss sky130_fd_pr__cap_mim_m3_1 w=11.45 l=11.45 ; ramp capacitor, as in the first half
xmrt2n rcn rx8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; senses the ramp, drives four clock gates
xmrt2p rcn rx8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; senses the ramp
xmrcpn rcp rcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; true clock, four gates
xmrcpp rcp rcn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; true clock, four gates

* Reference sampling flip-flop
xmrmd1 rma up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; data pull-up, small for a light load on the detector output
xmrmc1 rmx rcp rma vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; opens while the clock is low
xmrmc2 rmx rcn rmb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; opens while the clock is low
xmrmd2 rmb up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data pull-down, minimum
xmrmin rmy rmx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; master inverter
xmrmip rmy rmx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; master inverter
xmrmk1 rmka rmy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; master keeper, minimum
xmrmk2 rmx rcn rmka vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; master keeper, on while the clock is high
xmrmk3 rmx rcp rmkb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; master keeper
xmrmk4 rmkb rmy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; master keeper
xmrsd1 rsa rmx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; slave input
xmrsc1 rsx rcn rsa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; opens while the clock is high
xmrsc2 rsx rcp rsb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; opens while the clock is high
xmrsd2 rsb rmx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slave input
xmrsin rsy rsx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slave inverter
xmrsip rsy rsx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; slave inverter
xmrsk1 rska rsy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slave keeper, minimum
xmrsk2 rsx rcp rska vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slave keeper, on while the clock is low
xmrsk3 rsx rcn rskb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slave keeper
xmrsk4 rskb rsy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slave keeper
xmron lead_ref rsy vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; output, drives the wire to the logic
xmrop lead_ref rsy vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; output

* Divided-clock delay, first half
xmdi1n dx1 div vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; input inverter, minimum for a light clock load
xmdi1p dx1 div vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; input inverter, twice the nfet
xmdi2n dx2 dx1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; taper
xmdi2p dx2 dx1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; taper
xmdi3n dx3 dx2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sharp fall into the slow stage, so its input edge adds no spread
xmdi3p dx3 dx2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; only the falling edge is timed
xmds1p dx4 dx3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; timed pull-up, hvt at w=4 for its corner behaviour
xmds1n dx4 dx3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; resets the ramp on the falling clock edge
xcd1 dx4 vss sky130_fd_pr__cap_mim_m3_1 w=11.45 l=11.45 ; ramp capacitor, about 0.26 pF, sets the window; at 12.3 um the window reached 1.73 ns at ss, -40 C, 1.71 V, cap high
xmdt1n dx5 dx4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; senses the ramp
xmdt1p dx5 dx4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; senses the ramp
xmdi5n dx6 dx5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; taper
xmdi5p dx6 dx5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; taper
xmdi6n dx7 dx6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sharp fall into the slow stage
xmdi6p dx7 dx6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; only the falling edge is timed

* Divided-clock delay, second half
xmds2p dx8 dx7 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; timed pull-up, as in the first half
xmds2n dx8 dx7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; resets the ramp
xcd2 dx8 vss sky130_fd_pr__cap_mim_m3_1 w=11.45 l=11.45 ; ramp capacitor, as in the first half
xmdt2n dcn dx8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; senses the ramp, drives four clock gates
xmdt2p dcn dx8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; senses the ramp
xmdcpn dcp dcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; true clock, four gates
xmdcpp dcp dcn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; true clock, four gates

* Divided-clock sampling flip-flop
xmdmd1 dma dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; data pull-up, small for a light load on the detector output
xmdmc1 dmx dcp dma vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; opens while the clock is low
xmdmc2 dmx dcn dmb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; opens while the clock is low
xmdmd2 dmb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; data pull-down, minimum
xmdmin dmy dmx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; master inverter
xmdmip dmy dmx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; master inverter
xmdmk1 dmka dmy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; master keeper, minimum
xmdmk2 dmx dcn dmka vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; master keeper, on while the clock is high
xmdmk3 dmx dcp dmkb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; master keeper
xmdmk4 dmkb dmy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; master keeper
xmdsd1 dsa dmx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; slave input
xmdsc1 dsx dcn dsa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; opens while the clock is high
xmdsc2 dsx dcp dsb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; opens while the clock is high
xmdsd2 dsb dmx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slave input
xmdsin dsy dsx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slave inverter
xmdsip dsy dsx vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; slave inverter
xmdsk1 dska dsy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slave keeper, minimum
xmdsk2 dsx dcp dska vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slave keeper, on while the clock is low
xmdsk3 dsx dcn dskb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slave keeper
xmdsk4 dskb dsy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slave keeper
xmdon lead_div dsy vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; output, drives the wire to the logic
xmdop lead_div dsy vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; output

.ends lockwin
