* Phase detector stand-in
.subckt pfd ref div up upb dn dnb vdd vss
ain [ref div] [dref ddiv] tobits
.model tobits adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 1e-12 fall_delay = 1e-12)

* Two flip-flops cleared by their own AND
ahigh high pullup
.model pullup d_pullup
aup high dref null reset qup nqup flop
adn high ddiv null reset qdn nqdn flop
.model flop d_dff(clk_delay = 20p set_delay = 20p reset_delay = 20p)

* Delay the reset for 300 ps of overlap
aclear [qup qdn] reset slowand
.model slowand d_and(rise_delay = 280p fall_delay = 20p)

adrive [qup nqup qdn nqdn] [up upb dn dnb] tolevel
.model tolevel dac_bridge(out_low = 0 out_high = 1.8 t_rise = 40p t_fall = 40p)
.ends
