# doublet.test - meas/doublet.tcl: the slow tail a pole-zero doublet leaves.

source [file join [file dirname [file normalize [info script]]] common.tcl]

# doublet.raw: edge at 10 ns. dp - dn = 1 - 0.995 exp(-x/1 ns) - 0.005 exp(-x/30 ns);
# neg = 0.9 - (1 - 0.98 exp(-x/1 ns) - 0.02 exp(-x/15 ns)); x = t - 10 ns.
# The fit window 30-200 ns starts 20 time constants of the fast part after the edge.

test doublet-1.1 {+1 V step, 0.5 % tail of 30 ns: both recovered within 2 %} -body {
    set r [doublet::tail_pct [vec doublet.raw time] [vec doublet.raw v(dp)-v(dn)] \
               $::edge 30e-9 200e-9 1.0]
    list [near [dict get $r pct] 0.5 0.01] [near [dict get $r tau] 30e-9 0.6e-9] \
        [near [dict get $r vf] 1.0 1e-6] [near [dict get $r a] -0.005 1e-4]
} -result {ok ok ok ok}

test doublet-1.2 {-1 V step (single-ended), 2 % tail of 15 ns: both recovered within 2 %} -body {
    set r [doublet::tail_pct [vec doublet.raw time] [vec doublet.raw v(neg)] \
               $::edge 30e-9 200e-9 -1.0]
    list [near [dict get $r pct] 2.0 0.04] [near [dict get $r tau] 15e-9 0.3e-9] \
        [near [dict get $r a] 0.02 4e-4]
} -result {ok ok ok}

test doublet-1.3 {the tail is a percentage of the step: a 2 V step halves it} -body {
    set r [doublet::tail_pct [vec doublet.raw time] [vec doublet.raw v(dp)-v(dn)] \
               $::edge 30e-9 200e-9 2.0]
    near [dict get $r pct] 0.25 0.005
} -result ok

test doublet-1.4 {final: asymptote and tau of v = vf + A exp(-(t - t_from)/tau)} -body {
    set t {}
    set v {}
    for {set i 0} {$i <= 50} {incr i} {
        lappend t [expr {$i * 1e-9}]
        lappend v [expr {0.7 - 0.03 * exp(-$i / 12.0)}]
    }
    set r [doublet::final $t $v 0 50e-9]
    list [near [dict get $r vf] 0.7 1e-9] [near [dict get $r tau] 12e-9 1e-12] \
        [near [dict get $r a] -0.03 1e-9]
} -result {ok ok ok}

test doublet-1.5 {a flat trace has no tail and fails} -body {
    doublet::tail_pct [vec doublet.raw time] [vec doublet.raw v(flat)] $::edge 30e-9 200e-9 1.0
} -returnCodes error -match glob -result {doublet*}

test doublet-1.6 {fit: an error that changes sign fails} -body {
    set t {}
    set v {}
    for {set i 0} {$i < 20} {incr i} {
        lappend t $i
        lappend v [expr {$i % 2 ? 1e-3 : -1e-3}]
    }
    doublet::fit $t $v 0 19 0.0
} -returnCodes error -result {doublet::fit: error v - vf changes sign at 1 s}

test doublet-1.7 {fit: a growing error fails} -body {
    set t {}
    set v {}
    for {set i 0} {$i < 20} {incr i} {
        lappend t $i
        lappend v [expr {exp($i / 5.0)}]
    }
    doublet::fit $t $v 0 19 0.0
} -returnCodes error -match glob -result {doublet::fit: error v - vf does not decay*}

test doublet-1.8 {window before the edge, too few samples, zero step fail} -body {
    set t [vec doublet.raw time]
    set v [vec doublet.raw v(dp)-v(dn)]
    list [catch {doublet::tail_pct $t $v $::edge 5e-9 200e-9 1.0} m1] $m1 \
        [catch {doublet::tail_pct $t $v $::edge 45e-9 50e-9 1.0} m2] $m2 \
        [catch {doublet::tail_pct $t $v $::edge 30e-9 200e-9 0} m3] $m3
} -result {1 {doublet::tail_pct: fit window starts at 5e-9, before the edge 10e-9} 1 {doublet: only 6 samples in [45e-9, 50e-9], need 10} 1 {doublet::tail_pct: step must not be zero}}

cleanupTests
