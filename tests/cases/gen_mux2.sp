* gen_mux2: Y = S ? A1 : A0 as inverter (SB) + AOI22 + output inverter, 12 devices.
* Test netlist of the small-cell generator (tests/test_gen.py). N 0.5 / P 1.0 um.
.subckt gen_mux2 A0 A1 S Y VDD VSS
MN0 SB S VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP0 SB S VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MN1 YB A0 na VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN2 na SB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN3 YB A1 nb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MN4 nb S VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP1 p1 A0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MP2 p1 SB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MP3 YB A1 p1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MP4 YB S p1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MN5 Y YB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP5 Y YB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends gen_mux2
