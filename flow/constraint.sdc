current_design tislew_sar

set clk_period 1000.0
set clk_io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# inputs arrive through sg13g2_buf_1 from the harness, outputs drive the up-shifters
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.005 [all_outputs]
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
