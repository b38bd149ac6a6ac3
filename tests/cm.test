# cm.test - meas/cm.tcl and measure.tcl cm: the output common mode at the hand-offs.

source [file join [file dirname [file normalize [info script]]] common.tcl]

set cmopts {--outp v(outap) --outn v(outan) --ref v(ref) --clock v(p2) --vdd 1.8 --from 0
    --count 4 --name cm_handoff_mv}

# figure r name -- the value of "name = value" when r exited 0 with nothing on stderr
proc cmfig {r name} {
    lassign $r code out err
    if {$code == 0 && $err eq "" && [regexp "^$name = (\\S+)\$" $out -> x]} { return $x }
    return "unexpected: $r"
}

test cm-1.1 {worst of -12, +3, +5, +8 mV is -12 mV, first in the list} -body {
    near [cm::worst_mv {-0.012 0.003 0.005 0.008} 4] -12.0 1e-9
} -result ok

test cm-1.2 {the same values in the other order: still -12 mV, last} -body {
    near [cm::worst_mv {0.008 0.005 0.003 -0.012} 4] -12.0 1e-9
} -result ok

test cm-1.3 {a positive worst keeps its sign; equal magnitudes give the first} -body {
    list [near [cm::worst_mv {-0.004 0.009 0.002} 3] 9.0 1e-9] \
        [near [cm::worst_mv {0.006 -0.006} 2] 6.0 1e-9] \
        [near [cm::worst_mv {-0.006 0.006} 2] -6.0 1e-9]
} -result {ok ok ok}

test cm-1.4 {too few or too many values, a non-number, a bad count fail} -body {
    list [catch {cm::worst_mv {0.001 0.002} 3} m1] $m1 \
        [catch {cm::worst_mv {0.001 0.002 0.003} 2} m2] $m2 \
        [catch {cm::worst_mv {0.001 x} 2} m3] $m3 \
        [catch {cm::worst_mv {0.001} 0} m4] $m4
} -result {1 {cm::worst_mv: 2 values, expected exactly 3} 1 {cm::worst_mv: 3 values, expected exactly 2} 1 {cm::worst_mv: not a number: "x"} 1 {cm::worst_mv: count must be a positive integer, got "0"}}

test cm-2.1 {measure cm: four hand-offs, worst -12 mV (first); the DM is not seen} -body {
    near [cmfig [measure cm [case cm.raw] {*}$cmopts] cm_handoff_mv] -12.0 1e-6
} -result ok

test cm-2.2 {measure cm: the other trace, worst -12 mV (last)} -body {
    near [cmfig [measure cm [case cm.raw] {*}[string map {outap outbp outan outbn} $cmopts]] \
              cm_handoff_mv] -12.0 1e-6
} -result ok

test cm-2.3 {read 46 ns ahead, in the sampling phase: -30 mV at every hand-off} -body {
    # a read at the rising edge, or after the falling one (+50 mV), would show the same
    near [cmfig [measure cm [case cm.raw] {*}$cmopts --before 46e-9] cm_handoff_mv] -30.0 1e-6
} -result ok

test cm-2.4 {fewer edges than --count fail} -body {
    measure cm [case cm.raw] {*}[string map {{--count 4} {--count 5}} $cmopts]
} -result {1 {} {measure: failed: 4 falling edges of v(p2) after 0.0 s, expected exactly 5}}

test cm-2.5 {a missing vector or file fails} -body {
    list [lindex [measure cm [case cm.raw] {*}[string map {v(ref) v(vcm)} $cmopts]] 0] \
        [lindex [measure cm [case nofile.raw] {*}$cmopts] 0]
} -result {1 1}

test cm-2.6 {a truncated raw file fails} -body {
    lindex [measure cm [case truncated.raw] {*}$cmopts] 0
} -result 1

cleanupTests
