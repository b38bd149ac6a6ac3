# model.test - the real-number model (model/gainstage.sv, run by model/settle_tb.sv in
# Icarus), the NCFF fit (model/fit.tcl) and the model bench's own measures (model/bench.tcl):
# known answers, both polarities, and inputs that must be refused.

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::meas_root model bench.tcl]

# ---- the model, compiled once ----

set ::model_vvp [file join $::meas_tmp model.vvp]
set ::model_build [catch {exec iverilog -g2012 -o $::model_vvp \
    [file join $::meas_root model gainstage.sv] [file join $::meas_root model settle_tb.sv] 2>@1} \
    ::model_build_msg]
testConstraint model [expr {$::model_build == 0}]

test model-0.1 {iverilog compiles the model and its bench} -body {
    list $::model_build $::model_build_msg
} -result {0 {}}

# run_model par ?extra? -- vvp on a parameter file of tests/cases/ with the two steps of
# model_steps.stim; returns {exit-status output raw-path}
proc run_model {par args} {
    run_model_on model_steps.stim $par {*}$args
}

# run_model_on stim par ?extra? -- the same with another stimulus of tests/cases/
proc run_model_on {stim par args} {
    set raw [file join $::meas_tmp [file rootname $par].[file rootname $stim].raw]
    file delete -force $raw
    set code [catch {exec vvp -n $::model_vvp +params=[case $par] +stim=[case $stim] \
                         +raw=$raw +from=40e-9 +to=505e-9 +dt=20e-12 +vdd=1.8 +vcm=0.8 \
                         {*}$args 2>@1} out opts]
    if {$code} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    return [list $code $out $raw]
}

# model_settle raw -- settle_ns of both steps, as the benches measure them
proc model_settle {raw} {
    bench::Settle $raw 1.8 {40e-9:249e-9:+ 292e-9:501e-9:-}
}

# model_at raw t -- vout (V) at time t
proc model_at {raw t} {
    set p [raw::plot [raw::read $raw] Transient*]
    set v [wave::diff [raw::vec $p v(voutp)] [raw::vec $p v(voutn)]]
    wave::at [raw::vec $p time] $v $t
}

# the phi2 edges of model_steps.stim
set ::e1 50.25e-9
set ::e2 302.25e-9

# ---- known answers ----

test model-1.1 {one pole, tau 4 ns, both polarities: 1 mV at td + 4 ln(1000) = 28.63 ns} -constraints model -body {
    lassign [run_model model_single_pole.par] code out raw
    if {$code} { return "vvp exit $code: $out" }
    set want [expr {1.0 + 4.0 * log(1000.0)}]
    lassign [model_settle $raw] sp sn
    list [near $sp $want 0.05] [near $sn $want 0.05]
} -result {ok ok}

test model-1.2 {finite gain: the phase ends at 2 vs/(1 + 1/(A0 beta)), each sign} -constraints model -body {
    lassign [run_model model_finite_gain.par] code out raw
    if {$code} { return "vvp exit $code: $out" }
    set want [expr {1.0 / (1.0 + 1.0 / 50.0)}]
    list [near [model_at $raw 240e-9] $want 1e-5] [near [model_at $raw 490e-9] [expr {-$want}] 1e-5]
} -result {ok ok}

test model-1.3 {held at zero in p1 and before td; starts from zero each phase} -constraints model -body {
    lassign [run_model model_single_pole.par] code out raw
    if {$code} { return "vvp exit $code: $out" }
    # before the first edge, between td and the edge, and in the sampling phase between
    list [near [model_at $raw 45e-9] 0 1e-12] [near [model_at $raw [expr {$::e1 + 0.9e-9}]] 0 1e-12] \
        [near [model_at $raw 280e-9] 0 1e-12] \
        [near [model_at $raw [expr {$::e2 + 5e-9}]] [expr {-(1 - exp(-1.0))}] 1e-3]
} -result {ok ok ok ok}

