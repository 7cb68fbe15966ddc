* Program and swallow counters
.subckt counters clk chan mc div vdd vss

* program counter, self-correcting three-bit Johnson ring
xffa_pd ffa_p q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ two in series, small at the divided rate
xffa_pc ffa_x clk ffa_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26             $ matches the data pfet
xffa_nd ffa_x q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ minimum, single pull-down
xffa_pre ffa_y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86              $ precharge, counters run at a quarter of the input rate
xffa_evx ffa_y ffa_x ffa_e vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ two in series, wider than the output pull-down so y falls first
xffa_evc ffa_e clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ two in series, wider than the output pull-down so y falls first
xffa_up q1 ffa_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ drives two or three gates
xffa_dny q1 ffa_y ffa_o vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42             $ minimum, so a high output dips little
xffa_dnc ffa_o clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ minimum, so a high output dips little

xffb_pa ffb_p q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ parallel with the series pair
xffb_pb ffb_m q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ three-high branch, wide for the divided rate
xffb_pm ffb_p q3b ffb_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26             $ three-high branch, wide for the divided rate
xffb_pc ffb_x clk ffb_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26             $ matches the data pfets
xffb_na ffb_x q1 ffb_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ minimum, two in series
xffb_nb ffb_n q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ minimum, parallel pair
xffb_nm ffb_n q3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42               $ minimum, parallel pair
xffb_pre ffb_y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86              $ precharge, counters run at a quarter of the input rate
xffb_evx ffb_y ffb_x ffb_e vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ two in series, wider than the output pull-down so y falls first
xffb_evc ffb_e clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ two in series, wider than the output pull-down so y falls first
xffb_up q2b ffb_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26               $ drives two or three gates
xffb_dny q2b ffb_y ffb_o vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ minimum, so a high output dips little
xffb_dnc ffb_o clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ minimum, so a high output dips little

xffc_pd ffc_p q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                $ two in series, small at the divided rate
xffc_pc ffc_x clk ffc_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26             $ matches the data pfet
xffc_nd ffc_x q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ minimum, single pull-down
xffc_pre ffc_y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86              $ precharge, counters run at a quarter of the input rate
xffc_evx ffc_y ffc_x ffc_e vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ two in series, wider than the output pull-down so y falls first
xffc_evc ffc_e clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ two in series, wider than the output pull-down so y falls first
xffc_up q3b ffc_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26               $ drives two or three gates
xffc_dny q3b ffc_y ffc_o vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ minimum, so a high output dips little
xffc_dnc ffc_o clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ minimum, so a high output dips little

* swallow counter, mc high for one prescaler cycle after state 000
xffm_pa ffm_p chan vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ parallel pull-up, small
xffm_pb ffm_p q1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26               $ parallel pull-up, small
xffm_pm ffm_p q3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26               $ parallel pull-up, small
xffm_pc ffm_x clk ffm_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26             $ matches the data pfets
xffm_na ffm_x chan ffm_n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86           $ three in series, widened
xffm_nb ffm_n1 q1b ffm_n2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86           $ three in series, widened
xffm_nm ffm_n2 q3b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86              $ three in series, widened
xffm_pre ffm_y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86              $ precharge, counters run at a quarter of the input rate
xffm_evx ffm_y ffm_x ffm_e vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ two in series, wider than the output pull-down so y falls first
xffm_evc ffm_e clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ two in series, wider than the output pull-down so y falls first
xffm_up mcb ffm_y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26               $ drives two or three gates
xffm_dny mcb ffm_y ffm_o vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42            $ minimum, so a high output dips little
xffm_dnc ffm_o clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ minimum, so a high output dips little

* state inverters
xinv2_p q2 q2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                  $ drives three gates
xinv2_n q2 q2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ minimum
xinv3_p q3 q3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                  $ drives two gates
xinv3_n q3 q3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ minimum
xinv1_p q1b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                  $ drives the decode and the div buffer
xinv1_n q1b q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ minimum

* mc and div outputs
xmcbuf_p mc mcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                 $ drives the wire to the prescaler, three cycles to settle
xmcbuf_n mc mcb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ minimum
xdivbuf_p div q1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ PFD input and wire, about 20 fF, edge near 40 ps
xdivbuf_n div q1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ half the pfet for a balanced edge

.ends counters
