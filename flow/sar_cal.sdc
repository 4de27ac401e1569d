current_design sar_cal

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {en ecg ready cmp}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
