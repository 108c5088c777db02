* tests/test_views.py: the one logic cell of the views fixture clone (its datasheet is a view)
.subckt nand2_1 A B Y VDD VSS
MP0B Y B VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
MP0A Y A VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
MN0B n0_1 B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MN0A Y A n0_1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends nand2_1
