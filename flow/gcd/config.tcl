# gcd (ORFS designs/src/gcd, synthesised onto Keddun cells by keddun/rtl.py): the block settings
# flow/platform/flow.tcl reads. Issue 15 asks >= 60 % utilisation.
set kd_util 60            ;# % of core area in cells (before taps/fill)
set kd_aspect 1.0
set kd_core_space 5.04    ;# one row height of margin for the I/O pins and the power ring
set kd_tap_distance 40    ;# row-end TAPs; every filler is a tie too, cells carry their own
set kd_density 0.75       ;# global placement target: above the utilisation, room for the padding
set kd_drt_iters 64
set kd_pad_sites 1        ;# free site each side of a cell while placing (pin access between neighbours)
set kd_mirror 1
set kd_drt_extra {}
set kd_m2_half_tracks 1
set kd_ring_width 1.20
set kd_ring_space 0.60
set kd_ring_offset 0.60
