# lna_ctrl timing

current_design lna_ctrl

# Clock the block at 80 MHz
set period 12.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Budget the ports at a fifth of the period
set budget [expr {0.2 * $period}]
set_input_delay $budget -clock clk [get_ports {mode[*]}]
set_output_delay $budget -clock clk [get_ports {bias_off byp_on byp_iso ready}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Leave the reset release to the synchroniser
# rst_n asserts asynchronously and is released through two flops, so its
# port has no timing relation to clk.
set_false_path -from [get_ports rst_n]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
