******************************************************************************
* damaged tmr
* Keddun cell netlist (schematic truth + CDL for KLayout LVS of sg13g2).
******************************************************************************

* DAMAGED COPY (test case, not a cell): tmr_x1 with voter input C (MNV5/MPV5 gates)
* tied to VDD instead of S3: Q = S1 | S2, latch 3 is ignored.
.subckt tmr_x1 D GATE Q VDD VSS
MNCK1 NCK GATE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPCK1 NCK GATE VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNCK2 CLK NCK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPCK2 CLK NCK VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNIN1 DN D VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MPIN1 DN D VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MNIN3_a DI DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNIN3_b DI DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNIN3_c DI DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPIN3_a DI DN VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPIN3_b DI DN VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPIN3_c DI DN VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNTGD1 S1 CLK DI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPTGD1 S1 NCK DI VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNL1F B1 S1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPL1F B1 S1 VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MNL1B F1 B1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPL1B F1 B1 VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MNTGH1 S1 NCK F1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPTGH1 S1 CLK F1 VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNTGD2 S2 CLK DI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPTGD2 S2 NCK DI VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNL2F B2 S2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPL2F B2 S2 VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MNL2B F2 B2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPL2B F2 B2 VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MNTGH2 S2 NCK F2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPTGH2 S2 CLK F2 VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNTGD3 S3 CLK DI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPTGD3 S3 NCK DI VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNL3F B3 S3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPL3F B3 S3 VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MNL3B F3 B3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPL3B F3 B3 VDD VDD sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
MNTGH3 S3 NCK F3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPTGH3 S3 CLK F3 VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNV1 V_n1 S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNV2 QB S2 V_n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNV3 V_n2 S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNV4 V_n2 S2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNV5 QB VDD V_n2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPV1 V_p1 S1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MPV2 QB S2 V_p1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MPV3 V_p2 S1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MPV4 V_p2 S2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MPV5 QB VDD V_p2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MNOUT Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPOUT Q QB VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
.ends tmr_x1
