# settle.test - meas/settle.tcl: settling time of one amplify phase, worst of
# several, and the traces it must refuse (DR-12).

source [file join [file dirname [file normalize [info script]]] common.tcl]

# steps.raw: clock edge at 10 ns, window 10-60 ns; pos and neg settle with
# tau 4 ns, so to 1 mV in 4*ln(1000) = 27.631 ns (a factor 2 on tau, or a
# swapped edge, moves it by far more than 0.2 ns).
set tau_ln1000 [expr {4.0 * log(1000.0)}]

proc settle_case {file outp outn step {t_end 60e-9} {tol 1e-3}} {
    settle::settle_ns [vec $file time] [vec $file $outp-$outn] $::edge $t_end $step $tol
}

# ---- known answers ----

test settle-1.1 {0 -> +1 V, tau 4 ns: 27.63 ns to 1 mV} -body {
    near [settle_case steps.raw v(posp) v(posn) 1.0] $tau_ln1000 0.2
} -result ok

test settle-1.2 {0 -> -1 V, tau 4 ns, step -1: 27.63 ns to 1 mV} -body {
    near [settle_case steps.raw v(negp) v(negn) -1.0] $tau_ln1000 0.2
} -result ok

test settle-1.3 {a wider band settles sooner: 10 mV at 4*ln(100) = 18.42 ns} -body {
    near [settle_case steps.raw v(posp) v(posn) 1.0 60e-9 1e-2] [expr {4.0 * log(100.0)}] 0.2
} -result ok

test settle-1.4 {the RC simulated by ngspice: 27.63 ns after the clock edge} -body {
    set t [vec rc_ngspice.raw time]
    set edge [lindex [clock::edges $t [vec rc_ngspice.raw v(clk)] 0.9 rise] 0]
    list [near $edge 10e-9 1e-12] \
        [near [settle::settle_ns $t [vec rc_ngspice.raw v(b)-v(ref)] $edge 70e-9 1.0 1e-3] \
             $tau_ln1000 0.2]
} -result {ok ok}

test settle-1.5 {ringing: the last time out of the band counts, not the first entry} -body {
    # 1 ns samples; in the band from 2 ns, out again at 10 ns (+2 mV), back at
    # 11 ns: the trace enters the band for good at 10.5 ns
    set t {}
    set v {}
    for {set i 0} {$i <= 30} {incr i} {
        lappend t [expr {$i * 1e-9}]
        lappend v [expr {$i == 0 ? 0.0 : $i == 1 ? 0.5 : $i == 10 ? 1.002 : 1.0}]
    }
    near [settle::settle_ns $t $v 0 30e-9 1.0 1e-3] 10.5 1e-9
} -result ok

# ---- worst of several phases, unequal values in both orders ----

test settle-2.1 {twophase a: +1 V settles in 20 ns, then -1 V in 30 ns; worst 30} -body {
    set s1 [settle_case twophase.raw v(ap) v(an) 1.0 75e-9]
    set t [vec twophase.raw time]
    set s2 [settle::settle_ns $t [vec twophase.raw v(ap)-v(an)] 85e-9 150e-9 -1.0 1e-3]
    list [near $s1 20 0.2] [near $s2 30 0.2] [near [settle::worst [list $s1 $s2]] 30 0.2]
} -result {ok ok ok}

test settle-2.2 {twophase b: +1 V settles in 30 ns, then -1 V in 20 ns; worst 30} -body {
    set s1 [settle_case twophase.raw v(bp) v(bn) 1.0 75e-9]
    set t [vec twophase.raw time]
    set s2 [settle::settle_ns $t [vec twophase.raw v(bp)-v(bn)] 85e-9 150e-9 -1.0 1e-3]
    list [near $s1 30 0.2] [near $s2 20 0.2] [near [settle::worst [list $s1 $s2]] 30 0.2]
} -result {ok ok ok}

test settle-2.3 {worst: largest in either order, negative values too} -body {
    list [settle::worst {20 30}] [settle::worst {30 20}] [settle::worst {-3 -1 -2}] \
        [settle::worst 7.5]
} -result {30 30 -1 7.5}

