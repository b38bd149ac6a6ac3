# wave.test - meas/wave.tcl and meas/clock.tcl: interpolation, crossings, edges.

source [file join [file dirname [file normalize [info script]]] common.tcl]

test wave-1.1 {at: linear interpolation between samples, and on a sample} -body {
    set t {0 1 2 4}
    set v {0 10 30 -10}
    lmap x {0.5 3 2 4 0} { expr {double([wave::at $t $v $x])} }
} -result {5.0 10.0 30.0 -10.0 0.0}

test wave-1.2 {at: a time outside the trace fails} -body {
    wave::at {0 1 2} {0 1 2} 2.5
} -returnCodes error -match glob -result {wave::at: time 2.5 outside the trace*}

test wave-1.3 {check: lengths differ, too few samples, time going back} -body {
    list [catch {wave::check {0 1 2} {0 1}} m1] $m1 \
        [catch {wave::check {0} {0}} m2] $m2 \
        [catch {wave::check {0 2 1} {0 0 0}} m3] $m3
} -result {1 {wave: time has 3 samples, values have 2} 1 {wave: fewer than 2 samples} 1 {wave: time decreases at 1 (after 2)}}

test wave-1.4 {cross: rising and falling crossings kept apart, interpolated} -body {
    set t {0 1 2 3 4}
    set v {0 2 0 2 0}
    list [wave::cross $t $v 1.5 rise] [wave::cross $t $v 1.5 fall] \
        [wave::cross $t $v 1.5 rise 1.0]
} -result {{0.75 2.75} {1.25 3.25} 2.75}

test wave-1.5 {cross: a sample exactly on the level counts once} -body {
    wave::cross {0 1 2 3} {0 1 1 2} 1 rise
} -result 1.0

test wave-1.6 {cross: a direction other than rise or fall fails} -body {
    wave::cross {0 1} {0 1} 0.5 up
} -returnCodes error -result {wave::cross: direction must be rise or fall, got "up"}

test wave-1.7 {diff: elementwise a - b, lengths must agree} -body {
    list [wave::diff {3 2 1} {1 1 1}] [catch {wave::diff {1 2} {1}} m] $m
} -result {{2 1 0} 1 {wave::diff: lists differ in length (2 and 1)}}

test clock-1.1 {edges of a generated clock through vdd/2, each direction} -body {
    set t [vec twophase.raw time]
    set c [vec twophase.raw v(clk)]
    set r {}
    foreach e [concat [clock::edges $t $c 0.9 rise] [clock::edges $t $c 0.9 fall]] {
        lappend r [format %.3f [expr {$e * 1e9}]]
    }
    set r
} -result {10.000 85.000 70.000 145.000}

test clock-1.2 {the clock namespace leaves Tcl's own clock command working} -body {
    string is integer -strict [clock seconds]
} -result 1

cleanupTests
