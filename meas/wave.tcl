# wave.tcl - basic operations on sampled waveforms (a time list t and a value
# list v of the same length, t non-decreasing, SI units).

namespace eval wave {
    namespace export at cross diff check
}

# wave::check t v -- error unless t and v are lists of equal length (>= 2) and
# t is non-decreasing. Returns the number of samples.
proc wave::check {t v} {
    set n [llength $t]
    if {$n != [llength $v]} {
        return -code error "wave: time has $n samples, values have [llength $v]"
    }
    if {$n < 2} {
        return -code error "wave: fewer than 2 samples"
    }
    set prev [lindex $t 0]
    foreach x [lrange $t 1 end] {
        if {$x < $prev} {
            return -code error "wave: time decreases at $x (after $prev)"
        }
        set prev $x
    }
    return $n
}

# wave::at t v time -- v linearly interpolated at time. Error when time lies
# outside [first t, last t]. Assumes t non-decreasing (see wave::check).
proc wave::at {t v time} {
    set n [llength $t]
    if {$n == 0 || $n != [llength $v]} {
        return -code error "wave::at: time and value lists differ or are empty"
    }
    set t0 [lindex $t 0]
    set tn [lindex $t end]
    if {![string is double -strict $time] || $time < $t0 || $time > $tn} {
        return -code error "wave::at: time $time outside the trace \[$t0, $tn\]"
    }
    # binary search for the last index lo with t(lo) <= time
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $time} { set lo $mid } else { set hi $mid }
    }
    set ta [lindex $t $lo]
    set tb [lindex $t $hi]
    set va [lindex $v $lo]
    set vb [lindex $v $hi]
    if {$tb == $ta || $time >= $tb} {
        return [expr {double($time >= $tb ? $vb : $va)}]
    }
    return [expr {$va + ($vb - $va) * ($time - $ta) / ($tb - $ta)}]
}

# wave::cross t v level dir from -- times (interpolated) at which v crosses
# level in direction dir (rise or fall), at or after time from.
# A rising crossing lies between samples a, b with v(a) < level <= v(b);
# a falling one with v(a) > level >= v(b).
proc wave::cross {t v level dir {from -Inf}} {
    if {$dir ni {rise fall}} {
        return -code error "wave::cross: direction must be rise or fall, got \"$dir\""
    }
    check $t $v
    set out {}
    set ta [lindex $t 0]
    set va [lindex $v 0]
    foreach tb [lrange $t 1 end] vb [lrange $v 1 end] {
        if {($dir eq "rise" && $va < $level && $vb >= $level)
                || ($dir eq "fall" && $va > $level && $vb <= $level)} {
            set tc [expr {$ta + ($tb - $ta) * ($level - $va) / double($vb - $va)}]
            if {$tc >= $from} { lappend out $tc }
        }
        set ta $tb
        set va $vb
    }
    return $out
}

# wave::diff a b -- elementwise a - b (lists of equal length).
proc wave::diff {a b} {
    if {[llength $a] != [llength $b]} {
        return -code error "wave::diff: lists differ in length ([llength $a] and [llength $b])"
    }
    set out {}
    foreach x $a y $b { lappend out [expr {$x - $y}] }
    return $out
}