# the doublet's closed loop: den(s) = (1 + s/w1)(1 + s/w2) + beta A0 + beta Af s/w1,
# num(s) = 2 beta (A0 + Af s/w1); the step's slow term is vs num(s)/(s den'(s)) at the
# root nearer zero
proc doublet_expect {a0 fp1 fz fp2 beta vs} {
    set pi 3.14159265358979
    set w1 [expr {2 * $pi * $fp1}]
    set w2 [expr {2 * $pi * $fp2}]
    set af [expr {$a0 * $fp1 / $fz}]
    set a [expr {1.0 / ($w1 * $w2)}]
    set b [expr {1.0 / $w1 + 1.0 / $w2 + $beta * $af / $w1}]
    set c [expr {1.0 + $beta * $a0}]
    set s [expr {(-$b + sqrt($b * $b - 4 * $a * $c)) / (2 * $a)}]
    set num [expr {2 * $beta * ($a0 + $af * $s / $w1)}]
    set dden [expr {2 * $a * $s + $b}]
    return [list [expr {abs($vs * $num / ($s * $dden)) * 100.0}] [expr {-1e9 / $s}]]
}

test model-1.4 {doublet: the tail's size and time constant, each polarity} -constraints model -body {
    lassign [run_model model_doublet.par] code out raw
    if {$code} { return "vvp exit $code: $out" }
    lassign [doublet_expect 808 1e6 2.02e6 1e8 0.5 0.5] pct tau
    set p [raw::plot [raw::read $raw] Transient*]
    set t [raw::vec $p time]
    set v [wave::diff [raw::vec $p v(voutp)] [raw::vec $p v(voutn)]]
    set r1 [doublet::tail_pct $t $v $::e1 [expr {$::e1 + 20e-9}] [expr {$::e1 + 195e-9}] 1.0]
    set r2 [doublet::tail_pct $t $v $::e2 [expr {$::e2 + 20e-9}] [expr {$::e2 + 195e-9}] -1.0]
    list [expr {$pct > 0.1 && $pct < 1.0}] \
        [near [dict get $r1 pct] $pct [expr {0.02 * $pct}]] \
        [near [expr {[dict get $r1 tau] * 1e9}] $tau [expr {0.02 * $tau}]] \
        [near [dict get $r2 pct] $pct [expr {0.02 * $pct}]] \
        [near [expr {[dict get $r2 tau] * 1e9}] $tau [expr {0.02 * $tau}]]
} -result {1 ok ok ok ok}

test model-1.5 {slew: +0.1 V/ns up, -0.2 V/ns down, not swapped} -constraints model -body {
    lassign [run_model model_slew.par] code out raw
    if {$code} { return "vvp exit $code: $out" }
    # from td (1 ns after the edge): 3 ns of ramp
    list [near [model_at $raw [expr {$::e1 + 4e-9}]] 0.3 0.003] \
        [near [model_at $raw [expr {$::e2 + 4e-9}]] -0.6 0.006] \
        [near [model_at $raw [expr {$::e1 + 6e-9}]] 0.5 0.005]
} -result {ok ok ok}

test model-1.6 {the model prints each parameter with the bench that gave it} -constraints model -body {
    lassign [run_model model_single_pole.par] code out raw
    list $code [regexp {gainstage model: beta 0\.5, test case} $out]
} -result {0 1}

test model-1.7 {kick in the gap: the output shifted -1.571 mV for vs = +0.5 V, +1.571 mV for -0.5 V} -constraints model -body {
    lassign [run_model model_kick.par +step_ps=1] code out raw
    if {$code} { return "vvp exit $code: $out" }
    lassign [run_model model_nokick.par +step_ps=1] code2 out2 raw2
    if {$code2} { return "vvp exit $code2: $out2" }
    set want [expr {2 * 3.141592653589793 * 1e6 * 0.1 * 2.5e-9}]
    set d1 [expr {[model_at $raw [expr {$::e1 + 2e-9}]] - [model_at $raw2 [expr {$::e1 + 2e-9}]]}]
    set d2 [expr {[model_at $raw [expr {$::e2 + 2e-9}]] - [model_at $raw2 [expr {$::e2 + 2e-9}]]}]
    list [near $d1 [expr {-$want}] [expr {0.03 * $want}]] [near $d2 $want [expr {0.03 * $want}]]
} -result {ok ok}

# ---- inputs that must be refused ----

foreach {name par why} {
    2.1 model_missing.par {has no sr_neg}
    2.2 model_garbled.par {not a number}
    2.3 model_novalue.par {no value}
    2.4 model_twice.par {given twice}
    2.5 model_unknown.par {unknown parameter}
} {
    test model-$name "$par: refused, no raw file" -constraints model -body {
        lassign [run_model $par] code out raw
        list [expr {$code != 0}] [string match "*$why*" $out] [file exists $raw]
    } -result {1 1 0}
}

