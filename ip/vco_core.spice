* Oscillator core

.subckt vco_core outp outn vtune vbp vdd vss

* tail
* The stack leaves the tail little room. At the operating point the pairs take 0.66 V of Vgs plus 0.85 to
* 0.90 V of Vsg, so the tail has only 0.2 V and runs near triode, giving 3.2 mA at tt and 2.6 mA at ss_hot
* instead of K times 100 uA. The pairs are wide to keep their drop small, and K is set by the loop gain.
xtail top vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1440 l=0.5 nf=288 ad=208.8 as=210.2 pd=1524 ps=1534 $ 36 vbp units, loop gain 2.7 at ss_hot in band 15

* cross-coupled pairs
xpp outp outn top vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 $ wide for low Vsg, leaves the tail its 0.2 V
xpn outn outp top vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 $ wide for low Vsg, leaves the tail its 0.2 V
xnp outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 $ lvt and wide for gm at ss_hot, tank common mode 0.66 V
xnn outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 $ lvt and wide for gm at ss_hot, tank common mode 0.66 V

* varactor segments
* Each pfet_01v8 works in inversion with its gate on vtune and its channel AC-coupled to the tank. The channel
* sits at 0.95 VDD, because the inversion step lies at Vgx of about -0.85 V and must land on vmid, and the well
* stays on VDD so the peaks keep below the junction knee. Every segment has its own divider. A shared tap adds
* its source resistance eight times over to the recovery from the start-up common-mode step (0.66 V to 0.51 V
* on the tank), which then takes some 30 ns and drifts the frequency by 7 MHz.
xcouplep0 outp xp0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.07 pF, eight times the varactor in full inversion
xupperp0 xp0 vdd vss sky130_fd_pr__res_high_po_0p35 l=2.7 $ 3.3 kOhm, settles the channel within 5 ns for 1 % of the loop gain
xlowerp0 xp0 vss vss sky130_fd_pr__res_high_po_0p35 l=68.3 $ 63 kOhm, holds the channel at 0.95 VDD
xvarp0 xp0 vtune xp0 vdd sky130_fd_pr__pfet_01v8 w=66 l=0.25 nf=6 ad=9.57 as=12.76 pd=67.74 ps=90.32 $ four per side give 70 MHz/V at vmid and tt
xcouplep1 outp xp1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.07 pF, eight times the varactor in full inversion
xupperp1 xp1 vdd vss sky130_fd_pr__res_high_po_0p35 l=2.7 $ 3.3 kOhm, settles the channel within 5 ns for 1 % of the loop gain
xlowerp1 xp1 vss vss sky130_fd_pr__res_high_po_0p35 l=68.3 $ 63 kOhm, holds the channel at 0.95 VDD
xvarp1 xp1 vtune xp1 vdd sky130_fd_pr__pfet_01v8 w=66 l=0.25 nf=6 ad=9.57 as=12.76 pd=67.74 ps=90.32 $ four per side give 70 MHz/V at vmid and tt
xcouplep2 outp xp2 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.07 pF, eight times the varactor in full inversion
xupperp2 xp2 vdd vss sky130_fd_pr__res_high_po_0p35 l=2.7 $ 3.3 kOhm, settles the channel within 5 ns for 1 % of the loop gain
xlowerp2 xp2 vss vss sky130_fd_pr__res_high_po_0p35 l=68.3 $ 63 kOhm, holds the channel at 0.95 VDD
xvarp2 xp2 vtune xp2 vdd sky130_fd_pr__pfet_01v8 w=66 l=0.25 nf=6 ad=9.57 as=12.76 pd=67.74 ps=90.32 $ four per side give 70 MHz/V at vmid and tt
xcouplep3 outp xp3 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.07 pF, eight times the varactor in full inversion
xupperp3 xp3 vdd vss sky130_fd_pr__res_high_po_0p35 l=2.7 $ 3.3 kOhm, settles the channel within 5 ns for 1 % of the loop gain
xlowerp3 xp3 vss vss sky130_fd_pr__res_high_po_0p35 l=68.3 $ 63 kOhm, holds the channel at 0.95 VDD
xvarp3 xp3 vtune xp3 vdd sky130_fd_pr__pfet_01v8 w=66 l=0.25 nf=6 ad=9.57 as=12.76 pd=67.74 ps=90.32 $ four per side give 70 MHz/V at vmid and tt
xcouplen0 outn xn0 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.07 pF, eight times the varactor in full inversion
xuppern0 xn0 vdd vss sky130_fd_pr__res_high_po_0p35 l=2.7 $ 3.3 kOhm, settles the channel within 5 ns for 1 % of the loop gain
xlowern0 xn0 vss vss sky130_fd_pr__res_high_po_0p35 l=68.3 $ 63 kOhm, holds the channel at 0.95 VDD
xvarn0 xn0 vtune xn0 vdd sky130_fd_pr__pfet_01v8 w=66 l=0.25 nf=6 ad=9.57 as=12.76 pd=67.74 ps=90.32 $ four per side give 70 MHz/V at vmid and tt
xcouplen1 outn xn1 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.07 pF, eight times the varactor in full inversion
xuppern1 xn1 vdd vss sky130_fd_pr__res_high_po_0p35 l=2.7 $ 3.3 kOhm, settles the channel within 5 ns for 1 % of the loop gain
xlowern1 xn1 vss vss sky130_fd_pr__res_high_po_0p35 l=68.3 $ 63 kOhm, holds the channel at 0.95 VDD
xvarn1 xn1 vtune xn1 vdd sky130_fd_pr__pfet_01v8 w=66 l=0.25 nf=6 ad=9.57 as=12.76 pd=67.74 ps=90.32 $ four per side give 70 MHz/V at vmid and tt
xcouplen2 outn xn2 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.07 pF, eight times the varactor in full inversion
xuppern2 xn2 vdd vss sky130_fd_pr__res_high_po_0p35 l=2.7 $ 3.3 kOhm, settles the channel within 5 ns for 1 % of the loop gain
xlowern2 xn2 vss vss sky130_fd_pr__res_high_po_0p35 l=68.3 $ 63 kOhm, holds the channel at 0.95 VDD
xvarn2 xn2 vtune xn2 vdd sky130_fd_pr__pfet_01v8 w=66 l=0.25 nf=6 ad=9.57 as=12.76 pd=67.74 ps=90.32 $ four per side give 70 MHz/V at vmid and tt
xcouplen3 outn xn3 sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ 1.07 pF, eight times the varactor in full inversion
xuppern3 xn3 vdd vss sky130_fd_pr__res_high_po_0p35 l=2.7 $ 3.3 kOhm, settles the channel within 5 ns for 1 % of the loop gain
xlowern3 xn3 vss vss sky130_fd_pr__res_high_po_0p35 l=68.3 $ 63 kOhm, holds the channel at 0.95 VDD
xvarn3 xn3 vtune xn3 vdd sky130_fd_pr__pfet_01v8 w=66 l=0.25 nf=6 ad=9.57 as=12.76 pd=67.74 ps=90.32 $ four per side give 70 MHz/V at vmid and tt

* centring capacitor
* Two plates in opposite directions keep the bottom-plate load equal on both sides.
xfixedp outp outn sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3 $ 0.84 pF each, centres the bands on the channels
xfixedn outn outp sky130_fd_pr__cap_mim_m3_1 w=20.3 l=20.3 $ matches xfixedp

.ends vco_core
