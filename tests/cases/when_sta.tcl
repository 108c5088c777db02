# read_liberty line is prepended by the test (liberty.sta_check)
# S -> Y of mux2_1 at a grid point of the quick 2x2 grid (first slew and load index, where
# mux2's states differ most), so the arrival times are table entries: max delay from the
# default arc (the slowest state), min delay from the fastest when arc
read_verilog [file join [file dirname [info script]] when_sta_top.v]
link_design when_top
create_clock -name v -period 10
set_input_delay 0 -clock v [all_inputs]
set_output_delay 0 -clock v [all_outputs]
set_input_transition 0.0186 [all_inputs]
set_load 0.001 [all_outputs]
report_checks -path_delay max -from [get_ports s] -digits 6
report_checks -path_delay min -from [get_ports s] -digits 6
