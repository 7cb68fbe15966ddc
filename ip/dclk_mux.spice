* Divided clock multiplexer
.subckt dclk_mux dclk2 dclk4 core dclk vdd vss

* select complement
xselp coreb core vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, minimum pair
xseln coreb core vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select, minimum pair

* input gates, each passes its clock inverted while its core is selected
* The idle input is gated by a NAND and not by a pass gate, so a clock left running on it cannot reach dclk.
xgate2pa nand2 dclk2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ an estimated 5 fF on lo_buffer's dclk, a quarter of the TSPC load it drove alone
xgate2pb nand2 coreb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xgate2pa
xgate2na nand2 dclk2 mid2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair as strong as the single pfet
xgate2nb mid2 coreb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair as strong as the single pfet
xgate4pa nand4 dclk4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches the dclk2 gate
xgate4pb nand4 core vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches the dclk2 gate
xgate4na nand4 dclk4 mid4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches the dclk2 gate
xgate4nb mid4 core vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches the dclk2 gate

* output gate
* Every edge passes one series nfet pair and one single pfet, so rise and fall delays match and the duty holds.
* The pull-down is split into two stacks in opposite order, because one stack gave the two inputs duties
* 2.4 % apart at ss_hot.
xoutpa dclk nand2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ drives the prescaler, fcounter and wire, 137 ps from input to dclk at ss_hot
xoutpb dclk nand4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches xoutpa
xoutna dclk nand2 outmida vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two series stacks in opposite order, each half as strong as one output pfet
xoutnb outmida nand4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two series stacks in opposite order, each half as strong as one output pfet
xoutnc dclk nand4 outmidb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirrors xoutna, so both inputs see the same stack
xoutnd outmidb nand2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirrors xoutnb, so both inputs see the same stack

.ends dclk_mux
