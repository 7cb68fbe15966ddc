* Synthesizer
.subckt synth ref chan b0 b1 b2 b3 t0 t1 t2 t3 t4 hold en vsel0 vsel1 fc_en fc_clr
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 tank_p tank_n lo_p lo_n div vtune lead_ref lead_div vt_hi vt_lo
+ vdd vss

* Bias
xbias en hold vsel0 vsel1 iref vbp vbn vset vdd vss bias

* Oscillator, bank and output buffer on the tank
xcore tank_p tank_n vtune vbp vdd vss vco_core
xbank tank_p tank_n b0 b1 b2 b3 vdd vss capbank
xbuffer tank_p tank_n lo_p lo_n dclk vbn vdd vss lo_buffer

* Divider and frequency counter on dclk
xdivider dclk chan div vdd vss divider
xfcounter dclk fc_en fc_clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 vdd vss fcounter

* Phase detector, pump and filter
xpfd ref div up upb dn dnb vdd vss pfd
xpump up upb dn dnb vtune iref t0 t1 t2 t3 t4 hold vset vdd vss pump
xfilter vtune c1 hold vset vdd vss loop_filter

* Lock window
xlockwin ref div up dn lead_ref lead_div vdd vss lockwin

* Tuning voltage monitor, enabled with the bias
xvtmon vtune en vdd vss vt_hi vt_lo vtmon

* Estimated wire loads
cw_tank_p tank_p vss 5f    $ estimated wire load: about 25 um of top metal from the bank's ports to core and buffer
cw_tank_n tank_n vss 5f    $ estimated wire load: same route as tank_p, kept equal for symmetry
cw_vtune vtune vss 8f      $ estimated wire load: about 150 um from pump and filter across to the varactors
cw_dclk dclk vss 8f        $ estimated wire load: about 80 um from the buffer to prescaler and fcounter
cw_div div vss 4f          $ estimated wire load: short run from the counters to the PFD and the port
cw_ref ref vss 4f          $ estimated wire load: reference input routed to the PFD
cw_up up vss 2f            $ estimated wire load: PFD placed beside the pump
cw_upb upb vss 2f          $ estimated wire load: PFD placed beside the pump
cw_dn dn vss 2f            $ estimated wire load: PFD placed beside the pump
cw_dnb dnb vss 2f          $ estimated wire load: PFD placed beside the pump
cw_vbp vbp vss 6f          $ estimated wire load: bias line of about 100 um to the core tail
cw_vbn vbn vss 6f          $ estimated wire load: bias line of about 100 um to the buffer tails
cw_iref iref vss 3f        $ estimated wire load: bias cell placed next to the pump
cw_vset vset vss 4f        $ estimated wire load: bias cell placed next to the pump and the filter
cw_lead_ref lead_ref vss 3f $ estimated wire load: flag route to the logic
cw_lead_div lead_div vss 3f $ estimated wire load: flag route to the logic
cw_vtmon vtune vss 2f      $ estimated wire load: about 40 um branch from the filter to the monitor
cw_vt_hi vt_hi vss 3f      $ estimated wire load: flag route to the logic
cw_vt_lo vt_lo vss 3f      $ estimated wire load: flag route to the logic
.ends
