# sense_cal constraints

current_design sense_cal

# Clock
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Latch decision
# q follows cal_fire by the timer and latch delay, so it arrives within the same cycle.
set_input_delay -clock clk -max 8.0 [get_ports q]
set_input_delay -clock clk -min 1.0 [get_ports q]

# Read path controls
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Asynchronous controls
# rst_n, trim_force and trim_code change with no relation to clk. They pass synchronisers, or reach
# the outputs through the override multiplexer, so they keep only a bound of half a period.
set asynchronous [get_ports {rst_n trim_force trim_code[*]}]
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay -ignore_clock_latency 10.0 -from $asynchronous
set_false_path -hold -from $asynchronous