test model-2.6 {no parameter file at all} -constraints model -body {
    set code [catch {exec vvp -n $::model_vvp +stim=[case model_steps.stim] \
        +raw=[file join $::meas_tmp none.raw] +from=0 +to=1e-9 +dt=1e-11 +vdd=1.8 +vcm=0.8 2>@1} out]
    list $code [string match "*no parameter file*" $out]
} -result {1 1}

test model-2.7 {a step over 10 ps} -constraints model -body {
    lassign [run_model model_single_pole.par +step_ps=20] code out raw
    list [expr {$code != 0}] [string match "*not in (0, 10\]*" $out]
} -result {1 1}

test model-2.8 {a garbled stimulus line} -constraints model -body {
    set stim [file join $::meas_tmp bad.stim]
    set f [open $stim w]; puts $f "0 0 0 0\n1e-9 2 0 0.5"; close $f
    set code [catch {exec vvp -n $::model_vvp +params=[case model_single_pole.par] +stim=$stim \
        +raw=[file join $::meas_tmp bad.raw] +from=0 +to=1e-9 +dt=1e-11 +vdd=1.8 +vcm=0.8 2>@1} out]
    list $code [string match "*expected \"time phi1 phi2 vin\"*" $out]
} -result {1 1}

# ---- the NCFF fit ----

# ncff_data g af p1 p2 -- the form at 20 points a decade, 1 kHz to 300 MHz
proc ncff_data {g af p1 p2} {
    set fs {}; set hs {}
    for {set k 0} {$k <= 109} {incr k} {
        set f [expr {1e3 * 10 ** ($k / 20.0)}]
        lappend fs $f
        lappend hs [ncff::Model $f $g $af $p1 $p2]
    }
    list $fs $hs
}

test model-3.1 {fit: a left-half-plane p1 recovered (z/p2 1.5)} -body {
    # p1 30 kHz, p2 20 MHz, Af 6: z = 30e3 (1 + G/6) = 30 MHz, G = 5994
    lassign [ncff_data 5994 6 30e3 20e6] fs hs
    set r [ncff::fit $fs $hs]
    list [near [dict get $r p1] 30e3 30] [near [dict get $r p2] 20e6 2e4] \
        [near [dict get $r fz] 30e6 3e4] [near [dict get $r a0] 6000 6] \
        [expr {[dict get $r err_db] < 0.01 && [dict get $r err_deg] < 0.1}]
} -result {ok ok ok ok 1}

test model-3.2 {fit: a right-half-plane p1 (A0 < 0) recovered} -body {
    lassign [ncff_data -5000 9 -80e3 18e6] fs hs
    set r [ncff::fit $fs $hs]
    list [near [dict get $r p1] -80e3 80] [near [dict get $r p2] 18e6 1.8e4] \
        [near [dict get $r a0] -4991 5] [near [dict get $r fz] [expr {-80e3 * (1 - 5000 / 9.0)}] 4e4]
} -result {ok ok ok ok}

test model-3.3 {fit: the worst error is reported (an extra pole at 200 MHz)} -body {
    lassign [ncff_data 5994 6 30e3 20e6] fs hs
    set hx {}
    foreach f $fs h $hs {
        # times 1/(1 + j f/200 MHz)
        set x [expr {$f / 200e6}]
        lassign $h hr hi
        lappend hx [list [expr {($hr + $hi * $x) / (1 + $x * $x)}] [expr {($hi - $hr * $x) / (1 + $x * $x)}]]
    }
    set r [ncff::fit $fs $hx]
    expr {[dict get $r err_deg] > 1.0}
} -result 1

test model-3.5 {fit: z near p2 (z/p2 1.17): p1 is the lower pole} -body {
    # p1 120 kHz, p2 41.6 MHz, Af 6, z = 120e3 (1 + G/6) = 48.7 MHz: G = 2429. The same
    # response fits with the poles exchanged (other G and Af); the form's p1 is the lower
    lassign [ncff_data 2429 6 120e3 41.6e6] fs hs
    set r [ncff::fit $fs $hs]
    list [near [dict get $r p1] 120e3 1.2e3] [near [dict get $r p2] 41.6e6 4e5] \
        [near [expr {[dict get $r fz] / [dict get $r p2]}] 1.17 0.02]
} -result {ok ok ok}

