# bench.tcl - the model bench: the parameters of model/gainstage.sv from the stage at the
# corner judged, then the model against the transistors on the settle bench's steps.
#
#   vo_K      K = pos, neg: each settle step's final value (vod at the end of its phase)
#   T(f)      return ratio at the OTA inputs, stage held in p2 at vod = vo_neg, 0, vo_pos
#             (benches/ota_loaded.inc: benches/held_p2.inc with its vod target, Tian)
#   beta      top plates over outputs at 1 MHz, outputs driven through 1 F (the same deck)
#   A = T/beta ~ G/((1 + jf/p1)(1 + jf/p2)) + Af/(1 + jf/p2), 1 kHz-300 MHz (model/fit.tcl):
#             a0 = G + Af, fp1 = p1, fp2 = p2, fz = p1 (1 + G/Af), the model's from vod = 0;
#             the points held at vo_neg and vo_pos printed only (a0_K_db, fp2_K_mhz,
#             fz_K_mhz): a model on them followed the transistors worse (doc/failures.md)
#   vl        I_tail/gm1 at the held operating point (vod = 0): I_tail = sum |id|, gm1 = one
#             side's sum of gm, over the MOSFETs gated by the OTA inputs; the input pair's
#             linear range, printed (vl_mv), not a parameter of the linear first stage
#   td        bench phi2 edge to the switches' p2
#   sr        fastest 1 ns of vod in the 10 ns after the edge, steps of twice full scale
#   kick      e = v(xn) - v(xp) 0.25 ns before the switches' p2, over 2 vs
#   tkick     fall of phi1 to |e| at half the kick
#   settle_err_pct = max over both steps |t_model - t_tr|/t_tr x 100 (meas/measure.tcl settle)
#   error table: the transistors' and the model's vod less each step's own final value at
#             10, 15, 20, 25 and 30 ns after the phi2 edge, printed as a table; figures
#             tr_err_30ns_mv and model_err_30ns_mv (the larger |error| of the two steps at
#             30 ns) and err_gap_mv (the largest |model - transistors| in the table)
#
# Decks: model_op.sp (listing), model_tr.sp (benches/settle.inc and two steps of twice full
# scale), model_ac_zero.sp, model_ac_neg.sp, model_ac_pos.sp (benches/ota_loaded.inc at each
# vod target; the points off zero start from the zero point's nodes). Run by signoff
# (command of bench model) with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST (drawn cells
# extracted), SIGNOFF_VDD, SIGNOFF_VCM; prints "name = number" only when every step worked,
# else exits 1.

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
# the measurement library (raw, wave, settle, ...), without running its command line
source [file join $bench::root meas measure.tcl]
source [file join $bench::root model fit.tcl]

namespace eval bench {
    # the settle bench's two steps, as its post script gives them (signoff/gainstage.toml)
    variable phases {1.04e-6:1.249e-6:+ 1.292e-6:1.501e-6:-}
    # the steps of twice full scale that model_tr.sp adds
    variable od_phases {1.55e-6:1.6e-6:+ 1.65e-6:1.7e-6:-}
    # the held points (the model uses zero; neg and pos are printed)
    variable points {neg zero pos}
    # off vod = 0 the output CM must stay 40 dB under the DM up to here, and under the DM above
    # (the halves differ by design there: -39 dB at 9 MHz at ff_cold, 2.5 pF)
    variable cm_to 1e6
    # the zero point's nodes that start the points off zero (.nodeset), outputs moved by vod/2
    variable start_nodes {voutp voutn o1p o1n cmc1 cmc2 xp xn gfp gfn vff vbn vbc vbp}
    # the error table: ns after the phi2 edge
    variable err_at {10 15 20 25 30}
    # the fit's band (Hz) and where beta is read
    variable fit_band {1e3 3e8}
    variable beta_at 1e6
    # a fit farther than this from the loop anywhere in the band is refused
    variable fit_max_db 3.0
    variable fit_max_deg 20.0
    # slew: the largest average rate over 1 ns in the 10 ns after the edge (a shorter
    # window reads the charge shared through S4 at the edge as slewing)
    variable sr_window 1e-9
    # the kick is read this long before the switches' p2 (S2 and S4 begin to conduct below
    # vdd/2)
    variable kick_before 0.25e-9
    variable sr_span 10e-9
    # the model's output grid
    variable model_from 1.0e-6
    variable model_to 1.51e-6
    variable model_dt 10e-12
}

