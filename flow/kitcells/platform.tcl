# Kit-cell reference platform: the same flow (flow/platform/flow.tcl) on the kit's own
# sg13g2_stdcell library, to time our cells' OpenROAD run against the kit's on a block of the
# same structure. Everything is read where the kit keeps it; keddun/flow.py sets the paths:
#   KD_TECH_LEF  sg13g2_tech.lef (CoreSite 0.48 x 3.78 is defined there)
#   KD_CELL_LEF  libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
#   KD_LIB_TYP, KD_LIB_SLOW, KD_LIB_FAST  the kit's sg13g2_stdcell Liberty per corner

proc kd_env {name {default ""}} {
    if {[info exists ::env($name)]} { return $::env($name) }
    return $default
}

read_lef [kd_env KD_TECH_LEF]
read_lef [kd_env KD_CELL_LEF]
source [file join [file dirname [info script]] .. platform corners.tcl]
kd_read_corners

set ::kd_site CoreSite
set ::kd_tap ""            ;# the kit's cells carry their own ties (its platform has no tap cell)
set ::kd_fill {sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1}   ;# the kit platform's FILL_CELLS
set ::kd_rail_width 0.44   ;# the kit platform's follow-pin width on its 0.44 um cell rails
set ::kd_route_layers Metal2-Metal5
