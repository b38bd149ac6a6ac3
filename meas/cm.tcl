# cm.tcl - the output common mode where a next stage samples it.

namespace eval cm {
    namespace export worst_mv
}

# cm::worst_mv devs count -- of exactly count deviations (V), the one of largest
# magnitude, sign kept, in mV; the first of equal magnitudes.
proc cm::worst_mv {devs count} {
    if {![string is integer -strict $count] || $count < 1} {
        return -code error "cm::worst_mv: count must be a positive integer, got \"$count\""
    }
    if {[llength $devs] != $count} {
        return -code error "cm::worst_mv: [llength $devs] values, expected exactly $count"
    }
    set w 0.0
    set first 1
    foreach d $devs {
        if {![string is double -strict $d]} {
            return -code error "cm::worst_mv: not a number: \"$d\""
        }
        if {$first || abs($d) > abs($w)} { set w $d; set first 0 }
    }
    return [expr {$w * 1e3}]
}