proc bench::Env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set (run through signoff sim or signoff run)"
    }
    return $::env($name)
}

proc bench::Write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# bench::Ngspice dir deck -- run one deck in dir; error on a non-zero exit or a missing raw.
proc bench::Ngspice {dir deck raw} {
    set log [file rootname $deck].log
    if {$raw ne ""} { file delete -force [file join $dir $raw] }
    if {[catch {exec sh -c "cd '$dir' && exec ngspice -b '$deck' > '$log' 2>&1"} msg]} {
        error "ngspice $deck failed (see [file join $dir $log]): [lindex [split $msg \n] 0]"
    }
    if {$raw ne "" && ![file exists [file join $dir $raw]]} {
        error "ngspice $deck wrote no $raw (see [file join $dir $log])"
    }
    puts "model bench: ngspice $deck done"
}

# bench::OpDeck root header netlist -- the held stage's operating point and its expanded
# listing, from which the input pair is found (bench::Pair)
proc bench::OpDeck {root header netlist} {
    return [string map [list @H@ $header @N@ $netlist @R@ $root] {model bench: the stage held in the amplify phase, operating point and expanded listing
.include @H@
.include @N@
.include @R@/spice/gainstage.spice
.include @R@/benches/held_p2.inc
.control
listing e
.endc
.end
}]
}

# bench::Pair log -- the OTA's input pair from an expanded listing: every MOSFET whose gate
# is an OTA input (xpo, xno in benches/held_p2.inc). Found by connection, since extraction
# renames and splits devices (the pair is 8 fingers x79, x100, ... on the extracted core).
# All must share one source or drain node (the tail). Returns {names-on-xpo names-on-xno}.
proc bench::Pair {log} {
    set f [open $log]
    set text [read $f]
    close $f
    set side [dict create xpo {} xno {}]
    set ends {}
    foreach line [split $text \n] {
        if {![regexp {^\s*\d+\s*:\s*(m\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s} $line -> n d g s b]} {
            continue
        }
        if {![dict exists $side $g]} continue
        dict lappend side $g $n
        lappend ends [list $d $s]
    }
    foreach g {xpo xno} {
        if {[llength [dict get $side $g]] == 0} {
            error "no MOSFET with its gate on $g in the listing ($log): the OTA's input pair not found"
        }
    }
    set tail ""
    foreach c [lindex $ends 0] {
        set all 1
        foreach de $ends { if {$c ni $de} { set all 0; break } }
        if {$all} { set tail $c; break }
    }
    if {$tail eq ""} {
        error "the devices gated by the OTA inputs share no source or drain node (no tail):\
            [join [concat {*}[dict values $side]] {, }]"
    }
    return [list [dict get $side xpo] [dict get $side xno]]
}

# bench::Printed log re -- the lines of an ngspice log that match re, whose last capture is
# a number and whose others name it: a dict {name... -> number}. A name printed twice or a
# value that is not a number is an error.
proc bench::Printed {log re} {
    set f [open $log]
    set text [read $f]
    close $f
    set got [dict create]
    foreach line [split $text \n] {
        set caps [lrange [regexp -inline $re $line] 1 end]
        if {![llength $caps]} continue
        set x [lindex $caps end]
        set name [lrange $caps 0 end-1]
        if {[dict exists $got {*}$name]} { error "[join $name { }] printed twice in $log" }
        if {![string is double -strict $x] || $x != $x} {
            error "[join $name { }] is not a number: \"$x\""
        }
        dict set got {*}$name $x
    }
    return $got
}

# bench::Vl log pair -- V_L = I_tail/gm1 (V) from the AC run's printed operating point:
# I_tail the sum of |id| over the pair, gm1 the mean over the two sides of each side's summed
# gm (the differential transconductance d(i1 - i2)/d(v1 - v2) of the balanced pair).
proc bench::Vl {log pair} {
    set got [Printed $log {^@(m\.\S+)\[(id|gm)\]\s*=\s*(\S+)\s*$}]
    set itail 0.0
    set gms {}
    foreach names $pair {
        set gm 0.0
        foreach n $names {
            foreach p {id gm} {
                if {![dict exists $got $n $p]} { error "no $p of $n in $log" }
            }
            set itail [expr {$itail + abs([dict get $got $n id])}]
            set gm [expr {$gm + abs([dict get $got $n gm])}]
        }
        lappend gms $gm
    }
    set gm1 [expr {([lindex $gms 0] + [lindex $gms 1]) / 2.0}]
    if {!($itail > 0) || !($gm1 > 0)} {
        error [format "input pair without current or gm (I_tail %g A, gm1 %g S)" $itail $gm1]
    }
    return [list [expr {$itail / $gm1}] $itail $gm1]
}

# bench::AcDeck root header netlist pair vodt nodes -- benches/ota_loaded.inc (T, beta and
# the output CM into ota_loaded.raw) with the held output at vodt; nodes: {name volts ...}
# to start the operating point from ("" for none); prints the input pair's id and gm and the
# start nodes at the operating point.
proc bench::AcDeck {root header netlist pair vodt nodes} {
    variable start_nodes
    set prints {}
    foreach n [concat {*}$pair] {
        append prints "print @$n\[id\] @$n\[gm\]\n"
    }
    append prints "print [join [lmap n $start_nodes { string cat v( $n ) }] { }]\n"
    set ns ""
    if {[llength $nodes]} {
        set ns ".nodeset"
        foreach {n x} $nodes { append ns [format " v(%s)=%.9g" $n $x] }
        append ns \n
    }
    return [string map [list @H@ $header @N@ $netlist @R@ $root @P@ $prints @V@ [format %.9g $vodt] \
                            @S@ $ns] {model bench: the stage held in the amplify phase at vod = @V@ V, loop and feedback factor
.include @H@
.include @N@
.include @R@/spice/gainstage.spice
.include @R@/benches/ota_loaded.inc
.param vodt=@V@
@S@
.control
* the held operating point: the input pair (V_L) and the nodes that start the other points
setplot $heldop
@P@.endc
.end
}]
}

# bench::OpNodes log names -- {name volts ...} of "v(name) = x" lines of an ngspice log, each
# name exactly once.
proc bench::OpNodes {log names} {
    set got [Printed $log {^v\(([^)]+)\)\s*=\s*(\S+)\s*$}]
    set out {}
    foreach n $names {
        if {![dict exists $got $n]} { error "no v($n) in $log" }
        lappend out $n [dict get $got $n]
    }
    return $out
}

