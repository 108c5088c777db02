* Test case for tests/test_seq_inputs.py (not a library cell): rfc_x1 of cells/rfc.sp with one
* planted fault, the drain of the input stage's last NMOS finger (MNIN3_a) on the D pin instead of
* on DI: D touches a drain, so the cell drives its own D pin and a ramp at the pin is no longer
* what the latch sees. Every other line as in cells/rfc.sp.
.subckt rfc_x1 D GATE Q VDD VSS
MNCK1 NCK GATE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPCK1 NCK GATE VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNCK2 CLK NCK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPCK2 CLK NCK VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNIN1 DN D VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
MPIN1 DN D VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
MNIN2 DM DN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPIN2 DM DN VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNIN3_a D DM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNIN3_b DI DM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNIN3_c DI DM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPIN3_a DI DM VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPIN3_b DI DM VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPIN3_c DI DM VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNTGN1 N1 CLK DI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPTGN1 N1 NCK DI VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNTGN2 N2 CLK DI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPTGN2 N2 NCK DI VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNTGQI QI CLK DI VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPTGQI QI NCK DI VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNI1 M1 N1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPI1 M1 N1 VDD VDD sg13_lv_pmos w=0.575u l=0.13u ng=1 m=1
MNI2 M2 N2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPI2 M2 N2 VDD VDD sg13_lv_pmos w=0.575u l=0.13u ng=1 m=1
MNI3 M3 QI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPI3 M3 QI VDD VDD sg13_lv_pmos w=0.575u l=0.13u ng=1 m=1
MPCE1A CE1_pm M2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPCE1B N1 M3 CE1_pm VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNCE1B N1 M3 CE1_nm VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNCE1A CE1_nm M2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPCE2A CE2_pm M1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPCE2B N2 M3 CE2_pm VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MNCE2B N2 M3 CE2_nm VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MNCE2A CE2_nm M1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPCE3A CE3_p1 M1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MPCE3B CE3_p2 M2 CE3_p1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MPCE3C QI CLK CE3_p2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
MNCE3C QI NCK CE3_n2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNCE3B CE3_n2 M2 CE3_n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNCE3A CE3_n1 M1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNOUT Q QI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPOUT Q QI VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
.ends rfc_x1
