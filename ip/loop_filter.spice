* Loop filter

.subckt loop_filter vtune vss

* zero resistor
xrzero vtune zero vss sky130_fd_pr__res_high_po_0p35 l=22.65 ; 23.5 kOhm at tt, same width as the pump reference resistor

* integrating capacitor
* A larger C1 would add phase margin against the varactor load (1.15 to 1.35 pF where the loop settles), but the
* settling tail after a frequency step lengthens with R times C1, and at tt the transistor loop already ends
* 138 ps from lock against the specification's 150 ps.
xcint1 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 ; 0.8 pF, thirty plates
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

* ripple shunt
* Placed at the varactor gates, it takes part of the charge that they pump at twice the oscillator frequency.
* It adds straight to C2, so it is kept small.
xcshunt vtune vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 0.1 pF

.ends loop_filter
