# Keddun OpenROAD platform: the kit's technology LEF (routing pitches as the kit has them),
# our 5.04 um SITE, the merged LEF of our generated cells, and Liberty when it exists.
# Every path comes from the environment so keddun/flow.py decides where things live.
#   KD_TECH_LEF  $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
#   KD_SITE_LEF  tech/keddun_tall_site.lef
#   KD_CELL_LEF  build/flow/keddun_cells.lef (written by keddun/flow.py from build/cells/*/*.lef)
#   KD_LIB_TYP, KD_LIB_SLOW, KD_LIB_FAST  Liberty per corner ("" = not there: typ+slow are
#   needed for timing at all, fast is added when it exists)

proc kd_env {name {default ""}} {
    if {[info exists ::env($name)]} { return $::env($name) }
    return $default
}

read_lef [kd_env KD_TECH_LEF]
read_lef [kd_env KD_SITE_LEF]
read_lef [kd_env KD_CELL_LEF]

# Liberty per corner: typ and slow (setup), fast (hold) when lib/*fast_1p32V_m40C.lib exists
source [file join [file dirname [info script]] corners.tcl]
kd_read_corners

set ::kd_site keddun_tall
set ::kd_tap TAP
set ::kd_fill {FILL4 FILL2 FILL1}
set ::kd_rail_width 0.40   ;# our Metal1 rails (keddun.layout Rules.rail_half x 2): the follow-pins
# Metal1 carries pins and rails but is allowed for signals: our outputs are Metal1 stubs under
# their own Metal2 straps (OBS), so pin access has to be planar on Metal1
set ::kd_route_layers Metal2-Metal5
