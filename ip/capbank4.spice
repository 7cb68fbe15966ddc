* 4 GHz switched capacitor bank

.subckt capbank4 outp outn b0 b1 b2 b3 vdd vss

* bit inverters
* Each drives only the bias resistors of its bit, so minimum size will do.
xinvp0 off0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static load
xinvn0 off0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static load
xinvp1 off1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static load
xinvn1 off1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static load
xinvp2 off2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static load
xinvn2 off2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static load
xinvp3 off3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static load
xinvn3 off3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static load

* unit cells
* A unit is two MIM plates with an nfet_01v8_lvt switch between them, as in the 2 GHz bank. Both top
* plates face the tank, and the switch nodes are tied through xhigh_po resistors to the inverted bit, so an off
* switch sits at VDD on both sides and an on switch at 0 V with the full VDD on its gate.

* bit 0
xmimp0_0 outp a0_0 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ about 65 fF a plate, 30 fF and about 33 MHz a unit near mid band at tt
xsw0_0 a0_0 b0 c0_0 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 30 um for Q 33 with every bit on at ss_hot, against 24 with 22 um
xmimn0_0 outn c0_0 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xbiasa0_0 a0_0 off0 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ about 170 kOhm, as in the 2 GHz bank
xbiasc0_0 c0_0 off0 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias

* bit 1
xmimp1_0 outp a1_0 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xsw1_0 a1_0 b1 c1_0 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit switch
xmimn1_0 outn c1_0 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xbiasa1_0 a1_0 off1 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xbiasc1_0 c1_0 off1 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xmimp1_1 outp a1_1 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xsw1_1 a1_1 b1 c1_1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit switch
xmimn1_1 outn c1_1 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xbiasa1_1 a1_1 off1 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xbiasc1_1 c1_1 off1 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias

* bit 2
xmimp2_0 outp a2_0 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xsw2_0 a2_0 b2 c2_0 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit switch
xmimn2_0 outn c2_0 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xbiasa2_0 a2_0 off2 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xbiasc2_0 c2_0 off2 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xmimp2_1 outp a2_1 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xsw2_1 a2_1 b2 c2_1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit switch
xmimn2_1 outn c2_1 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xbiasa2_1 a2_1 off2 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xbiasc2_1 c2_1 off2 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xmimp2_2 outp a2_2 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xsw2_2 a2_2 b2 c2_2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit switch
xmimn2_2 outn c2_2 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xbiasa2_2 a2_2 off2 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xbiasc2_2 c2_2 off2 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xmimp2_3 outp a2_3 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xsw2_3 a2_3 b2 c2_3 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit switch
xmimn2_3 outn c2_3 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xbiasa2_3 a2_3 off2 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xbiasc2_3 c2_3 off2 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias

* bit 3
xmimp3_0 outp a3_0 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xsw3_0 a3_0 b3 c3_0 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit switch
xmimn3_0 outn c3_0 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xbiasa3_0 a3_0 off3 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xbiasc3_0 c3_0 off3 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xmimp3_1 outp a3_1 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xsw3_1 a3_1 b3 c3_1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit switch
xmimn3_1 outn c3_1 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xbiasa3_1 a3_1 off3 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xbiasc3_1 c3_1 off3 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xmimp3_2 outp a3_2 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xsw3_2 a3_2 b3 c3_2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit switch
xmimn3_2 outn c3_2 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xbiasa3_2 a3_2 off3 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xbiasc3_2 c3_2 off3 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xmimp3_3 outp a3_3 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xsw3_3 a3_3 b3 c3_3 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit switch
xmimn3_3 outn c3_3 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xbiasa3_3 a3_3 off3 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xbiasc3_3 c3_3 off3 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xmimp3_4 outp a3_4 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xsw3_4 a3_4 b3 c3_4 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit switch
xmimn3_4 outn c3_4 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xbiasa3_4 a3_4 off3 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xbiasc3_4 c3_4 off3 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xmimp3_5 outp a3_5 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xsw3_5 a3_5 b3 c3_5 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit switch
xmimn3_5 outn c3_5 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xbiasa3_5 a3_5 off3 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xbiasc3_5 c3_5 off3 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xmimp3_6 outp a3_6 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xsw3_6 a3_6 b3 c3_6 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit switch
xmimn3_6 outn c3_6 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xbiasa3_6 a3_6 off3 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xbiasc3_6 c3_6 off3 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xmimp3_7 outp a3_7 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xsw3_7 a3_7 b3 c3_7 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ unit switch
xmimn3_7 outn c3_7 sky130_fd_pr__cap_mim_m3_1 w=5.7 l=5.7 $ unit plate
xbiasa3_7 a3_7 off3 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias
xbiasc3_7 c3_7 off3 vss sky130_fd_pr__res_xhigh_po_0p35 l=30 $ switch bias

.ends capbank4
