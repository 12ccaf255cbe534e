# Akeril controller constraints

# Clock at 20 kHz
create_clock -name clk -period 50000 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Derate cells and nets by 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive inputs from kit inverters and load outputs with kit buffers
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports clk]
set_load 0.005 [all_outputs]

# Leave a fifth of the period outside, and let inputs change at the edge
set_input_delay -clock clk -max 10000 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 10000 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
