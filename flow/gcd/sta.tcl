# OpenSTA (inside OpenROAD) at every corner on a placed-and-routed database: run by keddun/gcd.py
# for both sides of report/gcd.md (our platform and the kit's ORFS platform), same method:
#   KD_ODB (routed design), KD_SDC, KD_CORNERS ("typ slow fast"), KD_LIB_<CORNER> (Liberty files,
#   space separated), KD_OUT (report directory), KD_PROPAGATED (1: clock tree built, propagate).
# Parasitics: estimated from placement with the tech LEF's Metal3 RC for every net (the same
# estimate for both sides; neither flow's own extraction rules are used).
read_db $::env(KD_ODB)
set corners $::env(KD_CORNERS)
define_corners {*}$corners
foreach c $corners {
    foreach f $::env(KD_LIB_[string toupper $c]) { read_liberty -corner $c $f }
}
read_sdc $::env(KD_SDC)
if {$::env(KD_PROPAGATED)} { set_propagated_clock [all_clocks] }
set_wire_rc -signal -layer Metal3
set_wire_rc -clock -layer Metal3
estimate_parasitics -placement
set out $::env(KD_OUT)
check_setup -verbose -unconstrained_endpoints > [file join $out sta_check_setup.rpt]
foreach c $corners {
    foreach d {max min} {
        report_checks -scenes $c -path_delay $d -format full_clock_expanded -digits 4 \
            > [file join $out sta_${c}_${d}.rpt]
    }
    report_power -scene $c > [file join $out power_${c}.rpt]
}
report_check_types -max_slew -max_capacitance -max_fanout -violators > [file join $out sta_drv.rpt]
puts "KD done 1"
