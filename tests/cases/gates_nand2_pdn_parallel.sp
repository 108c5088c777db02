******************************************************************************
* damaged nand2
* Keddun cell netlist (schematic truth + CDL for KLayout LVS of sg13g2).
******************************************************************************

* DAMAGED COPY (test case, not a cell): nand2_1 with its NMOS stack turned into a
* parallel pair (the pull-down of a nor2); tests/test_gates.py must see a fight.
.subckt nand2_1 A B Y VDD VSS
MP0B Y B VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
MP0A Y A VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
MN0B Y B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MN0A Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends nand2_1
