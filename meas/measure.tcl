# measure.tcl - command line for the benches' post scripts.
#
#   tclsh meas/measure.tcl SUBCOMMAND RAWFILE options...
#
# Reads the last transient plot of an ngspice ASCII raw file and prints each
# figure as a line "name = number" on stdout, exit status 0. On any failure it
# prints "measure: failed: <reason>" on stderr, prints no figure at all, and
# exits 1. Times are in seconds, voltages in volts; V is a vector name as
# ngspice writes it, e.g. v(voutp) (matched without regard to case).
#
#   settle RAW --outp V --outn V --clock V --vdd X --phase START:END:SIGN
#          [--phase ...] [--step 1.0] [--tol 1e-3] [--name settle_ns]
#          [--reset 0] [--inp V --inn V --p1 V [--gain 2] [--final-tol 0.005]]
#       Per phase (in the order given): the edge is the first rising crossing
#       of the clock through vdd/2 in [START, END]; settle::settle_ns of
#       outp - outn over [edge, END] for a step of SIGN*step, from the level
#       'reset' seconds before the edge; one line "settle_ns = X" per phase.
#       With --inp, --inn and --p1 (all three or none), the final value must
#       lie within final-tol of gain * (inp - inn) read at the last falling
#       edge of p1 before the phase's edge (the sampled input, LR-3). Then, per
#       phase in the same order, "overshoot_mv = X" (past the final value in the
#       step's direction) and "excursion_mv = Y" (largest distance from the final
#       value after the first entry into the band; settle::excursions).
#   err RAW --inp V --inn V --outp V --outn V --p1 V --p2 V --vdd X --from T
#          --count N [--gain 2] [--name err_mv] [--before 0.5e-9]
#       For each falling edge of p2 (through vdd/2) at or after T: outp - outn
#       read 'before' seconds ahead of that edge, inp - inn at the last falling
#       edge of p1 before it. Exactly N p2 edges must exist. Prints
#       "err_mv = max |vout - gain*vin|" in mV.
#   gain RAW  (options as err, --name defaults to gain_err_pct)
#       Prints "gain_err_pct = |slope/gain - 1|*100" of a least-squares fit of
#       the N pairs.
#   cm RAW --outp V --outn V --ref V --clock V --vdd X --from T --count N
#          [--before 0.5e-9] [--name cm_mv]
#       For each falling edge of the clock (through vdd/2) at or after T:
#       (outp + outn)/2 - ref read 'before' seconds ahead of it. Exactly N
#       edges must exist. Prints "cm_mv = D", the deviation of largest
#       magnitude in mV, its sign kept.
#   ncff RAW --t V --beta V [--cm V] [--band 1e3:3e8] [--beta-at 1e6] [--max-db 3]
#          [--max-deg 20]
#       Reads the last AC plot: T, the loop's return ratio, and beta, the feedback
#       factor (complex vectors). beta's magnitude at the first point at or above
#       beta-at must be 0.1-1 within 5 degrees; T/beta over the band is fitted to
#       the NCFF form (model/fit.tcl, ncff::fit), which must meet the data within
#       max-db and max-deg, with p2, Af and z positive. With --cm (the output common
#       mode over the differential), any point of the band within 40 dB fails
#       (XR-4). Prints a0_db (|A0|), fp1_khz (signed: negative is a right-half-
#       plane pole), fp2_mhz, fz_mhz, z_over_p2, beta_mid, fit_err_db, fit_err_deg.
#   doublet RAW --out V [--outn V] --clock V --vdd X --phase START:END:SIGN
#          --from T1 --to T2 [--step 1.0]
#       The edge as for settle; T1, T2 are absolute times with
#       edge <= T1 < T2 <= END. Prints "tail_pct = P" (slow tail extrapolated
#       to the edge, percent of the step) and "tail_tau_ns = TAU".

set measure_dir [file dirname [file normalize [info script]]]
foreach f {raw wave settle gain doublet clock cm} {
    source [file join $measure_dir $f.tcl]
}

