# dhomax_seq constraints: 1 MHz clock, 5 % derate

current_design dhomax_seq

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The comparator's latch fires on the falling edge and holds its decision
# until the next one, so CMP_OUT counts from the falling edge.
set_input_delay -clock clk -clock_fall -max 100.0 [get_ports cmp_out]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp_out]

# RST_N and BIAS_OK are asynchronous and get a bound on their delay only.
# BIAS_OK enters a two-stage synchroniser. RST_N may be released at any time,
# because at the first edge after it every register but the synchroniser's
# first stage takes its reset value again, so its removal check is dropped.
set async_inputs [get_ports {rst_n bias_ok}]
set_input_delay -clock clk 0.0 $async_inputs
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Trims and controls must settle within 20 ns of the rising edge, well ahead
# of the comparator's decision on the falling edge.
set output_budget 20.0
set_output_delay -clock clk -max [expr {$clk_period - $output_budget}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
