* gen_aoi22: Y = NOT (A1 AND A2 OR B1 AND B2). Test netlist of the small-cell generator
* (tests/test_gen.py). N 0.5 / P 1.0 um.
.subckt gen_aoi22 A1 A2 B1 B2 Y VDD VSS
MN1 Y A1 na VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN2 na A2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN3 Y B1 nb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN4 nb B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP1 p1 A1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MP2 p1 A2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MP3 Y B1 p1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MP4 Y B2 p1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends gen_aoi22