test model-3.4 {fit: too few points, a zero and a non-number refused} -body {
    lassign [ncff_data 5994 6 30e3 20e6] fs hs
    set e1 [catch {ncff::fit [lrange $fs 0 9] [lrange $hs 0 9]} m1]
    set e2 [catch {ncff::fit $fs [lreplace $hs 5 5 {0 0}]} m2]
    set e3 [catch {ncff::fit $fs [lreplace $hs 5 5 {1.0 nan}]} m3]
    list $e1 $e2 $e3 [string match "*need 20*" $m1] [string match "*zero*" $m2] [string match "*not finite*" $m3]
} -result {1 1 1 1 1 1}

# ---- the bench's measures on made-up transients ----

# tplot names vectors -- a transient plot as raw::read gives it
proc tplot {args} {
    set vars {}
    set data [dict create]
    foreach {n v} $args { lappend vars $n; dict set data $n $v }
    dict create name "Transient Analysis" flags real vars $vars data $data
}

# ramps: phi2 rises through 0.9 V at e; vod ramps at +up (from e + 0.5 ns, 5 ns long)
# or -down; sampled every 10 ps
proc ramp_plot {e1 up e2 down} {
    set t {}; set p2 {}; set vp {}; set vn {}; set sw {}
    for {set k 0} {$k <= 25000} {incr k} {
        set x [expr {1.5e-6 + $k * 10e-12}]
        lappend t $x
        set c 0.0
        foreach e [list $e1 $e2] {
            if {$x >= $e - 0.25e-9 && $x < $e + 40e-9} {
                set c [expr {min(1.8, 1.8 * ($x - $e + 0.25e-9) / 0.5e-9)}]
            }
        }
        lappend p2 $c
        lappend sw [expr {$c > 0 ? 1.8 : 0.0}]
        set v 0.0
        if {$x > $e1 + 0.5e-9 && $x < $e1 + 40e-9} {
            set v [expr {$up * 1e9 * min($x - $e1 - 0.5e-9, 5e-9)}]
        }
        if {$x > $e2 + 0.5e-9 && $x < $e2 + 40e-9} {
            set v [expr {-$down * 1e9 * min($x - $e2 - 0.5e-9, 5e-9)}]
        }
        lappend vp [expr {0.8 + $v / 2}]
        lappend vn [expr {0.8 - $v / 2}]
    }
    tplot time $t v(voutp) $vp v(voutn) $vn v(phi2) $p2
}

test model-4.1 {slew: +0.3 and -0.5 V/ns, then the other way round} -body {
    set a [bench::Slew [ramp_plot 1.5545e-6 0.3 1.6545e-6 0.5] 1.8]
    set b [bench::Slew [ramp_plot 1.5545e-6 0.5 1.6545e-6 0.3] 1.8]
    list [near [lindex $a 0] 0.3e9 1e6] [near [lindex $a 1] 0.5e9 1e6] \
        [near [lindex $b 0] 0.5e9 1e6] [near [lindex $b 1] 0.3e9 1e6]
} -result {ok ok ok ok}

test model-4.2 {slew: an output that moves less than 1 V is refused} -body {
    list [catch {bench::Slew [ramp_plot 1.5545e-6 0.1 1.6545e-6 0.5] 1.8} msg] \
        [string match "*moved the output*" $msg]
} -result {1 1}

# phi2 edges at 1050.25 and 1302.25 ns; the switches' p2 0.7 and 0.8 ns later
proc delay_plot {d1 d2} {
    set t {}; set c {}; set p {}
    for {set k 0} {$k <= 60000} {incr k} {
        set x [expr {1.0e-6 + $k * 10e-12}]
        lappend t $x
        set a 0.0; set b 0.0
        foreach e {1050.25e-9 1302.25e-9} d [list $d1 $d2] {
            if {$x > $e - 0.25e-9 && $x < $e + 100e-9} {
                set a [expr {min(1.8, 1.8 * ($x - $e + 0.25e-9) / 0.5e-9)}]
            }
            if {$x > $e + $d - 0.1e-9 && $x < $e + 100e-9} {
                set b [expr {min(1.8, 1.8 * ($x - $e - $d + 0.1e-9) / 0.2e-9)}]
            }
        }
        lappend c $a
        lappend p $b
    }
    tplot time $t v(phi2) $c v(xdut.xcore.p2) $p
}

test model-4.3 {td: the mean of 0.7 and 0.8 ns} -body {
    near [bench::Delay [delay_plot 0.7e-9 0.8e-9] 1.8] 0.75e-9 2e-12
} -result ok

