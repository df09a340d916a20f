# Fresma controller constraints

current_design fresma_ctrl

# Clock, 5 MHz in fast mode
set period 200.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Sign-off derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Outputs
set_output_delay -max 20.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Asynchronous inputs
# SPEED and RST_N have no timing to clk. Their paths are bounded from the pin, so READY drops within the period in which SPEED moves.
set_input_delay 0.0 -clock clk [get_ports {speed rst_n}]
set_max_delay 30.0 -ignore_clock_latency -from [get_ports {speed rst_n}]
set_false_path -hold -from [get_ports {speed rst_n}]
