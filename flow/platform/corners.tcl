# Liberty corners for OpenSTA inside OpenROAD, shared by every platform of the flow.
# typ (1.20 V 25 C) and slow (1.08 V 125 C) are needed for timing at all; fast (1.32 V -40 C,
# hold) joins when its Liberty exists. ::kd_corners lists the corners read, ::kd_libs says
# whether timing runs.
proc kd_read_corners {} {
    set ::kd_corners {}
    foreach c {typ slow fast} {
        set f [kd_env KD_LIB_[string toupper $c]]
        if {$f ne ""} { lappend ::kd_corners $c }
    }
    set ::kd_libs [expr {[lsearch $::kd_corners typ] >= 0 && [lsearch $::kd_corners slow] >= 0}]
    if {!$::kd_libs} { set ::kd_corners {}; return }
    define_corners {*}$::kd_corners
    foreach c $::kd_corners {
        read_liberty -corner $c [kd_env KD_LIB_[string toupper $c]]
    }
}