test model-4.4 {td: a p2 that does not follow the edge is refused} -body {
    list [catch {bench::Delay [delay_plot 0.7e-9 6e-9] 1.8} msg] [string match "*does not rise*" $msg]
} -result {1 1}

test model-4.5 {stimulus: one line at zero and one at each clock edge, with vin there} -body {
    set t {0 1e-9 2e-9 3e-9 4e-9 5e-9}
    set s [bench::Stimulus [tplot time $t v(phi1) {0 1.8 1.8 0 0 0} v(phi2) {0 0 0 0 1.8 0} \
        v(vinp) {0.8 0.9 1.0 1.0 1.0 0.8} v(vinn) {0.8 0.7 0.6 0.6 0.6 0.8}] 1.8 10e-9]
    lrange [split [string trim $s] \n] 1 end
} -result {{0 0 0 0} {5e-10 1 0 0.1} {2.5e-09 0 0 0.4} {3.5e-09 0 1 0.4} {4.5e-09 0 0 0.2}}

test model-4.6 {pair: the MOSFETs gated by xpo and xno, one side each; decoys left out} -body {
    bench::Pair [case model_listing.txt]
} -result {m.xota.x51.msky130_fd_pr__nfet_01v8 {m.xota.x79.msky130_fd_pr__nfet_01v8 m.xota.x100.msky130_fd_pr__nfet_01v8}}

test model-4.7 {pair: no common tail, or no device on one input, refused} -body {
    set e1 [catch {bench::Pair [case model_listing_notail.txt]} m1]
    set e2 [catch {bench::Pair [case model_op.txt]} m2]
    list $e1 [string match "*no tail*" $m1] $e2 [string match "*gate on xpo*" $m2]
} -result {1 1 1 1}

test model-4.8 {V_L: I_tail 100 uA over gm1 800 uS = 0.125 V (|id| of a reversed finger)} -body {
    lassign [bench::Vl [case model_op.txt] [bench::Pair [case model_listing.txt]]] vl it gm
    list [near $vl 0.125 1e-9] [near $it 1e-4 1e-12] [near $gm 8e-4 1e-12]
} -result {ok ok ok}

test model-4.9 {V_L: a device without its gm, or a value given twice, refused} -body {
    set pair [bench::Pair [case model_listing.txt]]
    set f [open [case model_op.txt]]; set text [read $f]; close $f
    set short [file join $::meas_tmp kick_short.log]
    set f [open $short w]; puts $f [join [lrange [split $text \n] 0 end-2] \n]; close $f
    set twice [file join $::meas_tmp kick_twice.log]
    set f [open $twice w]; puts $f "$text[lindex [split $text \n] 1]"; close $f
    set e1 [catch {bench::Vl $short $pair} m1]
    set e2 [catch {bench::Vl $twice $pair} m2]
    list $e1 [string match "*no gm of*" $m1] $e2 [string match "*printed twice*" $m2]
} -result {1 1 1 1}

# the settle bench's two steps: phi1 falls through 0.9 V at f, phi2 rises at edge, the
# switches' p2 0.65 ns later; e = xn - xp goes to kick x 2 vs at f + tk; vin = +-0.5 V
proc kick_plot {k1 tk1 k2 tk2 {vs 0.5}} {
    set t {}; set c1 {}; set c2 {}; set p2 {}; set xp {}; set xn {}; set vp {}; set vn {}
    for {set k 0} {$k <= 50000} {incr k} {
        set x [expr {1.0e-6 + $k * 10e-12}]
        lappend t $x
        set a 0.0; set b 0.0; set s 0.0; set e 0.0; set v $vs
        foreach edge {1050.25e-9 1302.25e-9} f {1047.75e-9 1299.75e-9} kk [list $k1 $k2] tk [list $tk1 $tk2] sg {1 -1} {
            if {$x > $f - 48e-9 && $x < $f + 0.25e-9} { set a [expr {min(1.8, 1.8 * ($f + 0.25e-9 - $x) / 0.5e-9)}] }
            if {$x > $edge - 0.25e-9 && $x < $edge + 190e-9} { set b [expr {min(1.8, 1.8 * ($x - $edge + 0.25e-9) / 0.5e-9)}] }
            if {$x > $edge + 0.55e-9 && $x < $edge + 190e-9} { set s [expr {min(1.8, 1.8 * ($x - $edge - 0.55e-9) / 0.2e-9)}] }
            if {$x > $f + $tk && $x < $edge + 0.6e-9} { set e [expr {$kk * 2 * $sg * $vs}] }
            if {$x > $f - 30e-9 && $x < $edge + 150e-9} { set v [expr {$sg * $vs}] }
        }
        lappend c1 $a; lappend c2 $b; lappend p2 $s
        lappend xn [expr {1.0 + $e / 2}]; lappend xp [expr {1.0 - $e / 2}]
        lappend vp [expr {0.8 + $v / 2}]; lappend vn [expr {0.8 - $v / 2}]
    }
    tplot time $t v(phi1) $c1 v(phi2) $c2 v(xdut.xcore.p2) $p2 v(xdut.xn) $xn v(xdut.xp) $xp \
        v(vinp) $vp v(vinn) $vn
}

