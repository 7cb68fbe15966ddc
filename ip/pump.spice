* Charge pump

.subckt pump up upb dn dnb out iref t0 t1 t2 t3 t4 hold vset vdd vss

* Reference mirror
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; four 2.5 uA units take the 10 uA iref
xmbias vbpr iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 5 uA for the amplifier's pmos tail
xmbiasp vbpr vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; low overdrive keeps vbpr headroom at ss_hot

* Sink array
xmsink ns iref vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 ; 24 units of 2 by 2 um give the 60 uA floor, sized for matching against the replica
xmsink0 ns gn0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 unit for t0
xmsink1 ns gn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 2 units for t1
xmsink2 ns gn2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; 4 units for t2
xmsink3 ns gn3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 ; 8 units for t3
xmsink4 ns gn4 vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 ; 16 units for t4

* Source array
* Wide units keep the source overdrive near 0.15 V, so vbpc stays above the nmos input pair's drain limit at high out.
xmsource ps vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 ; 24 units of 5 um, L = 1 um for matching against the replica
xmsource0 ps gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1 unit for t0
xmsource1 ps gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; 2 units for t1
xmsource2 ps gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; 4 units for t2
xmsource3 ps gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; 8 units for t3
xmsource4 ps gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 ; 16 units for t4

* Trim gate switches
xmtgn0 gn0 t0 iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static gate switch, minimum size
xmtgnp0 gn0 tb0 iref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static gate switch
xmoffn0 gn0 tb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds an unused sink off
xmtgp0 gp0 t0 vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static gate switch
xmtgpp0 gp0 tb0 vbpc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static gate switch
xmoffp0 gp0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds an unused source off
xminvn0 tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
xminvp0 tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
xmtgn1 gn1 t1 iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static gate switch, minimum size
xmtgnp1 gn1 tb1 iref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static gate switch
xmoffn1 gn1 tb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds an unused sink off
xmtgp1 gp1 t1 vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static gate switch
xmtgpp1 gp1 tb1 vbpc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static gate switch
xmoffp1 gp1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds an unused source off
xminvn1 tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
xminvp1 tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
xmtgn2 gn2 t2 iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static gate switch, minimum size
xmtgnp2 gn2 tb2 iref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static gate switch
xmoffn2 gn2 tb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds an unused sink off
xmtgp2 gp2 t2 vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static gate switch
xmtgpp2 gp2 tb2 vbpc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static gate switch
xmoffp2 gp2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds an unused source off
xminvn2 tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
xminvp2 tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
xmtgn3 gn3 t3 iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static gate switch, minimum size
xmtgnp3 gn3 tb3 iref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static gate switch
xmoffn3 gn3 tb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds an unused sink off
xmtgp3 gp3 t3 vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static gate switch
xmtgpp3 gp3 tb3 vbpc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static gate switch
xmoffp3 gp3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds an unused source off
xminvn3 tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
xminvp3 tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
xmtgn4 gn4 t4 iref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static gate switch, minimum size
xmtgnp4 gn4 tb4 iref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static gate switch
xmoffn4 gn4 tb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds an unused sink off
xmtgp4 gp4 t4 vbpc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static gate switch
xmtgpp4 gp4 tb4 vbpc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static gate switch
xmoffp4 gp4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds an unused source off
xminvn4 tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
xminvp4 tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter

* Steering switches
xmupout out upbi ps vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; 30 mV drop at 137.5 uA
xmupdump dump upi ps vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; matches mupout
xmdnout out dni ns vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; 30 mV drop at 137.5 uA
xmdndump dump dnbi ns vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 ; matches mdnout

* Replica branch
xmrepsource rp vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 ; sixteen source units, 40 uA, large for matching against the array
xmrepup rep vss rp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; always on, half the steering switch
xmrepdn rep vdd rn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; always on, half the steering switch
xmrepsink rn iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 ; sixteen sink units, 40 uA

* Replica amplifier, nmos pair
xmtailn tn iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; 5 uA tail
xminn1 an rep tn vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; large area for offset, low overdrive for input range
xminn2 vbpc out tn vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; matches minn1
xmloadn1 an an vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; same current density as the source array
xmloadn2 vbpc an vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; matches mloadn1

