# gain.tcl - gain from pairs of sampled input and output differences.

namespace eval gain {
    namespace export slope err_pct worst_err_mv
}

# gain::Pairs xs ys who -- error unless xs, ys are equal-length lists of numbers.
proc gain::Pairs {xs ys who} {
    if {[llength $xs] != [llength $ys]} {
        return -code error "$who: [llength $xs] inputs but [llength $ys] outputs"
    }
    foreach x [concat $xs $ys] {
        if {![string is double -strict $x]} {
            return -code error "$who: not a number: \"$x\""
        }
    }
}

# gain::slope xs ys -- least-squares slope of ys against xs (with an intercept).
# Needs at least 2 distinct xs.
proc gain::slope {xs ys} {
    Pairs $xs $ys gain::slope
    set n [llength $xs]
    if {$n < 2} { return -code error "gain::slope: need at least 2 pairs, got $n" }
    set sx 0.0; set sy 0.0
    foreach x $xs y $ys { set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}] }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {[llength [lsort -real -unique $xs]] < 2 || $sxx <= 0} {
        return -code error "gain::slope: need at least 2 distinct inputs (all are $mx)"
    }
    return [expr {$sxy / $sxx}]
}

# gain::err_pct xs ys nominal -- |slope/nominal - 1| * 100 (percent).
proc gain::err_pct {xs ys nominal} {
    if {![string is double -strict $nominal] || $nominal == 0} {
        return -code error "gain::err_pct: nominal gain must be a non-zero number, got \"$nominal\""
    }
    set s [slope $xs $ys]
    return [expr {abs($s / $nominal - 1.0) * 100.0}]
}

# gain::worst_err_mv xs ys nominal count -- max |y - nominal*x| in mV over
# exactly count pairs (fewer or more pairs is an error).
proc gain::worst_err_mv {xs ys nominal count} {
    Pairs $xs $ys gain::worst_err_mv
    if {![string is double -strict $nominal]} {
        return -code error "gain::worst_err_mv: nominal gain is not a number: \"$nominal\""
    }
    if {![string is integer -strict $count] || $count < 1} {
        return -code error "gain::worst_err_mv: count must be a positive integer, got \"$count\""
    }
    if {[llength $xs] != $count} {
        return -code error "gain::worst_err_mv: [llength $xs] pairs, expected exactly $count"
    }
    set w -1.0
    foreach x $xs y $ys {
        set e [expr {abs($y - $nominal * $x)}]
        if {$e > $w} { set w $e }
    }
    return [expr {$w * 1e3}]
}
