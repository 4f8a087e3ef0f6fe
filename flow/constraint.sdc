current_design f0_tune

# osc is the master oscillator after its divide-by-8, 54.25 MHz nominal, timed at 15 ns for margin
set ref_period 20.0
set osc_period 15.0
set io_delay [expr {0.2 * $ref_period}]

create_clock -name clk -period $ref_period [get_ports clk]
create_clock -name osc -period $osc_period [get_ports osc]

# gate reaches osc through a synchroniser, and clk reads edges only while it holds still
set_false_path -from [get_clocks clk] -to [get_clocks osc]
set_false_path -from [get_clocks osc] -to [get_clocks clk]

# rst_n asserts asynchronously and is released through a synchroniser in each domain
set_false_path -from [get_ports rst_n]

set ref_inputs [get_ports {start target_count[*] window_cycles[*] settle_cycles[*]}]
set_input_delay -clock clk -max $io_delay $ref_inputs
set_input_delay -clock clk -min 0.0 $ref_inputs
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
