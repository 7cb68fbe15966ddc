* Loop filter

.subckt loop_filter vtune vss

* zero resistor
xrzero vtune zero vss sky130_fd_pr__res_high_po_0p35 l=22.65 ; 23.5 kOhm at tt, same width as the pump reference resistor

* integrating capacitor
* A larger C1 would add phase margin against the varactor load (1.15 to 1.35 pF where the loop settles), but the
* phase error left on the slow tail of a frequency step grows with R times C1. At 48 pF the zero sits near 140 kHz,
* which cuts the tail's frequency error 450 ns after a 1000 ppm step to about two thirds of that at 24 pF.
xcint1 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 ; 0.8 pF, sixty plates
xcint2 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint3 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint4 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint5 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint6 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint7 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint8 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint9 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint10 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint11 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint12 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint13 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint14 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint15 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint16 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint17 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint18 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint19 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint20 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint21 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint22 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint23 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint24 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint25 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint26 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint27 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint28 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint29 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint30 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint31 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint32 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint33 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint34 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint35 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint36 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint37 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint38 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint39 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint40 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint41 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint42 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint43 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint44 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint45 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint46 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint47 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint48 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint49 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint50 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint51 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint52 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint53 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint54 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint55 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint56 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint57 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint58 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint59 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcint60 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

* ripple shunt
* Placed at the varactor gates, it takes part of the charge that they pump at twice the oscillator frequency.
* It adds straight to C2, so it is kept small.
xcshunt vtune vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF

.ends loop_filter
