# gain.test - meas/gain.tcl: least-squares gain and the worst output error.

source [file join [file dirname [file normalize [info script]]] common.tcl]

# 12 inputs from -0.55 to +0.55 V, gain 2*(1 - 0.003) = 1.994, offset +1 mV:
# gain error 0.3 %, worst |y - 2x| = 0.006*0.55 + 0.001 V = 4.3 mV at x = -0.55
set xs {}
set ys {}
for {set k 0} {$k < 12} {incr k} {
    set x [expr {-0.55 + 0.1 * $k}]
    lappend xs $x
    lappend ys [expr {1.994 * $x + 0.001}]
}

test gain-1.1 {slope of exact pairs, offset ignored} -body {
    near [gain::slope $xs $ys] 1.994 1e-12
} -result ok

test gain-1.2 {gain error 0.3 % against the nominal 2} -body {
    near [gain::err_pct $xs $ys 2] 0.3 1e-9
} -result ok

test gain-1.3 {gain error is a magnitude: 2*(1 + 0.003) also gives 0.3 %} -body {
    set y2 [lmap x $xs { expr {2.006 * $x} }]
    near [gain::err_pct $xs $y2 2] 0.3 1e-9
} -result ok

test gain-1.4 {worst error 4.3 mV, the worst pair first} -body {
    near [gain::worst_err_mv $xs $ys 2 12] 4.3 1e-9
} -result ok

test gain-1.5 {worst error 4.3 mV, the worst pair last (offset -1 mV, reversed order)} -body {
    set yb [lmap x $xs { expr {1.994 * $x - 0.001} }]
    list [near [gain::worst_err_mv $xs $yb 2 12] 4.3 1e-9] \
        [near [gain::worst_err_mv [lreverse $xs] [lreverse $ys] 2 12] 4.3 1e-9]
} -result {ok ok}

test gain-1.6 {worst error: fewer or more pairs than count fail} -body {
    list [catch {gain::worst_err_mv [lrange $xs 0 10] [lrange $ys 0 10] 2 12} m1] $m1 \
        [catch {gain::worst_err_mv $xs $ys 2 11} m2] $m2
} -result {1 {gain::worst_err_mv: 11 pairs, expected exactly 12} 1 {gain::worst_err_mv: 12 pairs, expected exactly 11}}

test gain-1.7 {garbled pairs fail: lengths differ, a non-number, one input value} -body {
    list [catch {gain::slope {1 2 3} {2 4}} m1] $m1 \
        [catch {gain::slope {1 2 x} {2 4 6}} m2] $m2 \
        [catch {gain::slope {1 1 1} {2 2 2}} m3] $m3 \
        [catch {gain::slope {1} {2}} m4] $m4
} -result {1 {gain::slope: 3 inputs but 2 outputs} 1 {gain::slope: not a number: "x"} 1 {gain::slope: need at least 2 distinct inputs (all are 1.0)} 1 {gain::slope: need at least 2 pairs, got 1}}

test gain-1.8 {bad nominal gain or count fails} -body {
    list [catch {gain::err_pct $xs $ys 0} m1] $m1 \
        [catch {gain::worst_err_mv $xs $ys 2 0} m2] $m2 \
        [catch {gain::worst_err_mv $xs $ys two 12} m3] $m3
} -result {1 {gain::err_pct: nominal gain must be a non-zero number, got "0"} 1 {gain::worst_err_mv: count must be a positive integer, got "0"} 1 {gain::worst_err_mv: nominal gain is not a number: "two"}}

cleanupTests
