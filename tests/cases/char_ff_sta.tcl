# read_liberty line is prepended by the test (tests/test_characterize.py, flip-flop Liberty)
read_verilog [file join [file dirname [info script]] char_ff_top.v]
link_design char_ff_top
create_clock -name clk -period 10 [get_ports clk]
set_input_delay 1 -clock clk [get_ports {d rn}]
set_output_delay 1 -clock clk [get_ports q]
set_load 0.01 [all_outputs]
# the register-to-register path: CLK->Q of f1, setup and hold of f2
report_checks -path_delay max -from [get_pins f1/CLK] -to [get_pins f2/D]
report_checks -path_delay min -from [get_pins f1/CLK] -to [get_pins f2/D]
# the asynchronous reset: recovery and removal of RESET_B
sta::set_recovery_removal_checks_enabled 1
report_checks -path_delay max -to [get_pins f2/RESET_B]
report_checks -path_delay min -to [get_pins f2/RESET_B]
