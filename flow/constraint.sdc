set period 500
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_max_fanout 8 [current_design]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# the comparator latches on the rising edge and is sampled on the falling one
set_input_delay -clock clk -max [expr {0.2 * $period}] [get_ports dec]
set_input_delay -clock clk -min 0 [get_ports dec]

# the DAC, the calibration tap and the comparator take their settle cycle after the edge
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# rst_n is asynchronous and only clears the reset synchroniser, which resolves its release
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