# bench::StartNodes nodes vodt -- the zero point's nodes with the outputs moved to +-vodt/2
proc bench::StartNodes {nodes vodt} {
    set out {}
    foreach {n x} $nodes {
        switch -- $n {
            voutp { set x [expr {$x + $vodt / 2.0}] }
            voutn { set x [expr {$x - $vodt / 2.0}] }
        }
        lappend out $n $x
    }
    return $out
}

proc bench::TrDeck {root header netlist} {
    return [string map [list @H@ $header @N@ $netlist @R@ $root] {model bench: the settle bench's steps, then two steps of twice full scale
.include @H@
.include @N@
.include @R@/benches/settle.inc
* after the -1 V step: input +1 V (phi2 high 1554-1602 ns), then -1 V (1654-1702 ns)
vphi1e phi1e 0 pwl(0 0 1504n 0 1504.5n {vdd} 1551.5n {vdd} 1552n 0 1604n 0 1604.5n {vdd}
+ 1651.5n {vdd} 1652n 0)
vphi2e phi2e 0 pwl(0 0 1554n 0 1554.5n {vdd} 1601.5n {vdd} 1602n 0 1654n 0 1654.5n {vdd}
+ 1701.5n {vdd} 1702n 0)
vdpe vdpe 0 pwl(0 0 1502.5n 0 1503.5n 1.5 1555n 1.5 1556n -0.5)

.control
tran 0.05n 1710n
* the settle bench's warm-up check (benches/settle.sp)
let ocmt = 0.5*(v(voutp) + v(voutn))
let o1cmt = 0.5*(v(xdut.o1p) + v(xdut.o1n))
meas tran ocm9 find ocmt at=847.5n > model_tr_meas.log
meas tran ocm10 find ocmt at=947.5n > model_tr_meas.log
meas tran o1cm9 find o1cmt at=847.5n > model_tr_meas.log
meas tran o1cm10 find o1cmt at=947.5n > model_tr_meas.log
let dcm = abs(ocm10 - ocm9)*1e3
let dcm1 = abs(o1cm10 - o1cm9)*1e3
echo "model bench: common modes moved $&dcm mV (output) and $&dcm1 mV (first stage) over the last warm-up period"
if (dcm ge 3) or (dcm1 ge 3)
  echo "model bench: the common modes have not settled in the warm-up (limit 3 mV a period)"
  quit 1
end
set filetype=ascii
write model_tr.raw v(voutp) v(voutn) v(phi2) v(phi1) v(vinp) v(vinn) v(xdut.xcore.p2) v(xdut.xp) v(xdut.xn)
.endc
.end
}]
}

