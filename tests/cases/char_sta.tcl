# read_liberty line is prepended by the test
read_verilog [file join [file dirname [info script]] char_sta_top.v]
link_design char_top
create_clock -name g -period 10 [get_ports g]
set_input_delay 1 -clock g [get_ports d]
set_output_delay 1 -clock g [get_ports {q1 q2 y}]
set_load 0.01 [all_outputs]
report_checks -path_delay max
report_checks -path_delay min
# the worst path need not pass the HRLD latch (with extracted delays it runs through tmr_x2):
# ask for a path through it so that its arcs are timed in every case
report_checks -path_delay max -through [get_pins l1/Q]
