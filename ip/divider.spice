* Pulse-swallow divider
.subckt divider clk chan div vdd vss

* prescaler and counters
xprescaler clk mc pclk vdd vss prescaler
xcounters pclk chan mc div vdd vss counters

* estimated wire loads
cw_pclk pclk vss 4f $ estimated wire load, about 40 um between the two blocks
cw_mc mc vss 3f $ estimated wire load, about 30 um back to the prescaler

.ends divider
