* gen_split_a: nand2 with its B device in two fingers: node n0_1 has three terminals in the N row
* (a split node) but no other N net has two; the small-cell generator routes it (tests/test_path.py).
.subckt gen_split_a A B Y VDD VSS
MP0B Y B VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MP0A Y A VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MN0A Y A n0_1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MN0B_a n0_1 B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MN0B_b n0_1 B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends gen_split_a
