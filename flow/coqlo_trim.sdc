# Trim logic constraints, CLK_TRIM at 16 MHz

current_design coqlo_trim

create_clock -name clk_trim -period 62.5 [get_ports CLK_TRIM]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# port budgets
set data_inputs [all_inputs -no_clocks]
set_input_delay -clock clk_trim 12.5 $data_inputs
set_output_delay -clock clk_trim 12.5 [all_outputs]

# RST_N, START and CLK_OSC come from other clock domains through two-flop
# synchronisers, and OVR and OVR_CODE are held static while they are used.
# Their setup bound stays, and their hold checks are dropped.
set_false_path -hold -from $data_inputs
