* Planted damage for keddun.writecheck (a test case, not a cell): hrld_x1 as it was
* before the input/output stages (main at 3cfd196, cells/hrld.sp). D drives the four
* write TGs directly and Q is the ring's storage node. Its old Liberty min_pulse_width
* (0.212 ns typ) was characterised from an ideal source; from an inv_1 on D the ring
* does not flip in that pulse. tests/test_writecheck.py must see the write fail.
.subckt hrld_x1 D GATE Q VDD VSS
MNCK1 NCK GATE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPCK1 NCK GATE VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNCK2 CLK NCK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPCK2 CLK NCK VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNTG1 I2 CLK D VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPTG1 I2 NCK D VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNTG2 Q CLK D VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPTG2 Q NCK D VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNTG3 I4 CLK D VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPTG3 I4 NCK D VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNTG4 I6 CLK D VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPTG4 I6 NCK D VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPINV1 I1 Q VDD VDD sg13_lv_pmos w=0.575u l=0.13u ng=1 m=1
MNINV1 I1 I6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPCE1A CE1_pm I1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPCE1B I2 I7 CE1_pm VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNCE1B I2 I7 CE1_nm VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNCE1A CE1_nm I1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPINV2 I3 I2 VDD VDD sg13_lv_pmos w=0.575u l=0.13u ng=1 m=1
MNINV2 I3 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPCE2A CE2_pm I3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPCE2B I4 I1 CE2_pm VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNCE2B I4 I1 CE2_nm VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNCE2A CE2_nm I3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPINV3 I5 I4 VDD VDD sg13_lv_pmos w=0.575u l=0.13u ng=1 m=1
MNINV3 I5 I2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPCE3A CE3_pm I5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPCE3B I6 I3 CE3_pm VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNCE3B I6 I3 CE3_nm VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNCE3A CE3_nm I5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPINV4 I7 I6 VDD VDD sg13_lv_pmos w=0.575u l=0.13u ng=1 m=1
MNINV4 I7 I4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPCE4A CE4_p1 I7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MPCE4B CE4_p2 I5 CE4_p1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MPCE4C Q CLK CE4_p2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MNCE4C Q NCK CE4_n2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNCE4B CE4_n2 I5 CE4_n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNCE4A CE4_n1 I7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends hrld_x1
