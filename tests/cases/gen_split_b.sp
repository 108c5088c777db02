* gen_split_b: Y = NOT (A AND (B OR C)) style: node m has three terminals in the N row (split)
* beside a Y with one; the small-cell generator routes it (tests/test_path.py).
.subckt gen_split_b A B C Y VDD VSS
MN1 Y A m VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN2 m B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN3 m C VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP1 Y A VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MP2 Y B p VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MP3 p C VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
.ends gen_split_b
