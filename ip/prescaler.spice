* TSPC 4/5 prescaler
.subckt prescaler clk mc out vdd vss

* first flop, q1b = q2 | q3 & mc
xff1_pa ff1_p q2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98                  $ two in series with the clock pfet, sized for the 2.6 GHz loop
xff1_pm ff1_m mcb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98                  $ three-high branch, only on the divide-by-5 path
xff1_pb ff1_p q3b ff1_m vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98                $ three-high branch, only on the divide-by-5 path
xff1_pc ff1_x clk ff1_p vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98                $ matches the data pfets
xff1_na ff1_x q2b ff1_n vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78                $ two in series, pull-down also allowed while the clock is high
xff1_nb ff1_n q3b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78                  $ parallel pair under the series nfet
xff1_nm ff1_n mcb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78                  $ parallel pair under the series nfet
xff1_pre ff1_y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38                 $ precharge within half a 2.6 GHz cycle
xff1_evx ff1_y ff1_x ff1_e vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38             $ two in series, twice the output pull-down so y falls first
xff1_evc ff1_e clk vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38                 $ two in series, twice the output pull-down so y falls first
xff1_up q1b ff1_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98                  $ drives the second flop
xff1_dny q1b ff1_y ff1_o vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98               $ half the evaluate pair, so a high output dips little
xff1_dnc ff1_o clk vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98                 $ half the evaluate pair, so a high output dips little

* second flop, q2 = q1
xff2_pd ff2_p q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98                  $ critical divide-by-4 loop
xff2_pc ff2_x clk ff2_p vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98                $ matches the data pfet
xff2_nd ff2_x q1b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78                  $ single nfet, half the pull-up
xff2_pre ff2_y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38                 $ precharge within half a 2.6 GHz cycle
xff2_evx ff2_y ff2_x ff2_e vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38             $ two in series, twice the output pull-down so y falls first
xff2_evc ff2_e clk vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38                 $ two in series, twice the output pull-down so y falls first
xff2_up q2 ff2_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98                   $ drives the third flop and the feedback inverter
xff2_dny q2 ff2_y ff2_o vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98                $ half the evaluate pair, so a high output dips little
xff2_dnc ff2_o clk vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98                 $ half the evaluate pair, so a high output dips little

* third flop, q3b = not q2
xff3_pd ff3_p q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98                   $ on the divide-by-5 path
xff3_pc ff3_x clk ff3_p vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98                $ matches the data pfet
xff3_nd ff3_x q2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78                   $ single nfet, half the pull-up
xff3_pre ff3_y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38                 $ precharge within half a 2.6 GHz cycle
xff3_evx ff3_y ff3_x ff3_e vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38             $ two in series, twice the output pull-down so y falls first
xff3_evc ff3_e clk vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38                 $ two in series, twice the output pull-down so y falls first
xff3_up q3b ff3_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98                  $ drives the first flop only
xff3_dny q3b ff3_y ff3_o vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98               $ half the evaluate pair, so a high output dips little
xff3_dnc ff3_o clk vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98                 $ half the evaluate pair, so a high output dips little

* feedback and modulus control inverters
xinv2_p q2b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                         $ in the divide-by-4 loop, fast edge into the first flop
xinv2_n q2b q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58                     $ half the pfet for a balanced edge
xinvm_p mcb mc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ minimum, mc settles over three input cycles
xinvm_n mcb mc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ minimum

* output buffer to the counters
xoutb_p out q2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ drives four flop clocks and the wire to the counters
xoutb_n out q2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ half the pfet for a balanced edge

.ends prescaler
