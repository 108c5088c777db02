# gcd (ORFS designs/src/gcd, synthesised onto Keddun cells by keddun/rtl.py): the block settings
# flow/platform/flow.tcl reads. Issue 15 asks >= 60 % utilisation.
set kd_util 60            ;# % of core area in cells (before taps/fill)
set kd_aspect 0.5          ;# rows twice as long as the core is tall: dffr_x1 is 93.6 um wide, two per row
set kd_core_space 5.04    ;# one row height of margin for the I/O pins and the power ring
set kd_tap_distance 300   ;# row-end TAPs only: every cell carries its own ntap/ptap ring and every filler
                          ;# ties too; taps every 40 um cut rows into pieces no dffr_x1 fits (DPL-0036)
set kd_density 0.70       ;# global placement target: above the utilisation, room for the padding
set kd_drt_iters 64
set kd_pad_sites 1        ;# free site each side of a cell while placing (pin access between neighbours)
set kd_mirror 1
set kd_drt_extra {}
set kd_m2_half_tracks 1
set kd_ring_width 1.20
set kd_ring_space 0.60
set kd_ring_offset 0.60