namespace eval measure {
    # per subcommand: option -> default ("" = required; "*" = repeatable, required)
    variable spec
    set spec(settle) {
        --outp "" --outn "" --clock "" --vdd "" --phase * --step 1.0 --tol 1e-3
        --name settle_ns --reset 0 --inp - --inn - --p1 - --gain 2 --final-tol 0.005
    }
    set spec(ncff) {
        --t "" --beta "" --cm - --band 1e3:3e8 --beta-at 1e6 --max-db 3 --max-deg 20
    }
    set spec(err) {
        --inp "" --inn "" --outp "" --outn "" --p1 "" --p2 "" --vdd "" --from ""
        --count "" --gain 2 --name err_mv --before 0.5e-9
    }
    set spec(gain) {
        --inp "" --inn "" --outp "" --outn "" --p1 "" --p2 "" --vdd "" --from ""
        --count "" --gain 2 --name gain_err_pct --before 0.5e-9
    }
    set spec(cm) {
        --outp "" --outn "" --ref "" --clock "" --vdd "" --from "" --count ""
        --before 0.5e-9 --name cm_mv
    }
    set spec(doublet) {
        --out "" --outn - --clock "" --vdd "" --phase "" --from "" --to ""
        --step 1.0
    }
    # options whose value must be a number
    variable numeric {--vdd --step --tol --from --to --gain --before --reset --final-tol
        --beta-at --max-db --max-deg}
}

# measure::Options sub args -- parse "--opt value" pairs against spec(sub);
# returns a dict option -> value (a list of values for repeatable options).
proc measure::Options {sub args} {
    variable spec
    variable numeric
    set opts [dict create]
    set given [dict create]
    foreach {o d} $spec($sub) {
        if {$d eq "*"} { dict set opts $o {} } elseif {$d ne ""} { dict set opts $o $d }
    }
    if {[llength $args] % 2} {
        error "option [lindex $args end] has no value"
    }
    foreach {o val} $args {
        if {![dict exists $spec($sub) $o]} {
            error "unknown option \"$o\" for $sub (known: [join [dict keys $spec($sub)] { }])"
        }
        if {[dict get $spec($sub) $o] eq "*"} {
            dict lappend opts $o $val
        } else {
            if {[dict exists $given $o]} { error "option $o given twice" }
            dict set opts $o $val
        }
        dict set given $o 1
        if {$o in $numeric} {
            if {![regexp {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$} $val]} {
                error "option $o needs a number, got \"$val\""
            }
            # read as decimal: expr would take a leading-zero integer (010) as octal
            dict set opts $o [scan $val %g]
        }
    }
    foreach {o d} $spec($sub) {
        if {($d eq "" || $d eq "*") && ![dict exists $given $o]} {
            error "missing option $o for $sub"
        }
    }
    if {[dict exists $opts --name] && ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} [dict get $opts --name]]} {
        error "--name must be an identifier, got \"[dict get $opts --name]\""
    }
    if {[dict exists $opts --count]} {
        set c [dict get $opts --count]
        if {![regexp {^[0-9]+$} $c] || [scan $c %d] < 1} {
            error "--count needs a positive integer, got \"$c\""
        }
        # decimal, as for the numeric options (012 is twelve, not octal ten)
        dict set opts --count [scan $c %d]
    }
    return $opts
}

# measure::Phase s -- parse START:END:SIGN; returns {start end sign(+1|-1)}.
proc measure::Phase {s} {
    set parts [split $s :]
    if {[llength $parts] != 3} {
        error "--phase must be START:END:SIGN, got \"$s\""
    }
    lassign $parts a b sg
    foreach x [list $a $b] {
        if {![regexp {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$} $x]} {
            error "--phase \"$s\": \"$x\" is not a number"
        }
    }
    set a [scan $a %g]
    set b [scan $b %g]
    switch -- $sg {
        + - +1 - 1 { set sign 1 }
        - - -1 { set sign -1 }
        default { error "--phase \"$s\": SIGN must be + or -, got \"$sg\"" }
    }
    if {$b <= $a} { error "--phase \"$s\": END is not after START" }
    return [list $a $b $sign]
}

# measure::Edge t clk level start end -- first rising crossing in [start, end].
proc measure::Edge {t clk level start end} {
    foreach e [wave::cross $t $clk $level rise $start] {
        if {$e <= $end} { return $e }
        break
    }
    error "no rising clock edge through $level V in \[$start, $end\]"
}

