# doublet.tcl - the slow settling tail that a pole-zero doublet leaves.
# Requires wave.tcl.

namespace eval doublet {
    namespace export fit tail_pct
    variable min_points 10
}

# doublet::Window t v t_from t_to -- the samples with t_from <= t <= t_to, as
# {ts vs}; error when fewer than min_points.
proc doublet::Window {t v t_from t_to} {
    variable min_points
    foreach {what x} [list t_from $t_from t_to $t_to] {
        if {![string is double -strict $x]} {
            return -code error "doublet: $what is not a number: \"$x\""
        }
    }
    if {$t_to <= $t_from} {
        return -code error "doublet: window end $t_to is not after its start $t_from"
    }
    wave::check $t $v
    set ts {}
    set vs {}
    foreach x $t y $v {
        if {$x >= $t_from && $x <= $t_to} { lappend ts $x; lappend vs $y }
    }
    if {[llength $ts] < $min_points} {
        return -code error "doublet: only [llength $ts] samples in \[$t_from, $t_to\],\
            need $min_points"
    }
    return [list $ts $vs]
}

# doublet::fit t v t_from t_to vf -- fit e = v - vf over [t_from, t_to] to
# A*exp(-(t - t_from)/tau) by least squares on ln|e|. Error if e is zero or
# changes sign in the window, if it does not decay, or if fewer than 10 samples.
# Returns dict {a A tau tau} (A in V, signed; tau in s).
proc doublet::fit {t v t_from t_to vf} {
    lassign [Window $t $v $t_from $t_to] ts vs
    if {![string is double -strict $vf]} {
        return -code error "doublet::fit: final value is not a number: \"$vf\""
    }
    set sign 0
    set xs {}
    set ys {}
    foreach x $ts y $vs {
        set e [expr {$y - $vf}]
        if {$e == 0} {
            return -code error "doublet::fit: error v - vf is zero at $x s"
        }
        set s [expr {$e > 0 ? 1 : -1}]
        if {$sign == 0} { set sign $s }
        if {$s != $sign} {
            return -code error "doublet::fit: error v - vf changes sign at $x s"
        }
        lappend xs [expr {$x - $t_from}]
        lappend ys [expr {log(abs($e))}]
    }
    set n [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set my [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx <= 0} { return -code error "doublet::fit: window has no time spread" }
    set b [expr {$sxy / $sxx}]
    if {$b >= 0} {
        return -code error "doublet::fit: error v - vf does not decay over\
            \[$t_from, $t_to\]"
    }
    set a0 [expr {$my - $b * $mx}]
    return [dict create a [expr {$sign * exp($a0)}] tau [expr {-1.0 / $b}]]
}

# doublet::Ssr ts vs t_from tau -- for a fixed tau, the linear least-squares
# fit of v = c + A*exp(-(t - t_from)/tau); returns {ssr c A}.
proc doublet::Ssr {ts vs t_from tau} {
    set gs {}
    foreach x $ts { lappend gs [expr {exp(-($x - $t_from) / $tau)}] }
    set n [llength $ts]
    set mg [expr {[tcl::mathop::+ {*}$gs] / double($n)}]
    set mv [expr {[tcl::mathop::+ {*}$vs] / double($n)}]
    set sgg 0.0; set sgv 0.0
    foreach g $gs y $vs {
        set sgg [expr {$sgg + ($g - $mg) ** 2}]
        set sgv [expr {$sgv + ($g - $mg) * ($y - $mv)}]
    }
    if {$sgg <= 0} { return [list Inf $mv 0.0] }
    set a [expr {$sgv / $sgg}]
    set c [expr {$mv - $a * $mg}]
    set ssr 0.0
    foreach g $gs y $vs { set ssr [expr {$ssr + ($y - $c - $a * $g) ** 2}] }
    return [list $ssr $c $a]
}

# doublet::final t v t_from t_to -- the asymptote vf of v over [t_from, t_to]
# from a three-parameter fit v = vf + A*exp(-(t - t_from)/tau): tau is searched
# on a log grid (span/1000 .. span*1000, 121 points) then refined by 60 golden-
# section steps. Error when the best tau lies on a bound of the grid (no
# exponential tail in the window). Returns dict {vf vf a A tau tau}.
proc doublet::final {t v t_from t_to} {
    lassign [Window $t $v $t_from $t_to] ts vs
    set span [expr {double($t_to - $t_from)}]
    set lo [expr {log($span * 1e-3)}]
    set hi [expr {log($span * 1e3)}]
    set ng 121
    set best -1
    set bssr Inf
    for {set k 0} {$k < $ng} {incr k} {
        set lt [expr {$lo + ($hi - $lo) * $k / ($ng - 1.0)}]
        set ssr [lindex [Ssr $ts $vs $t_from [expr {exp($lt)}]] 0]
        if {$ssr < $bssr} { set bssr $ssr; set best $k }
    }
    if {$best <= 0 || $best >= $ng - 1} {
        return -code error "doublet: no exponential tail in \[$t_from, $t_to\]\
            (best time constant at the search bound)"
    }
    set step [expr {($hi - $lo) / ($ng - 1.0)}]
    set a [expr {$lo + ($best - 1) * $step}]
    set b [expr {$lo + ($best + 1) * $step}]
    set r [expr {(sqrt(5.0) - 1) / 2}]
    set x1 [expr {$b - $r * ($b - $a)}]
    set x2 [expr {$a + $r * ($b - $a)}]
    set f1 [lindex [Ssr $ts $vs $t_from [expr {exp($x1)}]] 0]
    set f2 [lindex [Ssr $ts $vs $t_from [expr {exp($x2)}]] 0]
    for {set k 0} {$k < 60} {incr k} {
        if {$f1 < $f2} {
            set b $x2; set x2 $x1; set f2 $f1
            set x1 [expr {$b - $r * ($b - $a)}]
            set f1 [lindex [Ssr $ts $vs $t_from [expr {exp($x1)}]] 0]
        } else {
            set a $x1; set x1 $x2; set f1 $f2
            set x2 [expr {$a + $r * ($b - $a)}]
            set f2 [lindex [Ssr $ts $vs $t_from [expr {exp($x2)}]] 0]
        }
    }
    set tau [expr {exp(($a + $b) / 2)}]
    lassign [Ssr $ts $vs $t_from $tau] ssr c amp
    return [dict create vf $c a $amp tau $tau]
}

# doublet::tail_pct t v t_edge t_from t_to step -- the slow tail of a step that
# started at t_edge: its asymptote vf comes from doublet::final over
# [t_from, t_to], its amplitude A and tau from doublet::fit with that vf; A is
# extrapolated back to the edge, A*exp((t_from - t_edge)/tau), and given as a
# percentage of the (signed, non-zero) step: pct = |A_edge/step| * 100.
# Returns dict {pct P tau TAU vf VF a A_edge} (tau in s, vf and a in V).
proc doublet::tail_pct {t v t_edge t_from t_to step} {
    foreach {what x} [list t_edge $t_edge step $step] {
        if {![string is double -strict $x]} {
            return -code error "doublet::tail_pct: $what is not a number: \"$x\""
        }
    }
    if {$step == 0} { return -code error "doublet::tail_pct: step must not be zero" }
    if {$t_from < $t_edge} {
        return -code error "doublet::tail_pct: fit window starts at $t_from, before the edge $t_edge"
    }
    set vf [dict get [final $t $v $t_from $t_to] vf]
    set f [fit $t $v $t_from $t_to $vf]
    set tau [dict get $f tau]
    set a_edge [expr {[dict get $f a] * exp(($t_from - $t_edge) / $tau)}]
    return [dict create pct [expr {abs($a_edge / $step) * 100.0}] tau $tau \
        vf $vf a $a_edge]
}
