# settle.tcl - settling time of one amplify phase.
# Requires wave.tcl.

namespace eval settle {
    namespace export settle_ns worst
    variable min_points 20   ;# samples required in [t_edge, t_end]
    variable step_rel 0.05   ;# allowed relative deviation of the step from 'step'
}

# settle::settle_ns t v t_edge t_end step tol
#   t_edge: the bench clock edge that starts the phase (s); t_end: its end (s).
#   step:   the expected signed step vf - v0 (V), e.g. +1.0 or -1.0.
#   tol:    the settling band (V), e.g. 1e-3 for 0.1% of a 1 V step.
# v0 = v(t_edge), vf = v(t_end). Fails unless vf - v0 is within 5% of step
# (a flat trace, a wrong sign or a half-size step fail), when v is already within
# tol of vf at t_edge (the step finished before the edge), when fewer than 20
# samples lie in [t_edge, t_end], and when v is still outside the band at the
# last sample before t_end (not settled in the window).
# Returns, in ns, the last time in [t_edge, t_end] at which |v - vf| > tol,
# interpolated to where the trace enters the band, minus t_edge.
proc settle::settle_ns {t v t_edge t_end step tol} {
    variable min_points
    variable step_rel
    foreach {what x} [list t_edge $t_edge t_end $t_end step $step tol $tol] {
        if {![string is double -strict $x]} {
            return -code error "settle: $what is not a number: \"$x\""
        }
    }
    if {$tol <= 0} { return -code error "settle: tol must be positive, got $tol" }
    if {$step == 0} { return -code error "settle: step must not be zero" }
    if {$t_end <= $t_edge} {
        return -code error "settle: window end $t_end is not after the edge $t_edge"
    }
    wave::check $t $v
    set v0 [wave::at $t $v $t_edge]
    set vf [wave::at $t $v $t_end]
    # samples inside the window, framed by the interpolated end points
    set tw [list $t_edge]
    set vw [list $v0]
    set inside 0
    foreach x $t y $v {
        if {$x < $t_edge || $x > $t_end} continue
        incr inside
        if {$x > $t_edge && $x < $t_end} {
            lappend tw $x
            lappend vw $y
        }
    }
    lappend tw $t_end
    lappend vw $vf
    if {$inside < $min_points} {
        return -code error "settle: only $inside samples in the window\
            \[$t_edge, $t_end\], need $min_points"
    }
    if {abs($v0 - $vf) <= $tol} {
        return -code error [format "settle: trace already within tol (%g V) of its\
            final value %g V at the edge %g s: flat, or the step finished before the edge" \
            $tol $vf $t_edge]
    }
    set d [expr {$vf - $v0}]
    if {abs($d - $step) > $step_rel * abs($step)} {
        return -code error [format "settle: step vf - v0 = %g V, expected %g V within\
            %g%% (flat trace, wrong sign or wrong size)" $d $step [expr {100 * $step_rel}]]
    }
    # last window point outside the band
    set k -1
    for {set j [expr {[llength $tw] - 1}]} {$j >= 0} {incr j -1} {
        if {abs([lindex $vw $j] - $vf) > $tol} { set k $j; break }
    }
    # k >= 0 always here: the first point (v0) is outside the band
    if {$k >= [llength $tw] - 2} {
        return -code error [format "settle: not settled: still outside tol (%g V) at\
            %g s, the last sample before the window end %g s" \
            $tol [lindex $tw $k] $t_end]
    }
    set ta [lindex $tw $k]
    set tb [lindex $tw $k+1]
    set ea [expr {[lindex $vw $k] - $vf}]
    set eb [expr {[lindex $vw $k+1] - $vf}]
    set band [expr {$ea > 0 ? $tol : -$tol}]
    # ea is outside the band, eb inside: interpolate the entry into the band
    set ts [expr {$ta + ($tb - $ta) * ($ea - $band) / ($ea - $eb)}]
    return [expr {($ts - $t_edge) * 1e9}]
}

# settle::worst values -- the largest of several settling times. Error on an
# empty list or a non-number.
proc settle::worst {values} {
    if {[llength $values] == 0} {
        return -code error "settle::worst: no settling times given"
    }
    set w -Inf
    foreach x $values {
        if {![string is double -strict $x]} {
            return -code error "settle::worst: not a number: \"$x\""
        }
        if {$x > $w} { set w $x }
    }
    return $w
}