# measure::Transient raw -- the last transient plot and its time vector.
proc measure::Transient {path} {
    set plot [raw::plot [raw::read $path] Transient*]
    set t [raw::vec $plot time]
    wave::check $t $t
    return [list $plot $t]
}

proc measure::Settle {path opts} {
    lassign [Transient $path] plot t
    set v [wave::diff [raw::vec $plot [dict get $opts --outp]] \
               [raw::vec $plot [dict get $opts --outn]]]
    set clk [raw::vec $plot [dict get $opts --clock]]
    set level [expr {[dict get $opts --vdd] / 2.0}]
    set given [lmap o {--inp --inn --p1} { expr {[dict get $opts $o] ne "-"} }]
    if {$given ni {{0 0 0} {1 1 1}}} {
        error "--inp, --inn and --p1 go together (the sampled input)"
    }
    set withinput [expr {$given eq {1 1 1}}]
    if {$withinput} {
        set vin [wave::diff [raw::vec $plot [dict get $opts --inp]] \
                     [raw::vec $plot [dict get $opts --inn]]]
        set p1falls [clock::edges $t [raw::vec $plot [dict get $opts --p1]] $level fall]
    }
    set reset [dict get $opts --reset]
    if {$reset < 0} { error "--reset must not be negative, got $reset" }
    set out {}
    set more {}
    foreach ph [dict get $opts --phase] {
        lassign [Phase $ph] start end sign
        set edge [Edge $t $clk $level $start $end]
        set expect ""
        if {$withinput} {
            set tp {}
            foreach e $p1falls { if {$e < $edge} { set tp $e } else break }
            if {$tp eq ""} {
                error "no falling edge of [dict get $opts --p1] before the edge at $edge s"
            }
            set expect [expr {[dict get $opts --gain] * [wave::at $t $vin $tp]}]
        }
        set s [settle::settle_ns $t $v $edge $end \
                   [expr {$sign * [dict get $opts --step]}] [dict get $opts --tol] \
                   [expr {$edge - $reset}] $expect [dict get $opts --final-tol]]
        lappend out [dict get $opts --name] $s
        lassign [settle::excursions $t $v $edge $end \
                     [expr {$sign * [dict get $opts --step]}] [dict get $opts --tol]] over after
        lappend more overshoot_mv [expr {$over * 1e3}] excursion_mv [expr {$after * 1e3}]
    }
    # after every settling time, so that a caller reading the times by place is unmoved
    foreach {name x} [lsort -stride 2 -index 0 $more] { lappend out $name $x }
    return $out
}

# measure::Ends t clk name level opts -- the falling edges of clk through level at or
# after --from; exactly --count of them, or an error.
proc measure::Ends {t clk name level opts} {
    set from [dict get $opts --from]
    set count [dict get $opts --count]
    set ends [wave::cross $t $clk $level fall $from]
    if {[llength $ends] != $count} {
        error "[llength $ends] falling edges of $name after $from s, expected exactly $count"
    }
    return $ends
}

# measure::Pairs path opts -- the N (vin, vout) pairs of err and gain.
proc measure::Pairs {path opts} {
    lassign [Transient $path] plot t
    set vin [wave::diff [raw::vec $plot [dict get $opts --inp]] \
                 [raw::vec $plot [dict get $opts --inn]]]
    set vout [wave::diff [raw::vec $plot [dict get $opts --outp]] \
                  [raw::vec $plot [dict get $opts --outn]]]
    set p1 [raw::vec $plot [dict get $opts --p1]]
    set p2 [raw::vec $plot [dict get $opts --p2]]
    set level [expr {[dict get $opts --vdd] / 2.0}]
    set ends [Ends $t $p2 [dict get $opts --p2] $level $opts]
    set p1falls [clock::edges $t $p1 $level fall]
    set before [dict get $opts --before]
    set xs {}
    set ys {}
    foreach te $ends {
        set tp {}
        foreach e $p1falls { if {$e < $te} { set tp $e } else break }
        if {$tp eq ""} {
            error "no falling edge of [dict get $opts --p1] before the p2 edge at $te s"
        }
        lappend xs [wave::at $t $vin $tp]
        lappend ys [wave::at $t $vout [expr {$te - $before}]]
    }
    return [list $xs $ys]
}

