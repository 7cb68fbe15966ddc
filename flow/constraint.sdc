# Synthesizer logic constraints

current_design synth_logic

set period 12.5
set divided_period 10.0
set input_max [expr {0.3 * $period}]
set input_min 0.2
set output_max [expr {0.3 * $period}]

# Create the reference and divided clocks
create_clock -name clk -period $period [get_ports clk]

# The divided clock is the oscillator over 24 or 25, at most 2.16 GHz / 24 = 90 MHz on band 0; 100 MHz leaves margin
create_clock -name div -period $divided_period [get_ports div]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Time the host port and the fcounter count against the reference
# fcounter is stopped three cycles before its count is read, so timing the count as a one-cycle input is stricter than
# the protocol needs.
set synchronous_inputs [get_ports {addr[*] wdata[*] we fc_q[*]}]
set_input_delay -clock clk -max $input_max $synchronous_inputs
set_input_delay -clock clk -min $input_min $synchronous_inputs
set_output_delay -clock clk -max $output_max [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Bound the asynchronous inputs and drop their hold checks
# The reset, both lock-window flags and both vtune monitor flags each reach a two-flop synchroniser on clk, so one
# period bounds them and a hold check means nothing.
set asynchronous_inputs [get_ports {rst_n lead_ref lead_div vt_hi vt_lo}]
set_input_delay -clock clk 0 $asynchronous_inputs
set_max_delay -ignore_clock_latency -from $asynchronous_inputs $period
set_false_path -hold -from $asynchronous_inputs

# Bound the crossings between the clocks and drop their hold checks
# The divided count crosses to clk in Gray code through two flip-flops, so its bits need only arrive within one
# divided period. The only path the other way is the reset into the divided clock's own reset synchroniser.
set_max_delay -ignore_clock_latency -from [get_clocks div] -to [get_clocks clk] $divided_period
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks div] $divided_period
set_false_path -hold -from [get_clocks div] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks div]
