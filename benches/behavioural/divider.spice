* Divider stand-in
.subckt divider clk chan div vdd vss
aclk [clk chan] [dclk dchan] tobits
.model tobits adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 1e-12 fall_delay = 1e-12)

* Run both moduli and pick one with chan
a24 dclk d24 by24
a25 dclk d25 by25
.model by24 d_fdiv(div_factor = 24 high_cycles = 12 i_count = 13 rise_delay = 1e-12 fall_delay = 1e-12)
.model by25 d_fdiv(div_factor = 25 high_cycles = 12 i_count = 13 rise_delay = 1e-12 fall_delay = 1e-12)
anot dchan nchan inverter
a24on [d24 nchan] s24 both
a25on [d25 dchan] s25 both
apick [s24 s25] dsel either
.model inverter d_inverter(rise_delay = 1e-12 fall_delay = 1e-12)
.model both d_and(rise_delay = 1e-12 fall_delay = 1e-12)
.model either d_or(rise_delay = 1e-12 fall_delay = 1e-12)

adrive [dsel] [dout] tolevel
.model tolevel dac_bridge(out_low = 0 out_high = 1.8 t_rise = 50p t_fall = 50p)
rout dout div 100
cclk clk vss 5f
.ends
