# shiftreg16_kit: the shiftreg16 structure on the kit's sg13g2_dlhq_1 + sg13g2_buf_2 (keddun/flow.py
# kit_shiftreg), through the same OpenROAD steps and PDN: the reference for the run time
set kd_util 70            ;# % of core area in logic cells (issue 16: >= 70 % with the strap PDN)
set kd_aspect 0.55         ;# 6 kit rows at 70 % (0.5 snapped to 5 rows: 82 %)
set kd_core_space 11.34   ;# three kit rows (3.78 um): the ring fits, no snapping of the core origin
set kd_tap_distance 40    ;# unused: the kit platform places no tap cell
set kd_density 0.85        ;# global placement target: above the 70 % utilisation plus the padding sites
set kd_drt_iters 64
set kd_pad_sites 0         ;# the kit cells need no free sites between neighbours
set kd_mirror 1           ;# optimize_mirroring after detailed placement
set kd_drt_extra {}         ;# extra detailed_route options (via-in-pin limits leave our cells with no access at all)
set kd_m2_half_tracks 0    ;# the kit platform's tracks as they are
# power (flow/platform/pdn.tcl): a ring and straps as the kit platform draws them, the straps
# denser than its 75.6 um pitch so that every row of a 60 um block takes stacks on both rails
set kd_ring_width 2.00     ;# TopMetal2 minimum width (TM2.a); TopMetal1's is 1.64
set kd_ring_space 2.00     ;# TM2.b
set kd_ring_offset 1.00
set kd_strap_width 2.20    ;# as the kit platform's TopMetal1/TopMetal2 straps
set kd_strap_pitch 20.00
set kd_strap_offset 6.00
set kd_hstrap_width 2.20
set kd_hstrap_pitch 20.00
set kd_hstrap_offset 6.00
