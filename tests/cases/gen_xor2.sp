* gen_xor2: Y = A XOR B as NOR2 (n = NOT (A OR B)) into AOI21 (Y = NOT (A AND B OR n)), 10 devices.
* Test netlist of the small-cell generator (tests/test_gen.py). N 0.5 / P 1.0 um.
.subckt gen_xor2 A B Y VDD VSS
MN1 n A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN2 n B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP1 pn A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MP2 n B pn VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MN3 Y A nx VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN4 nx B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN5 Y n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP3 py A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MP4 py B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MP5 Y n py VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends gen_xor2
