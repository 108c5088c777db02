# Keddun block flow: floorplan -> taps -> pins -> power grid -> place -> fill -> route -> (STA).
# Run by keddun/flow.py: openroad -exit flow/platform/flow.tcl with
#   KD_PLATFORM (this directory), KD_BLOCK_CONFIG (flow/<block>/config.tcl), KD_VERILOG, KD_TOP,
#   KD_TRACKS (tech/keddun_tall_tracks.tcl, or the kit platform's make_tracks.tcl where it lies),
#   KD_SDC, KD_OUT (result directory), plus platform.tcl's.
# Milestones are printed as "KD <key> <value>" lines so the Python side reads numbers, not prose.

source [file join $::env(KD_PLATFORM) platform.tcl]
source $::env(KD_BLOCK_CONFIG)
set out $::env(KD_OUT)
set top $::env(KD_TOP)

proc kd_mark {key value} { puts "KD $key $value" }
proc kd_t0 {} { set ::kd_clock [clock milliseconds] }
proc kd_dt {stage} { kd_mark time_$stage [expr {([clock milliseconds] - $::kd_clock) / 1000.0}]; kd_t0 }
kd_t0

read_verilog $::env(KD_VERILOG)
link_design $top
if {$::kd_libs} { read_sdc $::env(KD_SDC) }

# ---- floorplan: rows of our 0.48 x 5.04 site, tracks on our grid (not the kit's CoreSite)
initialize_floorplan -site $::kd_site -utilization $kd_util -aspect_ratio $kd_aspect \
    -core_space $kd_core_space
source $::env(KD_TRACKS)
# a second Metal2 grid half a site over: our pins are 0.43 um pads placed where the gates are,
# not on the 0.48 um grid, and one may fall between two tracks; with both grids every pin of
# 0.24 um or wider is crossed by a Metal2 track (the router still keeps Metal2 spacing itself)
if {[info exists ::kd_m2_half_tracks] && $::kd_m2_half_tracks} {
    # one grid of pitch 0.24 rather than two of 0.48: the pin-access step takes its via
    # positions from the layer's first grid only and otherwise picks points just off the pad
    set m2 [[ord::get_db_tech] findLayer Metal2]
    odb::dbTrackGrid_destroy [[ord::get_db_block] findTrackGrid $m2]
    make_tracks Metal2 -x_offset 0.000 -x_pitch 0.240 -y_offset 0.000 -y_pitch 0.420
}
# Metal1 tracks through the centres of our 0.21 um tall pin pads (KD_PIN_YS, cell-local y from
# the merged LEF), per row pair (R0 row, then MX row): a Via1 dropped on a pin track then sits
# inside the pad instead of 0.06 um over its edge next to the neighbouring pad (M1.b)
if {[kd_env KD_PIN_YS] ne ""} {
    set blk [ord::get_db_block]
    set y0 [expr {[[$blk getCoreArea] yMin] / double([$blk getDefUnits])}]
    foreach c [kd_env KD_PIN_YS] {
        foreach off [list [expr {$y0 + $c}] [expr {$y0 + 2 * 5.04 - $c}]] {
            make_tracks Metal1 -x_offset 0.000 -x_pitch 0.480 -y_offset [format %.3f $off] -y_pitch 10.080
        }
    }
}
set block [ord::get_db_block]
set rows [$block getRows]
if {[llength $rows] == 0} { error "KD_FAIL floorplan made no rows of site $::kd_site" }
foreach r $rows {
    # the site the rows were made of must be the one our cells were drawn on
    set s [$r getSite]
    if {[$s getName] ne $::kd_site} { error "KD_FAIL row [$r getName] uses site [$s getName]" }
}
# a site that is not the one the cells were drawn on must stop the flow, not route nonsense
set site [[lindex $rows 0] getSite]
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    if {[$m getHeight] != [$site getHeight] || [$m getWidth] % [$site getWidth] != 0} {
        error "KD_FAIL cell [$m getName] ([expr {[$m getWidth] / 1000.0}] x [expr {[$m getHeight] / 1000.0}] um) does not fit site $::kd_site ([expr {[$site getWidth] / 1000.0}] x [expr {[$site getHeight] / 1000.0}] um)"
    }
}
set die [$block getDieArea]
set core [$block getCoreArea]
set dbu [$block getDefUnits]
kd_mark die_um "[expr {[$die dx] / double($dbu)}] [expr {[$die dy] / double($dbu)}]"
kd_mark core_origin_um "[expr {[$core xMin] / double($dbu)}] [expr {[$core yMin] / double($dbu)}]"
kd_mark core_um "[expr {[$core dx] / double($dbu)}] [expr {[$core dy] / double($dbu)}]"
kd_mark rows [llength $rows]
kd_dt floorplan
if {[kd_env KD_STOP_AFTER] eq "floorplan"} { kd_mark done 1; exit }

# ---- well taps at row ends and every kd_tap_distance um (our cells carry their own ties too;
# the kit's cells need none: its platform has no tap cell)
if {$::kd_tap ne ""} {
    tapcell -distance $kd_tap_distance -tapcell_master $::kd_tap -endcap_master $::kd_tap
}

# ---- I/O pins on the die edge: horizontal pins on Metal3, vertical on Metal2
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 0.96

# ---- power: follow-pins, TopMetal1/TopMetal2 straps with via stacks to the rails (pdn.tcl)
source [file join [file dirname [info script]] pdn.tcl]
kd_dt pdn

# ---- placement
# one free site each side: our pins sit close to the cell edges, and abutted neighbours
# otherwise leave the router no via pattern that suits both
set_placement_padding -global -left $kd_pad_sites -right $kd_pad_sites
global_placement -density $kd_density -pad_left 0 -pad_right 0
detailed_placement
if {$kd_mirror} { optimize_mirroring }
check_placement -verbose
report_design_area
# the padding was for the placer; fillers may use it
set_placement_padding -global -left 0 -right 0
filler_placement $::kd_fill
check_placement -verbose
kd_dt place

# ---- routing
set_routing_layers -signal $::kd_route_layers
global_route -congestion_report_file [file join $out congestion.rpt]
if {$::kd_libs} {
    set_wire_rc -signal -layer Metal3
    set_wire_rc -clock -layer Metal3
    estimate_parasitics -global_routing
}
kd_dt groute
write_def [file join $out pre_drt.def]
detailed_route -output_drc [file join $out drt.rpt] -droute_end_iter $kd_drt_iters -verbose 1 {*}$kd_drt_extra
kd_dt droute

write_def [file join $out $top.def]
write_verilog [file join $out $top.v]
write_db [file join $out $top.odb]

# ---- timing: OpenSTA inside OpenROAD, every corner read (typ, slow; fast when its Liberty
# exists), global-route parasitics.
# Reports go to files; keddun/flow.py reads the slack lines.
if {$::kd_libs} {
    check_setup -verbose -unconstrained_endpoints > [file join $out sta_check_setup.rpt]
    foreach c $::kd_corners {
        foreach d {max min} {
            report_checks -scenes $c -path_delay $d -format full_clock_expanded -digits 4 \
                > [file join $out sta_${c}_${d}.rpt]
        }
    }
    report_check_types -max_slew -max_capacitance -max_fanout -violators > [file join $out sta_drv.rpt]
    kd_dt sta
}
kd_mark done 1