test settle-2.4 {worst: an empty list or a non-number fails} -body {
    list [catch {settle::worst {}} m1] $m1 [catch {settle::worst {20 x}} m2] $m2
} -result {1 {settle::worst: no settling times given} 1 {settle::worst: not a number: "x"}}

# ---- overshoot and the excursion after the first entry (YR-1) ----

# ring sign -- 1 ns samples of a step of sign*1 V: 50 mV past the final value at 2 ns,
# first inside the 1 mV band at 5 ns (0.5 mV short), a 0.8 mV turn at 6 ns, 1 V from 8 ns
proc ring {sign} {
    set t {}
    set v {}
    set shape {0 0.6 1.05 1.02 1.004 0.9995 0.9992 0.9996}
    for {set i 0} {$i <= 30} {incr i} {
        lappend t [expr {$i * 1e-9}]
        lappend v [expr {$sign * ($i < [llength $shape] ? [lindex $shape $i] : 1.0)}]
    }
    return [list $t $v]
}

test settle-4.1 {+1 V: 50 mV overshoot, 0.8 mV turn after the first entry} -body {
    lassign [ring 1] t v
    lassign [settle::excursions $t $v 0 30e-9 1.0 1e-3] over after
    list [near $over 0.05 1e-6] [near $after 0.8e-3 1e-6]
} -result {ok ok}

test settle-4.2 {-1 V, the same shape mirrored: the same two figures} -body {
    lassign [ring -1] t v
    lassign [settle::excursions $t $v 0 30e-9 -1.0 1e-3] over after
    list [near $over 0.05 1e-6] [near $after 0.8e-3 1e-6]
} -result {ok ok}

test settle-4.3 {the +1 V ring read as a -1 V step: the overshoot is the 1 V start, not 50 mV} -body {
    lassign [ring 1] t v
    lassign [settle::excursions $t $v 0 30e-9 -1.0 1e-3] over after
    list [near $over 1.0 1e-6] [near $after 0.8e-3 1e-6]
} -result {ok ok}

# steps of 1 ns, values in V, then 1 V to 30 ns
proc trace {shape} {
    set t {}
    set v {}
    for {set i 0} {$i <= 30} {incr i} {
        lappend t [expr {$i * 1e-9}]
        lappend v [expr {$i < [llength $shape] ? [lindex $shape $i] : 1.0}]
    }
    return [list $t $v]
}

test settle-4.4 {out of the band again after the first entry: a -2 mV turn} -body {
    lassign [trace {0 0.6 1.05 1.0005 0.998 0.9995}] t v
    lassign [settle::excursions $t $v 0 30e-9 1.0 1e-3] over after
    list [near $over 0.05 1e-9] [near $after 2e-3 1e-9]
} -result {ok ok}

test settle-4.5 {passing through the band on the way to the overshoot is no entry} -body {
    # 0.9995 at 2 ns lies in the band on the way up to 1.03; the entry is 1.0008 at 5 ns,
    # after which the trace turns at -0.6 mV
    lassign [trace {0 0.5 0.9995 1.03 1.01 1.0008 0.9994 0.9998}] t v
    lassign [settle::excursions $t $v 0 30e-9 1.0 1e-3] over after
    list [near $over 0.03 1e-9] [near $after 0.6e-3 1e-9]
} -result {ok ok}

test settle-4.6 {in the band, then a 2 mV bump: the bump is the overshoot, the entry after it} -body {
    lassign [trace {0 0.5 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.002 1.0}] t v
    lassign [settle::excursions $t $v 0 30e-9 1.0 1e-3] over after
    list [near $over 2e-3 1e-9] [near $after 0 1e-9]
} -result {ok ok}

test settle-4.7 {tau 4 ns, no ringing: no overshoot, no turn after the entry} -body {
    set t [vec steps.raw time]
    lassign [settle::excursions $t [vec steps.raw v(posp)-v(posn)] $::edge 60e-9 1.0 1e-3] \
        over after
    list [near $over 0 1e-6] [near $after 0 1e-6]
} -result {ok ok}