# bench::Fit raw ?cm_to? -- beta and the NCFF fit of T/beta; returns a dict (see ncff::fit)
# with beta added. cm_to: see measure::NcffFit (points held off vod = 0).
proc bench::Fit {raw {cm_to ""}} {
    variable fit_band
    variable beta_at
    variable fit_max_db
    variable fit_max_deg
    set plot [raw::plot [raw::read $raw] AC*]
    return [measure::NcffFit [raw::vec $plot frequency] [raw::vec $plot tl] \
                [raw::vec $plot bet] [raw::vec $plot cmr] [join $fit_band :] $beta_at \
                $fit_max_db $fit_max_deg $cm_to]
}

# bench::Worst fits key -- the largest |value| of key over a list of fit dicts
proc bench::Worst {fits key} {
    set w ""
    foreach r $fits {
        set x [expr {abs([dict get $r $key])}]
        if {$w eq "" || $x > $w} { set w $x }
    }
    if {$w eq ""} { error "no fit to take the worst $key of" }
    return $w
}

# bench::Finals plot -- {vo_pos vo_neg}: vod at the end of each of the settle bench's phases
# (where meas/measure.tcl settle reads the final value); each must be 0.5-1.5 V in its
# step's direction.
proc bench::Finals {plot} {
    variable phases
    lassign [Vod $plot] t v
    set out {}
    foreach ph $phases {
        lassign [measure::Phase $ph] start end sign
        if {$end > [lindex $t end]} { error "the transient ends before the phase end $end s" }
        set vf [wave::at $t $v $end]
        if {!($sign * $vf >= 0.5 && $sign * $vf <= 1.5)} {
            error [format "final value %.4g V of the %s step: not 0.5-1.5 V in its direction" \
                       $vf [expr {$sign > 0 ? "+" : "-"}]]
        }
        lappend out $vf
    }
    return $out
}

# bench::Errors plot vdd ?steps? -- for each step (the settle bench's phases), vod less its
# value at the phase end (mV), at each err_at ns after the phi2 edge: {{e10 e15 ...} {...}}
proc bench::Errors {plot vdd {steps ""}} {
    variable phases
    variable err_at
    if {$steps eq ""} { set steps $phases }
    lassign [Vod $plot] t v
    set clk [raw::vec $plot v(phi2)]
    set out {}
    foreach ph $steps {
        lassign [measure::Phase $ph] start end sign
        set e [Edge $t $clk [expr {$vdd / 2.0}] $ph]
        if {$end > [lindex $t end]} { error "the trace ends before the phase end $end s" }
        set vf [wave::at $t $v $end]
        set row {}
        foreach k $err_at {
            set x [expr {$e + $k * 1e-9}]
            if {$x > $end} { error "$k ns after the edge at $e s is past the phase end $end s" }
            lappend row [expr {([wave::at $t $v $x] - $vf) * 1e3}]
        }
        lappend out $row
    }
    return $out
}

# bench::TableFigures tr model -- from the two error tables (bench::Errors, mV): the larger
# |error| of the two steps at the last time, transistors and model, and the largest
# |model - transistors| over both steps and every time
proc bench::TableFigures {tr model} {
    if {[llength $tr] != 2 || [llength $model] != 2} {
        error "error tables of two steps needed, got [llength $tr] and [llength $model]"
    }
    set last {}
    foreach table [list $tr $model] {
        set w 0.0
        foreach row $table { set w [expr {max($w, abs([lindex $row end]))}] }
        lappend last $w
    }
    set gap 0.0
    foreach a $tr b $model {
        if {[llength $a] != [llength $b] || [llength $a] == 0} {
            error "error rows of unequal length: [llength $a] and [llength $b]"
        }
        foreach x $a y $b { set gap [expr {max($gap, abs($y - $x))}] }
    }
    return [list {*}$last $gap]
}

