* Phase-frequency detector

.subckt pfd ref div up upb dn dnb vdd vss

* Reference flip-flop
* x is precharged while the clock is low and reset is off, y falls on the clock's rising edge while x is
* high, and reset discharges x, so a reset that ends with the clock still high cannot fire it again.
xmupx1 upxm rst vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series precharge, small for a light clock load
xmupx2 upx ref upxm vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series precharge
xmupx3 upx rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reset discharge, fast so the overlap stays short
xmupy1 upy upx vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pulls y high on reset
xmupy2 upy ref upym vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series evaluate on the clock edge
xmupy3 upym upx vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series evaluate
xmupq1 upq upy vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; state inverter
xmupq2 upq upy vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; state inverter
xmupk1 upy upq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, loses to the evaluate and reset paths
xmupk2 upy upq vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
* Drive the switches with two matched stages, an inverter pair for the true output and a pass gate
* then an inverter for the complement, so both edges cross together.
xmupa1 uptrue upq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first stage, true path
xmupa2 uptrue upq vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; first stage, true path
xmupb1 uppass vdd upq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; always-on pass gate, delay of one stage
xmupb2 uppass vss upq vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; always-on pass gate
xmupo1 up uptrue vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; output stage, drives the pump gating gates
xmupo2 up uptrue vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; output stage
xmupob1 upb uppass vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; output stage, matches the true path
xmupob2 upb uppass vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; output stage

* Divider flip-flop
xmdnx1 dnxm rst vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series precharge, small for a light clock load
xmdnx2 dnx div dnxm vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series precharge
xmdnx3 dnx rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reset discharge, fast so the overlap stays short
xmdny1 dny dnx vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; pulls y high on reset
xmdny2 dny div dnym vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series evaluate on the clock edge
xmdny3 dnym dnx vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series evaluate
xmdnq1 dnq dny vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; state inverter
xmdnq2 dnq dny vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; state inverter
xmdnk1 dny dnq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper, loses to the evaluate and reset paths
xmdnk2 dny dnq vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak keeper
* Drive the switches with two matched stages, an inverter pair for the true output and a pass gate
* then an inverter for the complement, so both edges cross together.
xmdna1 dntrue dnq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; first stage, true path
xmdna2 dntrue dnq vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; first stage, true path
xmdnb1 dnpass vdd dnq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; always-on pass gate, delay of one stage
xmdnb2 dnpass vss dnq vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; always-on pass gate
xmdno1 dn dntrue vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; output stage, drives the pump gating gates
xmdno2 dn dntrue vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; output stage
xmdnob1 dnb dnpass vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; output stage, matches the true path
xmdnob2 dnb dnpass vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; output stage

* Reset and
xmand1 bothb upq vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand pull-up
xmand2 bothb dnq vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand pull-up
xmand3 bothb upq andm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand series pair
xmand4 andm dnq vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nand series pair
xmand5 both bothb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the delay stage
xmand6 both bothb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the delay stage

* Reset delay
* Build the delay from inverters with hvt pull-ups. Their delay spreads less over the corners than that of
* standard devices, because the hvt threshold rises at cold and offsets the fast process, which keeps the
* overlap within 250 to 400 ps.
xmdel1 slowb both vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; delay stage
xmdel2 slowb both vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; delay stage, hvt pull-up
xmdel3 rst slowb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; drives both reset inputs
xmdel4 rst slowb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; drives both reset inputs, hvt

.ends pfd
