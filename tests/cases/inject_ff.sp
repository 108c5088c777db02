* Stand-in flip-flop for keddun inject's flip-flop bench (not a library cell): a positive-edge
* master-slave D flip-flop with the ports of the library's dffr (D CLK RESET_B Q). Master:
* transmission gate D->M open while CLK=0, MB = NAND(M, RESET_B), clocked feedback MB->M while
* CLK=1. Slave: transmission gate MB->S open while CLK=1, SB = !S, clocked feedback SB->S while
* CLK=0; Q = !S. RESET_B only reaches the master (the bench ties it inactive). Not hardened.
* Storage nodes: M, MB (master), S, SB (slave).
.subckt inject_ff D CLK RESET_B Q VDD VSS
MN1 CB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP1 CB CLK VDD VDD sg13_lv_pmos w=0.8u l=0.13u
MN2 C2 CB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP2 C2 CB VDD VDD sg13_lv_pmos w=0.8u l=0.13u
MN3 M CB D VSS sg13_lv_nmos w=0.5u l=0.13u
MP3 M C2 D VDD sg13_lv_pmos w=0.8u l=0.13u
MN4 MB M NX VSS sg13_lv_nmos w=0.5u l=0.13u
MN5 NX RESET_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP4 MB M VDD VDD sg13_lv_pmos w=0.8u l=0.13u
MP5 MB RESET_B VDD VDD sg13_lv_pmos w=0.8u l=0.13u
MN6 FN1 MB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MN7 M C2 FN1 VSS sg13_lv_nmos w=0.3u l=0.13u
MP6 FP1 MB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MP7 M CB FP1 VDD sg13_lv_pmos w=0.3u l=0.13u
MN8 S C2 MB VSS sg13_lv_nmos w=0.5u l=0.13u
MP8 S CB MB VDD sg13_lv_pmos w=0.8u l=0.13u
MN9 SB S VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP9 SB S VDD VDD sg13_lv_pmos w=0.8u l=0.13u
MN10 FN2 SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MN11 S CB FN2 VSS sg13_lv_nmos w=0.3u l=0.13u
MP10 FP2 SB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MP11 S C2 FP2 VDD sg13_lv_pmos w=0.3u l=0.13u
MN12 Q S VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP12 Q S VDD VDD sg13_lv_pmos w=0.8u l=0.13u
.ends
