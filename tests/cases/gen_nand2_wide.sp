* gen_nand2_wide: Y = NOT (A AND B), wide devices (N 1.0 / P 0.94 um, as the library's nand2_1;
* at P 0.95 um one row of poly contacts fits under the P row and gen routes it in no placement).
* Test netlist of keddun/gen, written for tests/test_gen.py: with full VDD/VSS contact strips the
* left PMOS output is walled in (VDD strip + B's gate wires); it routes only when the VDD/VSS
* strips drop their innermost contacts (keddun.gen.cell.TRIMS) and leave a Metal1 channel.
.subckt gen_nand2_wide A B Y VDD VSS
MP0B Y B VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
MP0A Y A VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1
MN0B n0_1 B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MN0A Y A n0_1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends gen_nand2_wide