* Replica amplifier, pmos pair
xmtailp tp vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; 5 uA tail
xminp1 bp1 rep tp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; wide for input range near vdd - 0.35 V, L = 0.5 um halves its gate area on out
xminp2 bp2 out tp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; matches minp1
xmloadp1 bp1 bp1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode load, long for offset
xmfoldp1 vbpc bp1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sinks the minp1 current from vbpc
xmloadp2 bp2 bp2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode load, long for offset
xmfoldp2 cp bp2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirrors minp2
xmturn cp cp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; turns the minp2 current round
xmfoldp3 vbpc cp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; sources the minp2 current into vbpc

* Dump follower
* Hold the dump node at out so the steered-off current does not disturb the replica node. The arrays' mismatch
* current flows into dump between pulses, and each mV that it lifts dump off out costs about 8 ps of static phase
* at ss_hot, so the follower runs 40 uA a half (0.2 to 0.3 mS). It still sinks or sources less than the array
* current, so a long single-sided pulse drives dump to a rail without touching out or rep.
* The nmos half alone follows out near the top of the window, where a standard pfet diode load (1.2 V of
* gate drive) would push mfinn1 into triode and leave dump 90 mV low, so its loads are lvt.
xmftailn ftn iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 ; 40 uA tail, sixteen iref units
xmfinn1 fan out ftn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; weak inversion at 20 uA for gm, L = 0.5 um halves its gate area on out
xmfinn2 dump dump ftn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; matches mfinn1
xmfloadn1 fan fan vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; diode load, lvt so fan sits high enough for mfinn1 to stay saturated at VDD - 0.35 V
xmfloadn2 dump fan vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; matches mfloadn1
xmftailp ftp vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=16 ad=5.8 as=6.525 pd=46.32 ps=52.11 ; 40 uA tail, eight times mbiasp
xmfinp1 fbp1 out ftp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; W/L of 80 keeps the follower's conductance, a quarter of the former gate area on out
xmfinp2 fbp2 dump ftp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; matches mfinp1
xmfloadp1 fbp1 fbp1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 ; diode load, long for offset
xmffoldp1 dump fbp1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 ; sinks the mfinp1 current
xmfloadp2 fbp2 fbp2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 ; diode load, long for offset
xmffoldp2 fcp fbp2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 ; mirrors mfinp2
xmfturn fcp fcp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; turns the mfinp2 current round
xmffoldp3 dump fcp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; sources the mfinp2 current into dump
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF absorbs the charge of short single-sided pulses
xcdumpgate dump vss sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4 ; 0.26 pF stands in for the gate that the follower's pmos pair no longer puts on dump, which held the long-pulse matching

* Compensation
* Miller capacitor from the amplifier output to the replica node splits the two high-impedance poles.
xcc vbpc rep sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF

* Hold gating
xmhinvn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
xmhinvp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
* upi = up and not hold, upbi its complement
xmupnor1 upnorm upb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair in the nor, wide so its rise keeps pace with the nand fall
xmupnor2 upi hold upnorm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; series pair in the nor
xmupnor3 upi upb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nor pull-down
xmupnor4 upi hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nor pull-down
xmupnand1 upbi up upnandm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair in the nand
xmupnand2 upnandm holdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair in the nand
xmupnand3 upbi up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand pull-up
xmupnand4 upbi holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand pull-up
* dni = dn and not hold, dnbi its complement
* The static phase drifts from positive at 0.35 V to negative at VDD - 0.35 V (16 to -6 ps at ss_hot with equal
* nor pull-ups). Narrower dn nor pull-ups delay the dn turn-on and centre that drift on zero over the window.
xmdnnor1 dnnorm dnb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series pair in the nor, 3 um against 4 um on the up side, moves the static phase about -10 ps
xmdnnor2 dni hold dnnorm vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; series pair in the nor
xmdnnor3 dni dnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nor pull-down
xmdnnor4 dni hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nor pull-down
xmdnnand1 dnbi dn dnnandm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair in the nand
xmdnnand2 dnnandm holdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; series pair in the nand
xmdnnand3 dnbi dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand pull-up
xmdnnand4 dnbi holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nand pull-up

* Hold switch
xmholdn out hold vset vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; about 400 Ohm with mholdp, small beside the filter resistor
xmholdp out holdb vset vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; about 400 Ohm with mholdn

.ends pump
