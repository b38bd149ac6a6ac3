# settle.tcl - settling time of one amplify phase.
# Requires wave.tcl.

namespace eval settle {
    namespace export settle_ns excursions worst
    variable min_points 20   ;# samples required in [t_edge, t_end]
    variable step_rel 0.05   ;# allowed relative deviation of the step from 'step'
}

# settle::settle_ns t v t_edge t_end step tol ?t_reset? ?vf_expect? ?final_rel?
#   t_edge: the bench clock edge that starts the phase (s); t_end: its end (s).
#   step:   the expected signed step vf - v0 (V), e.g. +1.0 or -1.0.
#   tol:    the settling band (V), e.g. 1e-3 for 0.1% of a 1 V step.
#   t_reset: where v0 is read (s, at or before t_edge; default t_edge): the reset level
#           just before the edge, so that a kick at the edge is part of the step.
#   vf_expect: when given, the final value must lie within final_rel (default 0.005)
#           of it (twice the sampled input: a step that ends short fails, LR-3).
# v0 = v(t_reset), vf = v(t_end). Fails unless vf - v0 is within 5% of step
# (a flat trace, a wrong sign or a half-size step fail), when v is already within
# tol of vf at t_edge (the step finished before the edge), when fewer than 20
# samples lie in [t_edge, t_end], and when v is still outside the band at the
# last sample before t_end (not settled in the window).
# Returns, in ns, the last time in [t_edge, t_end] at which |v - vf| > tol,
# interpolated to where the trace enters the band, minus t_edge.
proc settle::settle_ns {t v t_edge t_end step tol {t_reset ""} {vf_expect ""} {final_rel 0.005}} {
    variable min_points
    variable step_rel
    if {$t_reset eq ""} { set t_reset $t_edge }
    Args $t_edge $t_end $step $tol t_reset $t_reset final_rel $final_rel
    if {$t_reset > $t_edge} {
        return -code error "settle: the reset level is read at $t_reset, after the edge $t_edge"
    }
    wave::check $t $v
    set v0 [wave::at $t $v $t_reset]
    set vf [wave::at $t $v $t_end]
    if {$vf_expect ne ""} {
        if {![string is double -strict $vf_expect] || $vf_expect == 0} {
            return -code error "settle: expected final value is not a non-zero number: \"$vf_expect\""
        }
        if {abs($vf - $vf_expect) > $final_rel * abs($vf_expect)} {
            return -code error [format "settle: final value %g V is not within %g%% of the\
                expected %g V (twice the sampled input): the step ends short or long" \
                $vf [expr {100 * $final_rel}] $vf_expect]
        }
    }
    lassign [Window $t $v $t_edge $t_end $vf] tw vw inside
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
    # the window's first point is the trace at the edge: inside the band means the step
    # was made between the reset level and the edge, before the phase began
    if {$k < 0} {
        return -code error [format "settle: trace already within tol (%g V) of its final\
            value %g V at the edge %g s: the step finished before the edge" $tol $vf $t_edge]
    }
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

# settle::Args t_edge t_end step tol ?name value ...? -- the window's and the band's checks:
# every value a number, tol > 0, step != 0, t_end after t_edge.
proc settle::Args {t_edge t_end step tol args} {
    foreach {what x} [list t_edge $t_edge t_end $t_end step $step tol $tol {*}$args] {
        if {![string is double -strict $x]} {
            return -code error -level 2 "settle: $what is not a number: \"$x\""
        }
    }
    if {$tol <= 0} { return -code error -level 2 "settle: tol must be positive, got $tol" }
    if {$step == 0} { return -code error -level 2 "settle: step must not be zero" }
    if {$t_end <= $t_edge} {
        return -code error -level 2 "settle: window end $t_end is not after the edge $t_edge"
    }
}

# settle::Window t v t_edge t_end vf -- {tw vw inside}: the samples strictly inside
# (t_edge, t_end), framed by the trace at t_edge and vf at t_end; inside counts the
# samples in [t_edge, t_end]. The window opens at the edge: the reset level only sets the
# step.
proc settle::Window {t v t_edge t_end vf} {
    set tw [list $t_edge]
    set vw [list [wave::at $t $v $t_edge]]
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
    return [list $tw $vw $inside]
}

# settle::excursions t v t_edge t_end step tol
#   Of the same window as settle_ns (vf = v(t_end)), in volts:
#   overshoot: the largest excursion past vf in the step's direction, 0 when none;
#   after:     the largest |v - vf| at a turning point of v from the first entry into the
#              band on, 0 when v reaches vf without turning; above tol when the trace
#              leaves the band again, so tol - after is the margin that the first entry
#              keeps. The entry is the first sample inside the band after the first turn
#              of v that lies past the band in the step's direction (the overshoot's
#              peak), or after the edge when v never turns past the band: a trace that
#              passes through the band on its way to an overshoot has not entered it.
# Fails on a non-number, tol <= 0, step = 0, an empty window, fewer than min_points
# samples, or a trace that never enters the band before t_end.
proc settle::excursions {t v t_edge t_end step tol} {
    variable min_points
    Args $t_edge $t_end $step $tol
    wave::check $t $v
    set vf [wave::at $t $v $t_end]
    lassign [Window $t $v $t_edge $t_end $vf] tw vw inside
    if {$inside < $min_points} {
        return -code error "settle: only $inside samples in the window\
            \[$t_edge, $t_end\], need $min_points"
    }
    set sign [expr {$step > 0 ? 1.0 : -1.0}]
    set n [llength $vw]
    set over 0.0
    # the end point is vf itself: it neither overshoots nor counts as an entry
    set turns {}
    for {set k 0} {$k < $n - 1} {incr k} {
        set y [lindex $vw $k]
        if {$sign * ($y - $vf) > $over} { set over [expr {$sign * ($y - $vf)}] }
        if {$k > 0 && ($y - [lindex $vw $k-1]) * ([lindex $vw $k+1] - $y) < 0} {
            lappend turns $k
        }
    }
    set from 0
    foreach k $turns {
        if {$sign * ([lindex $vw $k] - $vf) > $tol} { set from [expr {$k + 1}]; break }
    }
    set entry -1
    for {set k $from} {$k < $n - 1} {incr k} {
        if {abs([lindex $vw $k] - $vf) <= $tol} { set entry $k; break }
    }
    if {$entry < 0} {
        return -code error [format "settle: the trace never enters the band (%g V) of its\
            final value %g V before %g s" $tol $vf $t_end]
    }
    set after 0.0
    foreach k $turns {
        if {$k >= $entry && abs([lindex $vw $k] - $vf) > $after} {
            set after [expr {abs([lindex $vw $k] - $vf)}]
        }
    }
    return [list $over $after]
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
