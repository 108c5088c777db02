* bad-input case for tests/test_bad_input.py: a multiplier of a billion
.subckt inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1e9
MP0 Y A VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
.ends inv_1
