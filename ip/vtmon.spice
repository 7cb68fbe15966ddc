* Tuning voltage monitor

.subckt vtmon vtune en vdd vss vt_hi vt_lo

* Enable inverter
xmeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
xmeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter

* Ladder
* Eight equal segments give taps at 2/8 (tlo) and 6/8 (thi) of VDD, 0.45 V and VDD - 0.45 V at 1.8 V.
xmladtop ltop enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 1 kOhm, matches mladbot so the taps stay symmetric
xrlad1 lad1 lbot vss sky130_fd_pr__res_high_po_0p69 l=75 ; 36 kOhm segments, 290 kOhm in all for about 6 uA
xrlad2 tlo lad1 vss sky130_fd_pr__res_high_po_0p69 l=75 ; one equal segment
xrlad3 lad3 tlo vss sky130_fd_pr__res_high_po_0p69 l=75 ; one equal segment
xrlad4 lad4 lad3 vss sky130_fd_pr__res_high_po_0p69 l=75 ; one equal segment
xrlad5 lad5 lad4 vss sky130_fd_pr__res_high_po_0p69 l=75 ; one equal segment
xrlad6 thi lad5 vss sky130_fd_pr__res_high_po_0p69 l=75 ; one equal segment
xrlad7 lad7 thi vss sky130_fd_pr__res_high_po_0p69 l=75 ; one equal segment
xrlad8 ltop lad7 vss sky130_fd_pr__res_high_po_0p69 l=75 ; one equal segment
xmladbot lbot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 1 kOhm, under 0.5 % of the ladder

* Bias current
xmbsw bsw enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; switch in series with the bias resistor, long because at l=0.15 it leaked 22 nA at ff, 85 C
xrbias bsw nb vss sky130_fd_pr__res_xhigh_po_0p35 l=80 ; about 590 kOhm for 2 uA
xmbn nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nmos bias diode, long for matching with the tails
xmbnoff nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the nmos bias gates at vss when off
xmpbfeed pb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1, 2 uA into the pmos diode
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; pmos bias diode, wide for a low overdrive that leaves the tail its headroom
xmpboff pb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the pmos bias gates at vdd when off

* High comparator input filter
* vtune carries about 190 mV of ripple at twice the oscillator frequency. The series resistor and the input
* gate form a pole near 200 MHz, which leaves about 10 mV of it, and vtune sees only the gate through it.
xrinh vtune vinh vss sky130_fd_pr__res_xhigh_po_0p35 l=50 ; about 370 kOhm

* High comparator
* The cross-coupled loads are twice the diode loads, which gives a few tens of mV of hysteresis.
xmh1 ah vinh th vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small input pair, a few fF on vtune
xmh2 bh thi th vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; matches mh1
xmhtail th nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1 with the bias diode, 2 uA
xmhd1 ah ah vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode load
xmhd2 bh bh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode load
xmhx1 ah bh vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cross-coupled load, twice the diode
xmhx2 bh ah vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cross-coupled load, twice the diode
xmhoff1 ah en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the loads at vdd when off
xmhoff2 bh en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the loads at vdd when off

* High comparator output
* The stage compares mirrors of both diode loads. A fixed sink against one side would trip at the tap on the
* way down, because that side's diode follows the input until the latch flips.
xmhsrc outh ah vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half of mhd1, up to 1 uA
xmhmir hm bh vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half of mhd2, up to 1 uA
xmhmd hm hm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; turns the other side's current into a sink
xmhsink outh hm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 1:1 with mhmd
xmhoutoff outh enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds outh low when off
xmhinvn xh outh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
xmhinvp xh outh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
* vt_hi = not xh and en
xmhnor1 hnorm xh vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; nor series pair, drives the wire to the logic
xmhnor2 vt_hi enb hnorm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; nor series pair
xmhnor3 vt_hi xh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nor pull-down
xmhnor4 vt_hi enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nor pull-down

* Low comparator input filter
xrinl vtune vinl vss sky130_fd_pr__res_xhigh_po_0p35 l=50 ; about 370 kOhm, as for the high comparator

* Low comparator
* A pmos pair, because an nmos pair would have no headroom with its gates near 0.45 V. The pair runs at a
* lower gm/Id than the nmos pair, so the cross-coupled loads are only 1.35 times the diode loads, which gives
* about the same hysteresis.
xml1 al vinl tl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide and short for weak inversion at the weaker pmos mobility, 0.5 um2 of gate as for mh1
xml2 bl tlo tl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches ml1
xmltail tl pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; 1:1 with the pmos bias diode, 2 uA
xmld1 al al vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; diode load
xmld2 bl bl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; diode load
xmlx1 al bl vss vss sky130_fd_pr__nfet_01v8 w=1.13 l=1 nf=1 ad=0.3277 as=0.3277 pd=2.84 ps=2.84 ; cross-coupled load, 1.35 times the diode
xmlx2 bl al vss vss sky130_fd_pr__nfet_01v8 w=1.13 l=1 nf=1 ad=0.3277 as=0.3277 pd=2.84 ps=2.84 ; cross-coupled load, 1.35 times the diode
xmloff1 al enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the loads at vss when off
xmloff2 bl enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; parks the loads at vss when off

* Low comparator output
* As for the high comparator, the stage compares mirrors of both diode loads. Its sink follows the input side,
* and it is held high when off, so at enable it starts from no flag.
xmlsink outl al vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half of mld1, up to 1 uA
xmlmir lm bl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half of mld2, up to 1 uA
xmlmd lm lm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; turns the other side's current into a source
xmlsrc outl lm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1:1 with mlmd
xmloutoff outl en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds outl high when off
* vt_lo = not outl and en
xmlnor1 lnorm outl vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; nor series pair, drives the wire to the logic
xmlnor2 vt_lo enb lnorm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; nor series pair
xmlnor3 vt_lo outl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nor pull-down
xmlnor4 vt_lo enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nor pull-down

.ends vtmon
