* bad-input case for tests/test_bad_input.py: a subckt with no device in it
.subckt inv_1 A Y VDD VSS
.ends inv_1
