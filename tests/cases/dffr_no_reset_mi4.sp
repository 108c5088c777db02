******************************************************************************
* damaged dffr
* Keddun cell netlist (schematic truth + CDL for KLayout LVS of sg13g2).
******************************************************************************

* DAMAGED COPY (test case, not a cell): dffr_x1 with the reset NMOS of master node
* MI4 (MNRMI4) removed. LVS against the intact dffr_x1 layout must fail (one device
* fewer) and the reset simulation must fail (CLK=1: master holds, MI4 is not forced).
.subckt dffr_x1 D CLK RESET_B Q VDD VSS
MNDM_a DM DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNDM_b DM DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNDM_c DM DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNDM_d DM DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPDM_a DM DN VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPDM_b DM DN VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPDM_c DM DN VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPDM_d DM DN VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNDN1 DN D DN_n VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNDN2 DN_n RBIM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPDN1 DN D VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MPDN2 DN RBIM VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MNRSM RBIM RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPRSM RBIM RST VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPMINV1 MI1 MQ VDD VDD sg13_lv_pmos w=0.575u l=0.13u ng=1 m=1
MNMINV1 MI1 MI6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPMINV3 MI5 MI4 VDD VDD sg13_lv_pmos w=0.575u l=0.13u ng=1 m=1
MNMINV3 MI5 MI2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPMINV4 MI7 MI6 VDD VDD sg13_lv_pmos w=0.575u l=0.13u ng=1 m=1
MNMINV4 MI7 MI4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPMINV2 MI3 MI2 VDD VDD sg13_lv_pmos w=0.575u l=0.13u ng=1 m=1
MNMINV2 MI3 MQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNMTG1 MI2 CKB DM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPMTG1 MI2 CKI DM VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPMCE1A MCE1_pm MI1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPMCE1B MI2 MI7 MCE1_pm VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNMCE1B MI2 MI7 MCE1_nm VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNMCE1A MCE1_nm MI1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNRMI2 MI2 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNMTG4 MI6 CKB DM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPMTG4 MI6 CKI DM VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPMCE3A MCE3_pm MI5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPMCE3B MI6 MI3 MCE3_pm VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNMCE3B MI6 MI3 MCE3_nm VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNMCE3A MCE3_nm MI5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNRMI6 MI6 RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNMTG3 MI4 CKB DM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPMTG3 MI4 CKI DM VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPMCE2A MCE2_pm MI3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPMCE2B MI4 MI1 MCE2_pm VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNMCE2B MI4 MI1 MCE2_nm VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNMCE2A MCE2_nm MI3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNMTG2 MQ CKB DM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPMTG2 MQ CKI DM VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPMCE4A MCE4_p1 MI7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MPMCE4B MCE4_p2 MI5 MCE4_p1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MPMCE4C MQ CKB MCE4_p2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MNMCE4C MQ CKI MCE4_n2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNMCE4B MCE4_n2 MI5 MCE4_n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNMCE4A MCE4_n1 MI7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNRMQ MQ RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNCK1_a CKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNCK1_b CKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNCK1_c CKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPCK1_a CKB CLK VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPCK1_b CKB CLK VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPCK1_c CKB CLK VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNCK2_a CKI CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNCK2_b CKI CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNCK2_c CKI CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNCK2_d CKI CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPCK2_a CKI CKB VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPCK2_b CKI CKB VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPCK2_c CKI CKB VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPCK2_d CKI CKB VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNSD_a SD MQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNSD_b SD MQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNSD_c SD MQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNSD_d SD MQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPSD_a SD MQ VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPSD_b SD MQ VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPSD_c SD MQ VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPSD_d SD MQ VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNRSS RBIS RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPRSS RBIS RST VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPSINV3 SI5 SI4 VDD VDD sg13_lv_pmos w=0.575u l=0.13u ng=1 m=1
MNSINV3 SI5 SI2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPSINV4 SI7 SI6 VDD VDD sg13_lv_pmos w=0.575u l=0.13u ng=1 m=1
MNSINV4 SI7 SI4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNSTG2 SQ CKI SD VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPSTG2 SQ CKB SD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPSCE4A SCE4_p1 SI7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MPSCE4B SCE4_p2 SI5 SCE4_p1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MPSCE4C SQ CKI SCE4_p2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MNSCE4C SQ CKB SCE4_n2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNSCE4B SCE4_n2 SI5 SCE4_n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNSCE4A SCE4_n1 SI7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPRSQ_a SQ RBIS VDD VDD sg13_lv_pmos w=0.65u l=0.13u ng=1 m=1
MPRSQ_b SQ RBIS VDD VDD sg13_lv_pmos w=0.65u l=0.13u ng=1 m=1
MNSTG4 SI6 CKI SD VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPSTG4 SI6 CKB SD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPSCE3A SCE3_pm SI5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPSCE3B SI6 SI3 SCE3_pm VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNSCE3B SI6 SI3 SCE3_nm VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNSCE3A SCE3_nm SI5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPRSI6_a SI6 RBIS VDD VDD sg13_lv_pmos w=0.65u l=0.13u ng=1 m=1
MPRSI6_b SI6 RBIS VDD VDD sg13_lv_pmos w=0.65u l=0.13u ng=1 m=1
MNSTG3 SI4 CKI SD VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPSTG3 SI4 CKB SD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPSCE2A SCE2_pm SI3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPSCE2B SI4 SI1 SCE2_pm VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNSCE2B SI4 SI1 SCE2_nm VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNSCE2A SCE2_nm SI3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPRSI4_a SI4 RBIS VDD VDD sg13_lv_pmos w=0.65u l=0.13u ng=1 m=1
MPRSI4_b SI4 RBIS VDD VDD sg13_lv_pmos w=0.65u l=0.13u ng=1 m=1
MNSTG1 SI2 CKI SD VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPSTG1 SI2 CKB SD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPSCE1A SCE1_pm SI1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPSCE1B SI2 SI7 SCE1_pm VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNSCE1B SI2 SI7 SCE1_nm VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNSCE1A SCE1_nm SI1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPRSI2_a SI2 RBIS VDD VDD sg13_lv_pmos w=0.65u l=0.13u ng=1 m=1
MPRSI2_b SI2 RBIS VDD VDD sg13_lv_pmos w=0.65u l=0.13u ng=1 m=1
MPSINV2 SI3 SI2 VDD VDD sg13_lv_pmos w=0.575u l=0.13u ng=1 m=1
MNSINV2 SI3 SQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPSINV1 SI1 SQ VDD VDD sg13_lv_pmos w=0.575u l=0.13u ng=1 m=1
MNSINV1 SI1 SI6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNRS1_a RST RESET_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNRS1_b RST RESET_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPRS1_a RST RESET_B VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPRS1_b RST RESET_B VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNQ Q SQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPQ Q SQ VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
.ends dffr_x1