proc measure::Err {path opts} {
    lassign [Pairs $path $opts] xs ys
    set e [gain::worst_err_mv $xs $ys [dict get $opts --gain] [dict get $opts --count]]
    return [list [dict get $opts --name] $e]
}

proc measure::Gain {path opts} {
    lassign [Pairs $path $opts] xs ys
    return [list [dict get $opts --name] [gain::err_pct $xs $ys [dict get $opts --gain]]]
}

proc measure::Cm {path opts} {
    lassign [Transient $path] plot t
    set op [raw::vec $plot [dict get $opts --outp]]
    set on [raw::vec $plot [dict get $opts --outn]]
    set ref [raw::vec $plot [dict get $opts --ref]]
    set clk [raw::vec $plot [dict get $opts --clock]]
    set level [expr {[dict get $opts --vdd] / 2.0}]
    set ends [Ends $t $clk [dict get $opts --clock] $level $opts]
    set before [dict get $opts --before]
    set devs {}
    foreach te $ends {
        set tr [expr {$te - $before}]
        lappend devs [expr {([wave::at $t $op $tr] + [wave::at $t $on $tr]) / 2.0
                            - [wave::at $t $ref $tr]}]
    }
    return [list [dict get $opts --name] [cm::worst_mv $devs [dict get $opts --count]]]
}

# measure::NcffFit fr t bet cmr band beta_at max_db max_deg ?cm_to? -- the NCFF fit of
# t/|beta|: fr frequencies (Hz), t and bet {re im} pairs, cmr {re im} pairs or "" (no check):
# the output CM 40 dB under the DM over the band, or, with cm_to (Hz), up to cm_to and under
# the DM above it (a loop held off vod = 0, whose halves differ by design). Returns the dict
# of ncff::fit with beta added. The model bench (model/bench.tcl) fits the same way.
proc measure::NcffFit {fr t bet cmr band beta_at max_db max_deg {cm_to ""}} {
    if {![namespace exists ::ncff]} {
        uplevel #0 [list source [file join $::measure_dir .. model fit.tcl]]
    }
    lassign [split $band :] flo fhi
    foreach x [list $flo $fhi $beta_at $max_db $max_deg] {
        if {![string is double -strict $x]} { error "ncff: not a number: \"$x\"" }
    }
    if {$cm_to ne "" && (![string is double -strict $cm_to] || !($cm_to > 0))} {
        error "ncff: cm_to is not a positive number: \"$cm_to\""
    }
    if {!($flo < $fhi)} { error "ncff: band $band is empty" }
    set beta ""
    set fs {}
    set hs {}
    if {$cmr eq ""} { set cmr [lrepeat [llength $fr] {}] }
    foreach f $fr x $t b $bet c $cmr {
        set f [lindex $f 0]
        if {$beta eq "" && $f >= $beta_at} {
            lassign $b br bi
            set beta [expr {hypot($br, $bi)}]
            set bdeg [expr {atan2($bi, $br) * 180.0 / 3.14159265358979}]
        }
        if {$f < $flo || $f > $fhi} continue
        if {$c ne ""} {
            set cdb [expr {20.0 * log10(hypot([lindex $c 0], [lindex $c 1]))}]
            set climit [expr {$cm_to eq "" || $f <= $cm_to ? -40.0 : 0.0}]
            if {$cdb > $climit} {
                error [format "output common mode %.1f dB of the differential at %.4g Hz\
                    (limit %g dB): the AC solve is not to be trusted (XR-4)" $cdb $f $climit]
            }
        }
        lappend fs $f
        lappend hs $x
    }
    if {$beta eq ""} { error "ncff: the AC run does not reach $beta_at Hz" }
    if {!($beta > 0.1 && $beta < 1.0) || abs($bdeg) > 5.0} {
        error [format "ncff: beta %.4g at %g deg, not a capacitive divider" $beta $bdeg]
    }
    set hs [lmap h $hs { list [expr {[lindex $h 0] / $beta}] [expr {[lindex $h 1] / $beta}] }]
    set r [ncff::fit $fs $hs]
    dict with r {}
    if {!($p2 > 0) || !($af > 0) || !($fz > 0)} {
        error [format "ncff: fit without an NCFF meaning: f_p2 %g Hz, Af %g, f_z %g Hz" \
                   $p2 $af $fz]
    }
    if {$err_db > $max_db || $err_deg > $max_deg} {
        error [format "ncff: the fit misses the data by %.2f dB, %.1f deg (limits %g dB,\
            %g deg)" $err_db $err_deg $max_db $max_deg]
    }
    dict set r beta $beta
    return $r
}