test model-4.10 {kick: -0.08 and -0.06 of 2 vs at 1.5 and 1.0 ns, both signs of vs: means} -body {
    lassign [bench::Kick [kick_plot -0.08 1.5e-9 -0.06 1.0e-9] 1.8] k tk
    lassign [bench::Kick [kick_plot 0.06 1.0e-9 0.08 1.5e-9] 1.8] k2 tk2
    list [near $k -0.07 1e-4] [near $tk 1.25e-9 2e-11] [near $k2 0.07 1e-4] [near $tk2 1.25e-9 2e-11]
} -result {ok ok ok ok}

test model-4.11 {kick: a sampled input under 0.1 V is refused} -body {
    list [catch {bench::Kick [kick_plot -0.08 1.5e-9 -0.08 1.5e-9 0.05] 1.8} msg] \
        [string match "*too small*" $msg]
} -result {1 1}

# ---- the held loop at two operating points (tests/cases/ncff_held_*.raw) ----

test model-5.1 {fit at vod 0 and at +1 V: each point's p1, p2, z, A0 and beta recovered} -body {
    set z [bench::Fit [case ncff_held_zero.raw]]
    set p [bench::Fit [case ncff_held_pos.raw] 1e7]
    list [near [dict get $z p1] 119.5e3 120] [near [dict get $z p2] 12.63e6 1.3e4] \
        [near [dict get $z fz] 43.25e6 4.3e4] [near [dict get $z beta] 0.4489 1e-6] \
        [near [dict get $p p1] -118.9e3 120] [near [dict get $p p2] 11.06e6 1.1e4] \
        [near [dict get $p fz] 31.5e6 3.2e4] [near [dict get $p beta] 0.4483 1e-6] \
        [near [dict get $z af] 13.76 0.014] [near [dict get $p af] 16.76 0.017]
} -result {ok ok ok ok ok ok ok ok ok ok}

test model-5.2 {parameter lines from the fit at vod 0; figures of the points off zero under their own names} -body {
    set z [bench::Fit [case ncff_held_zero.raw]]
    set p [bench::Fit [case ncff_held_pos.raw] 1e7]
    set got [dict create]
    foreach l [bench::ParLines $z "test"] { dict set got [lindex $l 0] [lindex $l 1] }
    # the negative point as the positive one's mirror, then the other way round
    set f1 [bench::PointFigures [list $z $p] {-0.98 1.01}]
    set f2 [bench::PointFigures [list $p $z] {-1.01 0.98}]
    list [near [dict get $got fp2] 12.63e6 1.3e4] [near [dict get $got fz] 43.25e6 4.3e4] \
        [near [dict get $got fp1] 119.5e3 120] [near [dict get $got beta] 0.4489 1e-6] \
        [near [dict get $f1 fp2_pos_mhz] 11.06 0.011] [near [dict get $f1 fp2_neg_mhz] 12.63 0.013] \
        [near [dict get $f1 fz_pos_mhz] 31.5 0.032] [near [dict get $f1 vo_neg_v] -0.98 1e-9] \
        [near [dict get $f2 fp2_neg_mhz] 11.06 0.011] [near [dict get $f2 fz_pos_mhz] 43.25 0.043] \
        [near [dict get $f2 vo_pos_v] 0.98 1e-9] [near [dict get $f1 a0_pos_db] [expr {20 * log10(4440.1)}] 0.05]
} -result {ok ok ok ok ok ok ok ok ok ok ok ok}

test model-5.3 {figures off zero: outputs out of order or a point missing refused; a fit without fz refused} -body {
    set z [bench::Fit [case ncff_held_zero.raw]]
    set e1 [catch {bench::PointFigures [list $z $z] {1.01 -0.98}} m1]
    set e2 [catch {bench::PointFigures [list $z] {-0.98 1.01}} m2]
    set e3 [catch {bench::ParLines [dict remove $z fz] "test"} m3]
    list $e1 [string match "*not below and above zero*" $m1] $e2 [string match "*two held points*" $m2] \
        $e3 [string match "*has no fz*" $m3]
} -result {1 1 1 1 1 1}

