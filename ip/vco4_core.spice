* 4 GHz oscillator core

.subckt vco4_core outp outn vtune vbp vdd vss

* tail
xtail top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1600 l=0.5 nf=320 ad=232 as=233.45 pd=1692.8 ps=1703.38 $ 20 units of the 80.8 um vbp diode, 3.8 mA at tt

* cross-coupled pairs
* The pfet pair's gate area, not the coil, sets most of the drift with temperature. At ss the 360 um pfets of the
* 2 GHz core moved the 4 GHz core by 173 MHz from -40 to 85 C, 0.60 V of vtune, and 100 um pfets move it by 91 MHz.
* The 1.0 nH coil's parallel loss is close to the 2 GHz coil's, so the smaller pair still has the gain.
xpp outp outn top vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ loop gain 4.0 at ss, -40 C, 1.71 V, lvt for the tail's headroom there
xpn outn outp top vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ matches xpp
xnp outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98 $ lvt and wide for gm at ss, 85 C; its size hardly moves the drift
xnn outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=327.98 $ matches xnp

* quiet channel bias
* The divider and decoupling of the 2 GHz core, for the same start-up charge and supply rejection.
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
* The wells sit on VDD behind an RC near 500 kHz, as in the 2 GHz core, so that a supply tone does not move the
* varactors' threshold through the body.
xwellres well vdd vss sky130_fd_pr__res_high_po_0p35 l=4 $ about 5 kOhm
xwelldecap vss well vss vss sky130_fd_pr__nfet_01v8 w=800 l=10 nf=80 ad=116 as=118.32 pd=823.2 ps=839.66 $ 64 pF of gate, inverted at VDD

* varactor segments
* Each pfet_01v8 works in inversion with its gate on vtune and its channel AC-coupled to the tank through two
* plates and biased from quiet through its own leg, as in the 2 GHz core. Two segments a side give about
* 280 MHz/V near vmid, twice the 2 GHz core's gain, so the loop sees the same gain at the divided output.
xcouplep0a outp xp0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.07 pF, two per segment, about seven times the varactor in full inversion
xcouplep0b outp xp0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ coupling plate
xlegp0 xp0 quiet vss sky130_fd_pr__res_high_po_0p35 l=2.7 $ 3.65 kOhm, about 9 ns with the plates
xvarp0 xp0 vtune xp0 well sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 $ two a side for about 280 MHz/V, 0.5 um long to keep the overlap share of the vtune load low
xcouplep1a outp xp1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ coupling plate
xcouplep1b outp xp1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ coupling plate
xlegp1 xp1 quiet vss sky130_fd_pr__res_high_po_0p35 l=2.7 $ segment leg
xvarp1 xp1 vtune xp1 well sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 $ varactor
xcouplen0a outn xn0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ coupling plate
xcouplen0b outn xn0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ coupling plate
xlegn0 xn0 quiet vss sky130_fd_pr__res_high_po_0p35 l=2.7 $ segment leg
xvarn0 xn0 vtune xn0 well sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 $ varactor
xcouplen1a outn xn1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ coupling plate
xcouplen1b outn xn1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ coupling plate
xlegn1 xn1 quiet vss sky130_fd_pr__res_high_po_0p35 l=2.7 $ segment leg
xvarn1 xn1 vtune xn1 well sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 $ varactor

* fixed pair
* Two plates facing opposite ways keep the bottom-plate load equal on both sides. The pair holds the fixed share of
* the tank that grew when the pfet pair shrank, and puts band 0 at vmid about 50 MHz over 4.01 GHz at ss_hot.
xfixedp outp outn sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 $ 0.30 pF each
xfixedn outn outp sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 $ matches xfixedp

.ends vco4_core