proc measure::Ncff {path opts} {
    set plot [raw::plot [raw::read $path] AC*]
    set fr [raw::vec $plot frequency]
    set t [raw::vec $plot [dict get $opts --t]]
    set bet [raw::vec $plot [dict get $opts --beta]]
    set cmr ""
    if {[dict get $opts --cm] ne "-"} { set cmr [raw::vec $plot [dict get $opts --cm]] }
    foreach v [list $t $bet $cmr] {
        if {$v ne "" && [llength [lindex $v 0]] != 2} {
            error "ncff: the response vectors must be complex (an AC plot)"
        }
    }
    set r [NcffFit $fr $t $bet $cmr [dict get $opts --band] [dict get $opts --beta-at] \
               [dict get $opts --max-db] [dict get $opts --max-deg]]
    dict with r {}
    return [list a0_db [expr {20.0 * log10(abs($a0))}] fp1_khz [expr {$p1 / 1e3}] \
                fp2_mhz [expr {$p2 / 1e6}] fz_mhz [expr {$fz / 1e6}] \
                z_over_p2 [expr {$fz / $p2}] beta_mid $beta fit_err_db $err_db \
                fit_err_deg $err_deg]
}

proc measure::Doublet {path opts} {
    lassign [Transient $path] plot t
    set v [raw::vec $plot [dict get $opts --out]]
    if {[dict get $opts --outn] ne "-"} {
        set v [wave::diff $v [raw::vec $plot [dict get $opts --outn]]]
    }
    set clk [raw::vec $plot [dict get $opts --clock]]
    lassign [Phase [dict get $opts --phase]] start end sign
    set edge [Edge $t $clk [expr {[dict get $opts --vdd] / 2.0}] $start $end]
    set t1 [dict get $opts --from]
    set t2 [dict get $opts --to]
    if {$t1 < $edge || $t2 <= $t1 || $t2 > $end} {
        error "doublet window \[$t1, $t2\] must satisfy edge ($edge) <= from < to <= END ($end)"
    }
    set r [doublet::tail_pct $t $v $edge $t1 $t2 [expr {$sign * [dict get $opts --step]}]]
    return [list tail_pct [dict get $r pct] tail_tau_ns [expr {[dict get $r tau] * 1e9}]]
}

proc measure::main {argv} {
    variable spec
    if {[llength $argv] < 2} {
        error "usage: tclsh measure.tcl settle|err|gain|cm|ncff|doublet RAWFILE options..."
    }
    set argv [lassign $argv sub path]
    if {![info exists spec($sub)]} {
        error "unknown subcommand \"$sub\" (settle, err, gain, cm, ncff, doublet)"
    }
    set opts [Options $sub {*}$argv]
    switch -- $sub {
        settle  { set figs [Settle $path $opts] }
        err     { set figs [Err $path $opts] }
        gain    { set figs [Gain $path $opts] }
        cm      { set figs [Cm $path $opts] }
        ncff    { set figs [Ncff $path $opts] }
        doublet { set figs [Doublet $path $opts] }
    }
    # every figure is measured before any is printed
    set lines {}
    foreach {name value} $figs {
        if {![string is double -strict $value] || $value != $value
                || abs($value) == Inf} {
            error "$name is not a finite number: \"$value\""
        }
        lappend lines [format "%s = %.9g" $name $value]
    }
    if {[llength $lines] == 0} { error "nothing measured" }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {measure::main $argv} msg]} {
        puts stderr "measure: failed: $msg"
        exit 1
    }
    exit 0
}
