* LO buffer

.subckt lo_buffer inp inn lo_p lo_n dclk vbn vdd vss

* input coupling
* The pair is AC-coupled because the tank common mode (0.5 to 0.66 V) leaves its tail no room.
xcinp inp gp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF, five times the pair gate
xcinn inn gn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ matches xcinp
xbiastop vdd vcm vss sky130_fd_pr__res_high_po_0p35 l=20 $ gate bias near 0.58 VDD, 40 uA
xbiasbottom vcm vss vss sky130_fd_pr__res_high_po_0p35 l=28 $ lower leg of the gate bias
xgatep gp vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=40 $ 230 kOhm, corner far below the LO
xgaten gn vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=40 $ matches xgatep

* CML stage
xtail source vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 $ 10 vbn units, 500 uA
xpairp cn gp source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ switches fully on 0.3 V of input
xpairn cp gn source vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ matches xpairp
xloadp vdd cn vss sky130_fd_pr__res_high_po_0p69 l=2.4 $ about 1.2 kOhm, 0.9 V swing
xloadn vdd cp vss sky130_fd_pr__res_high_po_0p69 l=2.4 $ matches xloadp

* CML to CMOS
* Each path starts with an AC-coupled inverter held at its own trip point by a feedback resistor, so the
* duty does not depend on the CML common mode.
xcouplep cn dp sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, about 2.5 times the inverter input
xfeedbackp ep dp vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ 115 kOhm, self-bias
xinv1pp ep dp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ first stage, full swing at ss and -40 C
xinv1pn ep dp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first stage, full swing at ss and -40 C
xcouplen cp dn sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 34 fF, about 2.5 times the inverter input
xfeedbackn en dn vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ 115 kOhm, self-bias
xinv1np en dn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ first stage, full swing at ss and -40 C
xinv1nn en dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first stage, full swing at ss and -40 C

* cross-coupled keeper
* Weak back-to-back inverters pull the two paths into antiphase, so both duties sit near 50 %.
xkeeppp en ep vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ a quarter of a first stage
xkeeppn en ep vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a quarter of a first stage
xkeepnp ep en vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ a quarter of a first stage
xkeepnn ep en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a quarter of a first stage

* output drivers
xinv2pp fp ep vdd vdd sky130_fd_pr__pfet_01v8 w=11.5 l=0.15 nf=5 ad=2.001 as=2.001 pd=15.54 ps=15.54 $ P/N of 2.9 trims the duty to 50 %
xinv2pn fp ep vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ P/N of 2.9 trims the duty to 50 %
xinv3pp lo_p fp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32 $ drives 100 fF with about 90 ps edges
xinv3pn lo_p fp vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ drives 100 fF with about 90 ps edges
xinv2np fn en vdd vdd sky130_fd_pr__pfet_01v8 w=11.5 l=0.15 nf=5 ad=2.001 as=2.001 pd=15.54 ps=15.54 $ P/N of 2.9 trims the duty to 50 %
xinv2nn fn en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ P/N of 2.9 trims the duty to 50 %
xinv3np lo_n fn vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=6 ad=2.175 as=2.9 pd=16.74 ps=22.32 $ drives 100 fF with about 90 ps edges
xinv3nn lo_n fn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ drives 100 fF with about 90 ps edges

* divider clock
xclock1p gclock en vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 nf=2 ad=0.5437 as=1.087 pd=4.33 ps=8.66 $ light load on the lo_n path
xclock1n gclock en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ light load on the lo_n path
xclock2p dclk gclock vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ drives about 20 fF of TSPC gates
xclock2n dclk gclock vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives about 20 fF of TSPC gates

.ends lo_buffer
