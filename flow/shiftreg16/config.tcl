# shiftreg16: 16 latch stages on two non-overlapping phases (see keddun/flow.py for the netlist)
set kd_util 70            ;# % of core area in logic cells (issue 16: >= 70 % with the strap PDN)
set kd_aspect 0.5          ;# rows twice as long as the core is tall: the 55 um hrldf_x2 plus its neighbours fit one row
set kd_core_space 10.08   ;# two rows: the TopMetal1/TopMetal2 ring (1.0 + 2.0 + 2.0 + 2.0 um) fits, and the core origin
                          ;# needs no snapping (an 8 um margin snapped up to 10.08 lost a row)
set kd_tap_distance 200   ;# row-end TAPs only: every cell and filler carries its own ties (LU.d1), and a TAP
                          ;# every 40 um left no gap for the 55 um hrldf_x2 in an 82 um row
set kd_density 0.85        ;# global placement target: above the 70 % utilisation plus the padding sites
set kd_drt_iters 64         ;# 20 left one Metal1 spacing fix undone next to inv_1 (A pad under Y pad)
set kd_pad_sites 1         ;# free sites each side of a cell (pin access between neighbours)
set kd_mirror 1           ;# optimize_mirroring after detailed placement
set kd_drt_extra {}         ;# extra detailed_route options (via-in-pin limits leave our cells with no access at all)
set kd_m2_half_tracks 1    ;# extra Metal2 tracks between the site grid ones (pin access)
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
