# A deliberate test bug, planted by a test in a copy.
# breaks: the block SDC with max transition one step (0.01 ns) above the spec
# expect: max_transition
# (block/src/arlune_block.sdc, which block/gen_sdc.tcl writes from block/spec.tcl, with the one change above)
current_design arlune_block
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty 0.10 [get_clocks clk]
set_input_delay 2.0 -clock clk [get_ports {din*}]
set_output_delay 2.0 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {din*}]
set_load 0.010 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_transition 1.51 [current_design]
set_max_capacitance 0.200 [current_design]
set_max_fanout 10 [current_design]
