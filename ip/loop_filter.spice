* Loop filter

.subckt loop_filter vtune c1 hold vset vdd vss

* zero resistor
* R is 7 % below the first 23.5 kOhm, which moves the pole of R with the vtune load up by as much. That buys back
* the phase margin that the pump's own output capacitance costs, at 7 % less bandwidth.
xrzero vtune c1 vss sky130_fd_pr__res_high_po_0p35 l=21.0 ; 21.9 kOhm at tt, same width as the pump reference resistor

* integrating capacitor
* A larger C1 would add phase margin against the varactor load (1.15 to 1.35 pF where the loop settles), but the
* phase error left on the slow tail of a frequency step grows with R times C1. At 48 pF the zero sits near 150 kHz,
* which cuts the tail's frequency error 450 ns after a 1000 ppm step to about two thirds of that at 24 pF.
xcint1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 ; 0.8 pF, sixty plates
xcint2 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint3 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint4 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint5 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint6 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint7 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint8 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint9 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint10 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint11 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint12 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint13 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint14 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint15 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint16 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint17 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint18 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint19 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint20 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint21 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint22 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint23 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint24 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint25 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint26 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint27 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint28 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint29 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint30 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint31 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint32 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint33 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint34 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint35 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint36 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint37 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint38 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint39 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint40 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint41 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint42 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint43 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint44 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint45 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint46 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint47 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint48 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint49 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint50 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint51 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint52 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint53 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint54 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint55 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint56 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint57 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint58 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint59 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint60 c1 vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

* C1 precharge
* While hold is high C1 is tied to vset past R, so it follows vset through the tap's own 7 to 8 kOhm (about
* 0.4 us) rather than through R as well (1.5 us). It starts near 0 V at enable and up to 0.5 V from vmid
* after a monitor restart, and through R alone the first count window would read 20 counts low.
xmprehinvn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
xmprehinvp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
xmpren c1 hold vset vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; about 0.9 kOhm with the pmos at vmid, small beside the tap's 7.4 kOhm
xmprep c1 holdb vset vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; as the hold switch, whose off leakage on 48 pF is negligible

* ripple shunt
* Placed at the varactor gates, it takes part of the charge that they pump at twice the oscillator frequency.
* It adds straight to C2, so it is kept small.
xcshunt vtune vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF

.ends loop_filter
