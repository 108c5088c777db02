* gen_split_c: nand2 with its A device in two fingers: node n0_1 has three terminals in the N row
* beside Y with two (a crossing node); the small-cell generator cannot route it (tests/test_path.py).
.subckt gen_split_c A B Y VDD VSS
MP0B Y B VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MP0A Y A VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MN0A_a Y A n0_1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MN0A_b Y A n0_1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MN0B n0_1 B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends gen_split_c