# bench::ParLines fit src -- the model's loop parameters from the fit at vod = 0
proc bench::ParLines {fit src} {
    foreach k {a0 p1 p2 fz beta} {
        if {![dict exists $fit $k]} { error "the fit has no $k" }
    }
    set lines {}
    lappend lines [format "a0 %.9g %s" [dict get $fit a0] $src]
    lappend lines [format "fp1 %.9g %s" [dict get $fit p1] $src]
    lappend lines [format "fp2 %.9g %s" [dict get $fit p2] $src]
    lappend lines [format "fz %.9g %s" [dict get $fit fz] $src]
    lappend lines [format "beta %.9g AC run of the stage's network, outputs driven, at 1 MHz" \
                       [dict get $fit beta]]
    return $lines
}

# bench::PointFigures fits vos -- the figures of the held points off zero: for each of neg
# and pos (fits and vos in that order, vos below and above zero), the held output and the
# fit's A0 (dB), f_p2 and f_z (MHz)
proc bench::PointFigures {fits vos} {
    if {[llength $fits] != 2 || [llength $vos] != 2} {
        error "two held points off zero needed, got [llength $fits] fits and [llength $vos] outputs"
    }
    lassign $vos vn vp
    if {!($vn < 0 && $vp > 0)} { error "held outputs $vos are not below and above zero in that order" }
    set figs {}
    foreach k {neg pos} r $fits vo $vos {
        lappend figs vo_${k}_v $vo \
            a0_${k}_db [expr {20.0 * log10(abs([dict get $r a0]))}] \
            fp2_${k}_mhz [expr {[dict get $r p2] / 1e6}] \
            fz_${k}_mhz [expr {[dict get $r fz] / 1e6}]
    }
    return $figs
}

# bench::Vod plot -- {t vod} of a transient plot.
proc bench::Vod {plot} {
    set t [raw::vec $plot time]
    return [list $t [wave::diff [raw::vec $plot v(voutp)] [raw::vec $plot v(voutn)]]]
}

# bench::Edge t clk level phase -- the rising edge of clk in a phase START:END:SIGN.
proc bench::Edge {t clk level phase} {
    lassign [measure::Phase $phase] start end sign
    return [measure::Edge $t $clk $level $start $end]
}

# bench::Delay plot vdd -- td: bench phi2 edge to the switches' p2 (both at vdd/2), the
# mean over the two steps.
proc bench::Delay {plot vdd} {
    variable phases
    set t [raw::vec $plot time]
    set level [expr {$vdd / 2.0}]
    set ds {}
    foreach ph $phases {
        set e [Edge $t [raw::vec $plot v(phi2)] $level $ph]
        set p [lindex [wave::cross $t [raw::vec $plot v(xdut.xcore.p2)] $level rise $e] 0]
        if {$p eq "" || $p - $e > 5e-9} {
            error "the switches' p2 does not rise within 5 ns of the phi2 edge at $e s"
        }
        lappend ds [expr {$p - $e}]
    }
    return [expr {([lindex $ds 0] + [lindex $ds 1]) / 2.0}]
}

# bench::Kick plot vdd -- {kick tkick}: the OTA input e = v(xn) - v(xp) in the gap before
# each of the settle bench's steps, per volt of the output's target 2 vs (vs = vin at the fall
# of phi1), read 0.25 ns before the switches' p2; tkick from that fall of phi1 to where |e|
# first reaches half of it. The means over the two steps.
proc bench::Kick {plot vdd} {
    variable phases
    variable kick_before
    set t [raw::vec $plot time]
    set level [expr {$vdd / 2.0}]
    set e [wave::diff [raw::vec $plot v(xdut.xn)] [raw::vec $plot v(xdut.xp)]]
    set vin [wave::diff [raw::vec $plot v(vinp)] [raw::vec $plot v(vinn)]]
    set ks {}
    set ts {}
    foreach ph $phases {
        set edge [Edge $t [raw::vec $plot v(phi2)] $level $ph]
        set f ""
        foreach x [wave::cross $t [raw::vec $plot v(phi1)] $level fall] {
            if {$x < $edge} { set f $x }
        }
        if {$f eq "" || $edge - $f > 10e-9} {
            error "no fall of phi1 within 10 ns before the phi2 edge at $edge s"
        }
        set p [lindex [wave::cross $t [raw::vec $plot v(xdut.xcore.p2)] $level rise $edge] 0]
        if {$p eq "" || $p - $edge > 5e-9} {
            error "the switches' p2 does not rise within 5 ns of the phi2 edge at $edge s"
        }
        set vs [wave::at $t $vin $f]
        if {abs($vs) < 0.1} {
            error [format "sampled input %.4g V before the edge at %g s: too small to read the kick" $vs $edge]
        }
        set at [expr {$p - $kick_before}]
        set eg [wave::at $t $e $at]
        set half [expr {abs($eg) / 2.0}]
        set tk ""
        foreach x $t y $e {
            if {$x <= $f} continue
            if {$x > $at} break
            if {abs($y) >= $half} { set tk [expr {$x - $f}]; break }
        }
        if {$tk eq ""} { set tk [expr {$at - $f}] }
        lappend ks [expr {$eg / (2.0 * $vs)}]
        lappend ts $tk
    }
    return [list [expr {([lindex $ks 0] + [lindex $ks 1]) / 2.0}] \
                 [expr {([lindex $ts 0] + [lindex $ts 1]) / 2.0}]]
}