test model-5.4 {output CM off zero: -15 dB above 10 MHz passes only with cm_to; over the DM fails} -body {
    set e1 [catch {bench::Fit [case ncff_held_pos.raw]} m1]
    set e2 [catch {bench::Fit [case ncff_held_cmhigh.raw] 1e7} m2]
    set e3 [catch {bench::Fit [case ncff_held_pos.raw] 1e7}]
    list $e1 [string match "*limit -40 dB*" $m1] $e2 [string match "*limit 0 dB*" $m2] $e3
} -result {1 1 1 1 0}

test model-5.5 {fit: a missing raw file, a transient plot and a garbled cm_to refused} -body {
    set e1 [catch {bench::Fit [file join $::meas_tmp none_such.raw]}]
    set e2 [catch {bench::Fit [case steps.raw]}]
    set e3 [catch {bench::Fit [case ncff_held_pos.raw] 1e7x} m3]
    list $e1 $e2 $e3 [string match "*cm_to*" $m3]
} -result {1 1 1 1}

test model-5.6 {worst fit error: the largest of unequal values, in either order} -body {
    set a [list [dict create err_db 0.5] [dict create err_db 1.5] [dict create err_db 1.0]]
    set b [lreverse $a]
    list [bench::Worst $a err_db] [bench::Worst $b err_db] [catch {bench::Worst {} err_db}]
} -result {1.5 1.5 1}

# ---- final values and the error table ----

# step_plot vfp ap taup vfn an taun -- the settle bench's two phases: phi2 rises through
# 0.9 V at 1050.25 and 1302.25 ns; vod = vf + a exp(-(t - edge)/tau) after each edge, 0
# before; 20 ps samples to 1.51 us (cut at 'to')
proc step_plot {vfp ap taup vfn an taun {to 1.51e-6}} {
    set t {}; set c {}; set vp {}; set vn {}
    for {set k 0} {1.0e-6 + $k * 20e-12 <= $to} {incr k} {
        set x [expr {1.0e-6 + $k * 20e-12}]
        lappend t $x
        set a 0.0; set v 0.0
        foreach e {1050.25e-9 1302.25e-9} vf [list $vfp $vfn] amp [list $ap $an] tau [list $taup $taun] {
            if {$x > $e - 0.25e-9 && $x < $e + 199e-9} { set a [expr {min(1.8, 1.8 * ($x - $e + 0.25e-9) / 0.5e-9)}] }
            if {$x >= $e && $x < $e + 199.5e-9} { set v [expr {$vf + $amp * exp(-($x - $e) / $tau)}] }
        }
        lappend c $a
        lappend vp [expr {0.8 + $v / 2}]
        lappend vn [expr {0.8 - $v / 2}]
    }
    tplot time $t v(phi2) $c v(voutp) $vp v(voutn) $vn
}

test model-6.1 {final values: 0.98 and -1.02 V, then 1.02 and -0.98 V, by step} -body {
    set a [bench::Finals [step_plot 0.98 -0.1 5e-9 -1.02 0.1 5e-9]]
    set b [bench::Finals [step_plot 1.02 -0.1 5e-9 -0.98 0.1 5e-9]]
    list [near [lindex $a 0] 0.98 1e-9] [near [lindex $a 1] -1.02 1e-9] \
        [near [lindex $b 0] 1.02 1e-9] [near [lindex $b 1] -0.98 1e-9]
} -result {ok ok ok ok}

test model-6.2 {final values: a step the wrong way, or a trace cut before the phase end, refused} -body {
    set e1 [catch {bench::Finals [step_plot 0.98 -0.1 5e-9 1.0 0.1 5e-9]} m1]
    set e2 [catch {bench::Finals [step_plot 0.98 -0.1 5e-9 -1.0 0.1 5e-9 1.45e-6]} m2]
    list $e1 [string match "*not 0.5-1.5 V in its direction*" $m1] $e2 [string match "*ends before*" $m2]
} -result {1 1 1 1}

