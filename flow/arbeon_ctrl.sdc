current_design arbeon_ctrl

# CLOCK
set period 4000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay [expr 0.2 * $period] -clock clk [get_ports cut_set]
set_output_delay [expr 0.2 * $period] -clock clk [all_outputs]

# M comes from the comparators and rst_n from outside, both asynchronous to clk. Their
# paths into the synchronisers keep a bound and lose their hold check.
set_max_delay 20.0 -from [get_ports {m[*] rst_n}]
set_false_path -hold -from [get_ports {m[*] rst_n}]