# bench::Slew plot vdd -- {sr_pos sr_neg} (V/s): in each step of twice full scale, the
# largest average rate of vod over sr_window within sr_span of the edge. The output
# must move by more than 1 V in the step's direction.
proc bench::Slew {plot vdd} {
    variable od_phases
    variable sr_window
    variable sr_span
    lassign [Vod $plot] t v
    set clk [raw::vec $plot v(phi2)]
    set out {}
    foreach ph $od_phases {
        lassign [measure::Phase $ph] start end sign
        set e [Edge $t $clk [expr {$vdd / 2.0}] $ph]
        set v0 [wave::at $t $v [expr {$e - 3e-9}]]
        set moved [expr {$sign * ([wave::at $t $v [expr {$e + $sr_span}]] - $v0)}]
        if {$moved < 1.0} {
            error [format "the %s step of twice full scale moved the output %.3f V in %g ns" \
                       [expr {$sign > 0 ? "+" : "-"}] $moved [expr {$sr_span * 1e9}]]
        }
        set best 0.0
        for {set k 0} {$k * 10e-12 + $sr_window <= $sr_span} {incr k} {
            set ta [expr {$e + $k * 10e-12}]
            set r [expr {$sign * ([wave::at $t $v [expr {$ta + $sr_window}]]
                                  - [wave::at $t $v $ta]) / $sr_window}]
            if {$r > $best} { set best $r }
        }
        lappend out $best
    }
    return $out
}

# bench::Settle raw vdd ?phases? -- settle_ns of the two steps (meas/measure.tcl settle,
# with the settle bench's options; its phases unless others are given).
proc bench::Settle {raw vdd {steps ""}} {
    variable phases
    if {$steps eq ""} { set steps $phases }
    set args [list --outp v(voutp) --outn v(voutn) --clock v(phi2) --vdd $vdd \
                  --inp v(vinp) --inn v(vinn) --p1 v(phi1) --reset 3e-9]
    foreach ph $steps { lappend args --phase $ph }
    set figs [measure::Settle $raw [measure::Options settle {*}$args]]
    return [list [lindex $figs 1] [lindex $figs 3]]
}

# bench::Stimulus plot vdd to -- the model's stimulus: a line "time phi1 phi2 vin" at 0
# and at every vdd/2 crossing of phi1 and phi2 up to 'to', vin = vinp - vinn there.
proc bench::Stimulus {plot vdd to} {
    set t [raw::vec $plot time]
    set level [expr {$vdd / 2.0}]
    set c1 [raw::vec $plot v(phi1)]
    set c2 [raw::vec $plot v(phi2)]
    set vin [wave::diff [raw::vec $plot v(vinp)] [raw::vec $plot v(vinn)]]
    set ev {}
    foreach {c which} [list $c1 1 $c2 2] {
        foreach dir {rise fall} {
            foreach x [wave::cross $t $c $level $dir] {
                if {$x <= $to} { lappend ev [list $x $which [expr {$dir eq "rise"}]] }
            }
        }
    }
    set p1 [expr {[lindex $c1 0] > $level}]
    set p2 [expr {[lindex $c2 0] > $level}]
    set lines [list "# time phi1 phi2 vin: the transistors' clock edges and input (model/bench.tcl)"]
    lappend lines [format "%.15g %d %d %.15g" 0.0 $p1 $p2 [lindex $vin 0]]
    foreach e [lsort -real -index 0 $ev] {
        lassign $e x which lvl
        if {$which == 1} { set p1 $lvl } else { set p2 $lvl }
        lappend lines [format "%.15g %d %d %.15g" $x $p1 $p2 [wave::at $t $vin $x]]
    }
    return [join $lines \n]\n
}

