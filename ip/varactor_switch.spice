* Varactor gate switch
.subckt varactor_switch vtune gate vmid sel vdd vss

* select complement
xselp selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static select, minimum pair
xseln selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static select, minimum pair

* tuning gate, joins the varactor gates to vtune while sel is high
xtunen vtune sel gate vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ low threshold, since body effect leaves a standard nfet little drive at vmid
xtunep vtune selb gate vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ twice the nfet for its lower mobility, together about 720 Ohm at ss_hot

* parking gate, holds the idle core's varactor gates at vmid
xparkn gate selb vmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only holds a DC level, minimum
xparkp gate sel vmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ only holds a DC level, minimum

.ends varactor_switch
