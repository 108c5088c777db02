* gen_nand2: Y = NOT (A AND B). Test netlist of the small-cell generator (keddun/gen), written for
* tests/test_gen.py; the library's own nand2 comes from the gates branch. N 0.5 / P 0.8 um.
.subckt gen_nand2 A B Y VDD VSS
MN1 Y A n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN2 n1 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP1 Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MP2 Y B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
.ends gen_nand2