test settle-4.8 {never inside the band before the window end: fails} -body {
    set t {}
    set v {}
    for {set i 0} {$i <= 30} {incr i} {
        lappend t [expr {$i * 1e-9}]
        lappend v [expr {$i == 0 ? 0.0 : $i == 30 ? 1.0 : 0.99}]
    }
    list [catch {settle::excursions $t $v 0 30e-9 1.0 1e-3} msg] \
        [string match "settle: the trace never enters the band*" $msg]
} -result {1 1}

test settle-4.9 {bad arguments: tol, step, a non-number, too few samples} -body {
    lassign [ring 1] t v
    list [catch {settle::excursions $t $v 0 30e-9 1.0 0}] \
        [catch {settle::excursions $t $v 0 30e-9 0 1e-3}] \
        [catch {settle::excursions $t $v 0 30e-9 1.0 x}] \
        [catch {settle::excursions $t $v 0 10e-9 1.0 1e-3}]
} -result {1 1 1 1}


# ---- traces that must fail (DR-12) ----

test settle-3.1 {DR-12: wrong sign: the -1 V step asked as +1 V} -body {
    settle_case steps.raw v(negp) v(negn) 1.0
} -returnCodes error -match glob -result {settle: step vf - v0 = -0.99999* V, expected 1 V within 5%*}

test settle-3.2 {DR-12: wrong sign: the +1 V step asked as -1 V} -body {
    settle_case steps.raw v(posp) v(posn) -1.0
} -returnCodes error -match glob -result {settle: step vf - v0 = 0.99999* V, expected -1 V within 5%*}

test settle-3.3 {DR-12: a flat trace never leaves the band} -body {
    settle_case steps.raw v(flat) v(vcm) 1.0
} -returnCodes error -match glob -result {settle: trace already within tol*flat, or the step finished before the edge}

test settle-3.4 {DR-12: a half-size step (0.5 V when 1 V is asked)} -body {
    settle_case steps.raw v(half) v(vcm) 1.0
} -returnCodes error -match glob -result {settle: step vf - v0 = 0.49999* V, expected 1 V*}

test settle-3.5 {DR-12: a step finished before the clock edge} -body {
    settle_case steps.raw v(early) v(vcm) 1.0
} -returnCodes error -match glob -result {settle: trace already within tol*step finished before the edge}

test settle-3.6 {DR-12: too few samples in the window (13 of 20)} -body {
    settle_case sparse.raw v(posp) v(posn) 1.0
} -returnCodes error -match glob -result {settle: only 13 samples in the window*need 20}

test settle-3.7 {still slewing at the window end: not settled} -body {
    settle_case steps.raw v(slew) v(vcm) 1.0
} -returnCodes error -match glob -result {settle: not settled: still outside tol*}

test settle-3.8 {bad arguments: tol, step, window, a non-number} -body {
    set t [vec steps.raw time]
    set v [vec steps.raw v(posp)-v(posn)]
    set r {}
    foreach args [list {10e-9 60e-9 1.0 0} {10e-9 60e-9 0 1e-3} {60e-9 10e-9 1.0 1e-3} \
                      {10e-9 60e-9 one 1e-3} {10e-9 70e-9 1.0 1e-3}] {
        lappend r [catch {settle::settle_ns $t $v {*}$args} m] $m
    }
    set r
} -match glob -result {1 {settle: tol must be positive, got 0} 1 {settle: step must not be zero} 1 {settle: window end 10e-9 is not after the edge 60e-9} 1 {settle: step is not a number: "one"} 1 {wave::at: time 70e-9 outside the trace*}}

test settle-9.1 {a step made between the reset level and the edge: refused, not 0 ns} -body {
    # 0 V until 8 ns, +1 V from 9 ns on; reset level read at 5 ns, edge at 10 ns
    set t {}; set v {}
    for {set i 0} {$i <= 60} {incr i} {
        lappend t [expr {$i * 1e-9}]
        lappend v [expr {$i < 9 ? 0.0 : 1.0}]
    }
    list [catch {settle::settle_ns $t $v 10e-9 60e-9 1.0 1e-3 5e-9} msg] \
        [string match "settle: trace already within tol*before the edge" $msg]
} -result {1 1}


cleanupTests
