# FERLA sequencer constraints
current_design ferla_seq

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# Inputs come from logic on the same clock and arrive 20% of the period after
# its edge. Outputs leave 20% of the period to the switch drivers that they feed.
set io_share 0.2
set_input_delay [expr {$clk_period * $io_share}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_share}] -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# Derate cell and net delays by 5%, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
