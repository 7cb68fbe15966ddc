Divided clock multiplexer {{name}}
.include "{{header}}"
.include "{{netlist}}"
.include "{{divider}}"
.include "{{mux}}"
.options method=trap

* Supplies, the multiplexer on its own
vsupply vdd 0 {{vdd}}
vmuxsupply vddmux 0 {{vdd}}

* Clocks through copies of lo_buffer's dclk driver
vsource2 src2 0 pulse(0 {{vdd}} {{delay2}} {{edge}} {{edge}} {{width2}} {{period2}})
xdrive2p dclk2 src2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xdrive2n dclk2 src2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsource4 src4 0 pulse(0 {{vdd}} {{delay4}} {{edge}} {{edge}} {{width4}} {{period4}})
xdrive4p dclk4 src4 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xdrive4n dclk4 src4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_dclk2 dclk2 0 3f
cw_dclk4 dclk4 0 3f

* Multiplexer
vcore core 0 {{core}}
xmux dclk2 dclk4 core dclk vddmux 0 dclk_mux

* Prescaler, counters and fcounter on dclk, the fcounter counting
cw_dclk dclk 0 5f
xdivider dclk chan div vdd 0 divider
xfcounter dclk fcen fcclr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 vdd 0 fcounter
rchan chan 0 1k
rfcen fcen vdd 1k
rfcclr fcclr 0 1k
cw_div div 0 4f

.save v(dclk2) v(dclk4) v(dclk) v(div) i(vmuxsupply)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {{step}} {{stop}} 0 {{step}}
wrdata mux.txt v(dclk2) v(dclk4) v(dclk) v(div) i(vmuxsupply)
echo "done mux"
quit
.endc
.end