test model-6.3 {error table: -30 mV x exp(-t/5 ns) up, +60 mV x exp(-t/2.5 ns) down, and swapped} -body {
    set a [bench::Errors [step_plot 1.0 -0.03 5e-9 -1.0 0.06 2.5e-9] 1.8]
    set b [bench::Errors [step_plot 1.0 0.06 2.5e-9 -1.0 -0.03 5e-9] 1.8]
    set out {}
    foreach {tab first second} [list $a {-30 5} {60 2.5} $b {60 2.5} {-30 5}] {
        foreach row $tab spec [list $first $second] {
            lassign $spec amp tau
            foreach k {10 15 20 25 30} x $row {
                lappend out [near $x [expr {$amp * exp(-$k / $tau)}] [expr {1e-3 * abs($amp) * exp(-$k / $tau) + 1e-6}]]
            }
        }
    }
    list [lsort -unique $out] [llength $out] [llength [lindex $a 0]]
} -result {ok 20 5}

test model-6.4 {error table: a phase that ends before 30 ns after its edge refused} -body {
    list [catch {bench::Errors [step_plot 1.0 -0.03 5e-9 -1.0 0.06 2.5e-9] 1.8 {1.04e-6:1.07e-6:+}} m] \
        [string match "*past the phase end*" $m]
} -result {1 1}

test model-6.5 {table figures: the larger |error| at 30 ns and the largest gap, in either order of the steps} -body {
    set tr {{-2.2 25.0 12.3 6.4 3.15} {3.2 -32.6 -13.7 -6.2 -3.12}}
    set m {{83.9 30.8 7.0 1.0 0.0} {-84.4 -31.1 -7.1 -1.0 0.05}}
    set a [bench::TableFigures $tr $m]
    set b [bench::TableFigures [lreverse $tr] [lreverse $m]]
    set out {}
    foreach r [list $a $b] {
        foreach x $r want {3.15 0.05 87.6} { lappend out [near $x $want 1e-9] }
    }
    set out
} -result {ok ok ok ok ok ok}

test model-6.6 {table figures: one step missing, or rows of unequal length, refused} -body {
    set e1 [catch {bench::TableFigures {{1 2}} {{1 2} {3 4}}} m1]
    set e2 [catch {bench::TableFigures {{1 2} {3 4}} {{1 2} {3}}} m2]
    list $e1 [string match "*two steps*" $m1] $e2 [string match "*unequal length*" $m2]
} -result {1 1 1 1}

# ---- the zero point's nodes ----

proc nodes_log {text} {
    set path [file join $::meas_tmp nodes_[incr ::nodes_n].log]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

test model-7.1 {nodes: read by name in the order asked; other lines ignored} -body {
    set log [nodes_log "Doing analysis\nv(o1p) = 6.4542622840e-01\nv(voutp) = 8.0644519827e-01\nv(voutn) = 8.0600000000e-01\nv(other) = 1\n"]
    bench::OpNodes $log {voutp voutn o1p}
} -result {voutp 8.0644519827e-01 voutn 8.0600000000e-01 o1p 6.4542622840e-01}

test model-7.2 {nodes: one missing, one twice, one not a number: refused} -body {
    set e1 [catch {bench::OpNodes [nodes_log "v(voutp) = 0.8\n"] {voutp voutn}} m1]
    set e2 [catch {bench::OpNodes [nodes_log "v(voutp) = 0.8\nv(voutp) = 0.8\n"] {voutp}} m2]
    set e3 [catch {bench::OpNodes [nodes_log "v(voutp) = 0.8x\n"] {voutp}} m3]
    list $e1 [string match "*no v(voutn)*" $m1] $e2 [string match "*twice*" $m2] $e3 [string match "*not a number*" $m3]
} -result {1 1 1 1 1 1}

test model-7.3 {start nodes: the outputs moved by +-vod/2 (p up for a positive vod), the rest kept} -body {
    set out {}
    foreach {vod want} {1.0 {1.3 0.3 0.645} -0.5 {0.55 1.05 0.645}} {
        set got [bench::StartNodes {voutp 0.8 voutn 0.8 o1p 0.645} $vod]
        lappend out [dict keys $got]
        foreach x [dict values $got] w $want { lappend out [near $x $w 1e-12] }
    }
    set out
} -result {{voutp voutn o1p} ok ok ok {voutp voutn o1p} ok ok ok}

# the scratch files of these tests
foreach f [glob -nocomplain -directory $::meas_tmp model.vvp model_*.raw bad.stim bad.raw none.raw kick_*.log nodes_*.log] {
    file delete -force $f
}

cleanupTests