proc bench::main {} {
    variable model_from
    variable model_to
    variable model_dt
    variable fit_band
    variable root
    variable points
    variable cm_to
    variable start_nodes
    variable err_at
    set dir [file normalize [Env SIGNOFF_DIR]]
    set header [file normalize [Env SIGNOFF_HEADER]]
    set netlist [file normalize [Env SIGNOFF_NETLIST]]
    set vdd [Env SIGNOFF_VDD]
    set vcm [Env SIGNOFF_VCM]
    set corner [Env SIGNOFF_CORNER]
    foreach {n x} [list SIGNOFF_VDD $vdd SIGNOFF_VCM $vcm] {
        if {![string is double -strict $x] || $x <= 0} { error "$n is not a positive number: \"$x\"" }
    }
    file mkdir $dir
    Write [file join $dir .spiceinit] [join [list "set num_threads=1" "set ng_nomodcheck" \
        "set norefvalue" "set numdgt=10" "set ngbehavior=hsa" \
        "setcs sourcepath = ( \$sourcepath '$root' )"] \n]\n

    # ---- 1: input pair ----
    Write [file join $dir model_op.sp] [OpDeck $root $header $netlist]
    Ngspice $dir model_op.sp ""
    set pair [Pair [file join $dir model_op.log]]

    # ---- 2: transistor steps, and their final values ----
    Write [file join $dir model_tr.sp] [TrDeck $root $header $netlist]
    Ngspice $dir model_tr.sp model_tr.raw
    set trraw [file join $dir model_tr.raw]
    set tplot [raw::plot [raw::read $trraw] Transient*]
    lassign [Settle $trraw $vdd] tr_pos tr_neg
    set td [Delay $tplot $vdd]
    lassign [Slew $tplot $vdd] sr_pos sr_neg
    lassign [Kick $tplot $vdd] kick tkick
    lassign [Finals $tplot] vo_pos vo_neg
    set tr_err [Errors $tplot $vdd]

    # ---- 3: the held loop and beta at vod = 0 (the model's), then at each step's final value ----
    foreach k {zero neg pos} vo [list 0.0 $vo_neg $vo_pos] {
        set nodes {}
        if {$k ne "zero"} { set nodes [StartNodes $zero_nodes $vo] }
        Write [file join $dir model_ac_$k.sp] [AcDeck $root $header $netlist $pair $vo $nodes]
        Ngspice $dir model_ac_$k.sp ota_loaded.raw
        file rename -force [file join $dir ota_loaded.raw] [file join $dir model_ac_$k.raw]
        if {$k eq "zero"} {
            set zero_nodes [OpNodes [file join $dir model_ac_zero.log] $start_nodes]
            lassign [Vl [file join $dir model_ac_zero.log] $pair] vl itail gm1
            dict set fit $k [Fit [file join $dir model_ac_$k.raw]]
        } else {
            dict set fit $k [Fit [file join $dir model_ac_$k.raw] $cm_to]
        }
    }

    # ---- 4: the model ----
    lassign $fit_band flo fhi
    set src [format "held-amplify loop, Tian at the OTA inputs, NCFF fit %g kHz-%g MHz" \
                 [expr {$flo / 1e3}] [expr {$fhi / 1e6}]]
    set par [list "# gainstage model parameters, corner $corner (model/bench.tcl)"]
    lappend par {*}[ParLines [dict get $fit zero] $src]
    lappend par [format "sr_pos %.9g transient, settle circuit: fastest 1 ns of a +2 V target step" $sr_pos]
    lappend par [format "sr_neg %.9g transient, settle circuit: fastest 1 ns of a -2 V target step" $sr_neg]
    lappend par [format "td %.9g transient, settle circuit: bench phi2 edge to the switches' p2" $td]
    puts [format "model bench: vl %.9g held-amplify operating point: I_tail %.4g uA over gm1\
        %.4g uS (%d input-pair devices); printed, not a parameter of the model" $vl \
        [expr {$itail * 1e6}] [expr {$gm1 * 1e6}] [llength [concat {*}$pair]]]
    lappend par [format "kick %.9g transient, settle circuit: OTA input in the gap per volt of 2 vs" $kick]
    lappend par [format "tkick %.9g transient, settle circuit: fall of phi1 to the kick" $tkick]
    Write [file join $dir model.par] [join $par \n]\n
    Write [file join $dir model.stim] [Stimulus $tplot $vdd $model_to]
    set vvp [file join $dir gainstage.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp [file join $root model gainstage.sv] \
                    [file join $root model settle_tb.sv] 2>@1} msg]} {
        error "iverilog failed: $msg"
    }
    file delete -force [file join $dir model.raw]
    if {[catch {exec sh -c "cd '$dir' && exec vvp -n '$vvp' +params=model.par +stim=model.stim\
                   +raw=model.raw +from=$model_from +to=$model_to +dt=$model_dt\
                   +vdd=$vdd +vcm=$vcm > model.log 2>&1"} msg]} {
        error "the model failed (see [file join $dir model.log]): [lindex [split $msg \n] 0]"
    }
    set f [open [file join $dir model.log]]
    foreach line [split [string trimright [read $f] \n] \n] {
        if {[string match "gainstage model:*" $line]} { puts $line }
    }
    close $f
    set mraw [file join $dir model.raw]
    lassign [Settle $mraw $vdd] m_pos m_neg
    set m_err [Errors [raw::plot [raw::read $mraw] Transient*] $vdd]
    set err 0.0
    foreach m [list $m_pos $m_neg] s [list $tr_pos $tr_neg] {
        set err [expr {max($err, abs($m - $s) / $s * 100.0)}]
    }

    # ---- figures ----
    set z [dict get $fit zero]
    lassign [TableFigures $tr_err $m_err] tr30 m30 gap
    set figs [list \
        settle_pos_ns $tr_pos \
        settle_neg_ns $tr_neg \
        model_settle_pos_ns $m_pos \
        model_settle_neg_ns $m_neg \
        settle_err_pct $err \
        a0_db [expr {20.0 * log10(abs([dict get $z a0]))}] \
        fp1_khz [expr {[dict get $z p1] / 1e3}] \
        fp2_mhz [expr {[dict get $z p2] / 1e6}] \
        fz_mhz [expr {[dict get $z fz] / 1e6}] \
        z_over_p2 [expr {[dict get $z fz] / [dict get $z p2]}] \
        beta [dict get $z beta]]
    lappend figs {*}[PointFigures [list [dict get $fit neg] [dict get $fit pos]] \
                         [list $vo_neg $vo_pos]]
    lappend figs \
        fit_err_db [dict get $z err_db] \
        fit_err_deg [dict get $z err_deg] \
        fit_err_off_db [Worst [list [dict get $fit neg] [dict get $fit pos]] err_db] \
        fit_err_off_deg [Worst [list [dict get $fit neg] [dict get $fit pos]] err_deg] \
        sr_pos_v_per_ns [expr {$sr_pos / 1e9}] \
        sr_neg_v_per_ns [expr {$sr_neg / 1e9}] \
        td_ns [expr {$td * 1e9}] \
        vl_mv [expr {$vl * 1e3}] \
        kick $kick \
        tkick_ns [expr {$tkick * 1e9}] \
        tr_err_30ns_mv $tr30 \
        model_err_30ns_mv $m30 \
        err_gap_mv $gap
    set lines {}
    foreach {n x} $figs {
        if {![string is double -strict $x] || $x != $x || abs($x) == Inf} {
            error "$n is not a finite number: \"$x\""
        }
        lappend lines [format "%s = %.6g" $n $x]
    }
    foreach k $points {
        if {[dict get $fit $k a0] < 0} {
            puts "model bench: A0 < 0 and f_p1 < 0 at the $k point: the loop's return ratio at\
                  the OTA inputs changes sign below |f_p1| (a right-half-plane pole)"
        }
    }
    puts "model bench: vod less each step's final value (mV) at [join $err_at {, }] ns after the phi2 edge"
    foreach who {transistors model} table [list $tr_err $m_err] {
        foreach step {+1 -1} row $table {
            puts [format "model bench:   %-11s %s V step: %s" $who $step \
                      [join [lmap x $row { format %+.3f $x }] {  }]]
        }
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main} msg]} {
        puts stderr "model bench: failed: $msg"
        exit 1
    }
    exit 0
}
