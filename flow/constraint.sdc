current_design cal_ctrl

set period 25.0
create_clock -name clk -period $period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# decisions settle in the SR latches within 3.3 ns of the falling edge
set_input_delay -clock clk -clock_fall -max 3.3 [get_ports {dec[*]}]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports {dec[*]}]

# codes and cal must settle before the comparators latch on the falling edge
set outputs [get_ports {cal done trim0[*] trim1[*] trim2[*] trim3[*]}]
set_output_delay -clock clk -max [expr {$period / 2.0}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

set_input_delay -clock clk 0.0 [get_ports rst_n]
# reset release is asynchronous and is synchronised by two flops, and every other register
# holds its reset value until the synchronised release arrives, so removal is not timed
set_false_path -hold -from [get_ports rst_n]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]
