# Strap power grid, drawn the way the kit's ORFS platform draws it ($FLOW_HOME/platforms/
# ihp-sg13g2/pdn.tcl): Metal1 follow-pins on the cell rails, vertical straps on TopMetal1 with
# via stacks (Via1..TopVia1) straight down to the rails wherever a strap crosses a rail of its
# net, horizontal straps on TopMetal2, and a TopMetal1/TopMetal2 ring in the core margin.
# A stack's Metal2..Metal5 pads are as tall as the rail; our cells keep every metal above Metal1
# 0.50 um from a rail's centre (keddun.layout.RAIL_KEEPOUT) so a stack may land anywhere.
# Sizes come from the block config: kd_strap_width/pitch/offset (TopMetal1), kd_hstrap_* (TopMetal2),
# kd_ring_width/space/offset; the follow-pin width from the platform (::kd_rail_width).

foreach {name type} {VDD POWER VSS GROUND} {
    set n [$block findNet $name]
    if {$n eq "NULL"} { set n [odb::dbNet_create $block $name] }
    $n setSpecial
    $n setSigType $type
}
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE
add_pdn_ring -grid core -layers {TopMetal1 TopMetal2} -widths $kd_ring_width -spacings $kd_ring_space \
    -core_offsets $kd_ring_offset
add_pdn_stripe -grid core -layer Metal1 -width $::kd_rail_width -followpins -extend_to_core_ring
add_pdn_stripe -grid core -layer TopMetal1 -width $kd_strap_width -pitch $kd_strap_pitch \
    -offset $kd_strap_offset -extend_to_core_ring
add_pdn_stripe -grid core -layer TopMetal2 -width $kd_hstrap_width -pitch $kd_hstrap_pitch \
    -offset $kd_hstrap_offset -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
add_pdn_connect -grid core -layers {TopMetal1 TopMetal2}
pdngen
# how many stacks landed on the rails: the number the keep-out is there for
set nstack 0
foreach n {VDD VSS} {
    foreach sw [[$block findNet $n] getSWires] {
        foreach w [$sw getWires] {
            if {![$w isVia]} { continue }
            set v [$w getBlockVia]
            if {$v eq "NULL"} { set v [$w getTechVia] }
            if {$v ne "NULL" && [[$v getBottomLayer] getName] eq "Metal1"} { incr nstack }
        }
    }
}
kd_mark rail_stacks $nstack
