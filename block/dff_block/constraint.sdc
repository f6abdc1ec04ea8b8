# Timing constraints of dff_block (tt corner).  Every figure here is also stated
# in spec.yaml; tests/block.test reads both files independently and compares them.
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_delay 2.0 -clock clk [get_ports {din en clr}]
set_output_delay 2.0 -clock clk [get_ports {dout cnt[*]}]
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {din en clr}]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_transition 1.5 [current_design]
set_max_capacitance 0.2 [current_design]
set_max_fanout 16 [current_design]
