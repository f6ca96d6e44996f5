# rx_bist constraints

current_design rx_bist

# 20 MHz bit clock
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 16 [current_design]

# The slicer decides within 10 ns of the rising edge, and rx_data is sampled on the falling edge
set_input_delay -clock clk -max 10.0 [get_ports rx_data]
set_input_delay -clock clk -min 0.5 [get_ports rx_data]

# Test controls and results, 20% of the period each way
set_input_delay -clock clk -max 10.0 [get_ports {rst_n test_en}]
set_input_delay -clock clk -min 0.5 [get_ports {rst_n test_en}]
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Cell and net derates of 5% on early and late paths
set_timing_derate -early 0.95
set_timing_derate -late 1.05
