* Loop filter

.subckt loop_filter vtune vss

* Zero resistor
xrzero vtune zero vss sky130_fd_pr__res_high_po_0p35 l=45.3 ; 46 kOhm at tt, same width as the pump reference resistor

* Integrating capacitor
* Split C1 into fifteen 0.8 pF plates, since the kit's rule capm.6 limits a MIM side to 20 um.
xcint1 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 ; 0.8 pF
xcint2 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 ; 0.8 pF
xcint3 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 ; 0.8 pF
xcint4 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 ; 0.8 pF
xcint5 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 ; 0.8 pF
xcint6 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 ; 0.8 pF
xcint7 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 ; 0.8 pF
xcint8 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 ; 0.8 pF
xcint9 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 ; 0.8 pF
xcint10 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 ; 0.8 pF
xcint11 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 ; 0.8 pF
xcint12 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 ; 0.8 pF
xcint13 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 ; 0.8 pF
xcint14 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 ; 0.8 pF
xcint15 zero vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 ; 0.8 pF

.ends loop_filter
