* Quadrature divider by 2

.subckt div2iq inp inn ip in qp qn vbn vdd vss

* input coupling
xcinp inp gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 105 fF, three times the clock gate, so the gate keeps three quarters of the swing
xcinn inn gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches xcinp
xbiastop vdd vcm vss sky130_fd_pr__res_high_po_0p35 l=35 $ 0.64 VDD on the clock gates leaves the tail 0.3 V at tt, about 20 uA
xbiasbottom vcm vss vss sky130_fd_pr__res_high_po_0p35 l=62 $ lower leg of the gate bias
xgatep gp vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=6 $ about 35 kOhm, so the gates settle within 4 ns of a step in the tank common mode
xgaten gn vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=6 $ matches xgatep

* master latch, I
xmtail mtail vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ 20 vbn units, 1 mA, half the divider's 3.6 mW
xmclkt mtrack gp mtail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ lvt and 12 um, so about 0.13 V of drive divides while the tank sees about 25 fF a side
xmclkh mhold gn mtail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ matches xmclkt
xmdatap in qn mtrack vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ lvt, steers the whole tail on the other latch's swing of about 0.85 V
xmdatan ip qp mtrack vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ matches xmdatap
xmkeepp in ip mhold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ twice the tracking pair for a firm hold and a self-resonance near 3.9 GHz, above the 2.2 GHz it must reach
xmkeepn ip in mhold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xmkeepp
xmloadp vdd ip vss sky130_fd_pr__res_high_po_1p41 l=2 $ about 740 Ohm, about 0.85 V of swing a side at tt, 1.41 um wide for the 1 mA it carries
xmloadn vdd in vss sky130_fd_pr__res_high_po_1p41 l=2 $ matches xmloadp

* slave latch, Q
* The slave copies I half an input period after the master takes it, so Q lags I by a quarter of its own period.
xstail stail vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 $ matches xmtail
xsclkt strack gn stail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ matches xmclkt
xsclkh shold gp stail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ matches xmclkt
xsdatap qn ip strack vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ matches xmdatap
xsdatan qp in strack vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ matches xmdatap
xskeepp qn qp shold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xmkeepp
xskeepn qp qn shold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matches xmkeepp
xsloadp vdd qp vss sky130_fd_pr__res_high_po_1p41 l=2 $ matches xmloadp
xsloadn vdd qn vss sky130_fd_pr__res_high_po_1p41 l=2 $ matches xmloadp

.ends div2iq
