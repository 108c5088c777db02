* Keddun test netlist (written for tests/test_characterize.py, not a library cell):
* a plain static master-slave D flip-flop, positive edge, active-low asynchronous reset,
* the ports of the library's dffr (kit sg13g2_dfrbp_1 naming, no Q_N). It stands in for
* cells/dffr.sp until that lands, so the flip-flop Liberty path is exercised on a
* circuit whose behaviour is known.
*   CLK -> inv -> CKB -> inv -> CKI
*   master: TG (on CLK=0) D -> M1; M2 = NAND(M1, RESET_B); clocked feedback
*           inv(M2) -> TG (on CLK=1) -> M1.                         M2 = !D, reset: 1
*   slave:  TG (on CLK=1) M2 -> S1; S2 = inv(S1); clocked feedback
*           NAND(S2, RESET_B) -> TG (on CLK=0) -> S1.                S1 = !D, reset: 1
*   Q = inv(S1)  (output stage; Q is never a storage node)          Q = D, reset: 0
.subckt dffr_x1 D CLK RESET_B Q VDD VSS
MNC1 CKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPC1 CKB CLK VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MNC2 CKI CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPC2 CKI CKB VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
* master write TG (CLK=0)
MNT1 D CKB M1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPT1 D CKI M1 VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
* M2 = NAND(M1, RESET_B)
MNM2a M2 M1 NM2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNM2b NM2 RESET_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPM2a M2 M1 VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
MPM2b M2 RESET_B VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
* master feedback: M3 = inv(M2), TG (CLK=1) M3 -> M1
MNM3 M3 M2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPM3 M3 M2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MNT2 M3 CKI M1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPT2 M3 CKB M1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* slave write TG (CLK=1)
MNT3 M2 CKI S1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPT3 M2 CKB S1 VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
* S2 = inv(S1)
MNS2 S2 S1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MPS2 S2 S1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* slave feedback: S3 = NAND(S2, RESET_B), TG (CLK=0) S3 -> S1
MNS3a S3 S2 NS3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MNS3b NS3 RESET_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPS3a S3 S2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MPS3b S3 RESET_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MNT4 S3 CKB S1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPT4 S3 CKI S1 VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
* output stage Q = inv(S1)
MNQ Q S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MPQ Q S1 VDD VDD sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
.ends dffr_x1
