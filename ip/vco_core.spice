* Oscillator core

.subckt vco_core outp outn vtune vbp vdd vss

* tail
* At ss, -40 C and 1.71 V a pfet_01v8 pair needs about 0.97 V of Vsg, which left the tail 40 mV and a loop
* gain of 1.9. The lvt pair needs about 0.3 V less, so the tail keeps about 0.24 V there.
xtail top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1600 l=0.5 nf=320 ad=232 as=233.45 pd=1692.8 ps=1703.38 $ about 20 units of the 80.8 um vbp diode, loop gain 3.1 at ss_hot in band 15

* cross-coupled pairs
xpp outp outn top vdd sky130_fd_pr__pfet_01v8_lvt w=360 l=0.35 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02 $ lvt for headroom at ss and -40 C, at its minimum length
xpn outn outp top vdd sky130_fd_pr__pfet_01v8_lvt w=360 l=0.35 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02 $ matches xpp
xnp outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98 $ lvt and wide for gm at ss_hot
xnn outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98 $ matches xnp

* quiet channel bias
* The divider sets 0.97 VDD, and with 330 pF of decoupling its corner is near 280 kHz, well under the loop bandwidth,
* so supply ripple above it does not reach the varactor channels. The decoupling must stay this large, because
* the start-up step of the tank common mode (0.66 V to 0.50 V) dumps about 2.6 pC into this node through the
* legs, and it relaxes only at the corner. The frequency then drifts by under 0.4 MHz.
xquietup quiet vdd vss sky130_fd_pr__res_high_po_0p35 l=0.8 $ 1.76 kOhm
xquietdn quiet vss vss sky130_fd_pr__res_high_po_0p35 l=60 $ 60.7 kOhm, sets 0.972 VDD
xdecap0 vss quiet vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58 $ 79 pF of gate, inverted at every corner
xdecap1 vss quiet vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58
xdecap2 vss quiet vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58
xdecap3 vss quiet vss vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58
xquietmim0 quiet vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 $ 0.8 pF, stacked over the gate decoupling
xquietmim1 quiet vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xquietmim2 quiet vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xquietmim3 quiet vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xquietmim4 quiet vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xquietmim5 quiet vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xquietmim6 quiet vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xquietmim7 quiet vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xquietmim8 quiet vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xquietmim9 quiet vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xquietmim10 quiet vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xquietmim11 quiet vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xquietmim12 quiet vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xquietmim13 quiet vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xquietmim14 quiet vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xquietmim15 quiet vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xquietmim16 quiet vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xquietmim17 quiet vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xquietmim18 quiet vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xquietmim19 quiet vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

* varactor well
* The varactor wells sit on VDD behind an RC near 500 kHz. A 10 MHz supply tone on the wells moved the varactors'
* threshold through the body and gave about 60 MHz/V of pushing, nearly all of the oscillator's tone pushing. The
* resistor stays small because the channel peaks forward-bias the well junctions slightly, and their rectified
* current lifts the well by its drop. The pair's wells stay on VDD, because their share of the pushing partly
* cancels the tail's, which comes through the tail's drain conductance.
xwellres well vdd vss sky130_fd_pr__res_high_po_0p35 l=4 $ about 5 kOhm
xwelldecap vss well vss vss sky130_fd_pr__nfet_01v8 w=800 l=10 nf=80 ad=116 as=118.32 pd=823.2 ps=839.66 $ 64 pF of gate, inverted at VDD

* varactor segments
* Each pfet_01v8 works in inversion with its gate on vtune and its channel AC-coupled to the tank, and its
* well stays at VDD so the channel peaks keep below the junction knee. All eight share one offset, since the
* tank swing of about 0.5 V a side already spreads each C-V step over more than 0.6 V of vtune. The 0.5 um
* length keeps the overlap share of the vtune load low, and the channel at 0.97 VDD centres the steepest part of
* the curve on vmid.
* Each segment returns to quiet through its own leg, so the channels recover from the start-up step with a time
* constant of about 9 ns. Seen through their plates the eight 3.65 kOhm legs put about 1.8 kOhm across the tank, which
* adds about a seventh to the coil loss (about 260 Ohm in parallel at 2 GHz).
xcouplep0a outp xp0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.07 pF, two per segment, about seven times the varactor in full inversion
xcouplep0b outp xp0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ coupling plate
xlegp0 xp0 quiet vss sky130_fd_pr__res_high_po_0p35 l=2.7 $ 3.65 kOhm, about 9 ns with the plates
xvarp0 xp0 vtune xp0 well sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=8 ad=10.15 as=12.687 pd=72.32 ps=90.4 $ four per side give 140 MHz/V over vmid +-0.15 V at tt
xcouplep1a outp xp1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ coupling plate
xcouplep1b outp xp1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ coupling plate
xlegp1 xp1 quiet vss sky130_fd_pr__res_high_po_0p35 l=2.7 $ segment leg
xvarp1 xp1 vtune xp1 well sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=8 ad=10.15 as=12.687 pd=72.32 ps=90.4 $ varactor
xcouplep2a outp xp2 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ coupling plate
xcouplep2b outp xp2 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ coupling plate
xlegp2 xp2 quiet vss sky130_fd_pr__res_high_po_0p35 l=2.7 $ segment leg
xvarp2 xp2 vtune xp2 well sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=8 ad=10.15 as=12.687 pd=72.32 ps=90.4 $ varactor
xcouplep3a outp xp3 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ coupling plate
xcouplep3b outp xp3 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ coupling plate
xlegp3 xp3 quiet vss sky130_fd_pr__res_high_po_0p35 l=2.7 $ segment leg
xvarp3 xp3 vtune xp3 well sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=8 ad=10.15 as=12.687 pd=72.32 ps=90.4 $ varactor
xcouplen0a outn xn0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ coupling plate
xcouplen0b outn xn0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ coupling plate
xlegn0 xn0 quiet vss sky130_fd_pr__res_high_po_0p35 l=2.7 $ segment leg
xvarn0 xn0 vtune xn0 well sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=8 ad=10.15 as=12.687 pd=72.32 ps=90.4 $ varactor
xcouplen1a outn xn1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ coupling plate
xcouplen1b outn xn1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ coupling plate
xlegn1 xn1 quiet vss sky130_fd_pr__res_high_po_0p35 l=2.7 $ segment leg
xvarn1 xn1 vtune xn1 well sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=8 ad=10.15 as=12.687 pd=72.32 ps=90.4 $ varactor
xcouplen2a outn xn2 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ coupling plate
xcouplen2b outn xn2 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ coupling plate
xlegn2 xn2 quiet vss sky130_fd_pr__res_high_po_0p35 l=2.7 $ segment leg
xvarn2 xn2 vtune xn2 well sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=8 ad=10.15 as=12.687 pd=72.32 ps=90.4 $ varactor
xcouplen3a outn xn3 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ coupling plate
xcouplen3b outn xn3 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ coupling plate
xlegn3 xn3 quiet vss sky130_fd_pr__res_high_po_0p35 l=2.7 $ segment leg
xvarn3 xn3 vtune xn3 well sky130_fd_pr__pfet_01v8 w=70 l=0.5 nf=8 ad=10.15 as=12.687 pd=72.32 ps=90.4 $ varactor

* centring capacitor
* Two plates in opposite directions keep the bottom-plate load equal on both sides. The drawn bank's off state
* carries about 0.25 pF more than its first schematic, which left band 0 at vmid 1.988 GHz at ss_hot, under the
* logic's keep floor of 1.990 GHz for the 2.000 GHz channel, so the plates lost about 0.15 pF between them.
xfixedp outp outn sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.52 pF each, puts band 0 at vmid near 2.04 GHz at ss_hot
xfixedn outn outp sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ matches xfixedp

.ends vco_core
