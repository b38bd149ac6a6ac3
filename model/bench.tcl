# bench.tcl - the model bench: the parameters of model/gainstage.sv from the stage at the
# corner judged, then the model against the transistors on the settle bench's steps.
#
#   T(f)      return ratio at the OTA inputs, stage held in p2 (benches/held_p2.inc, Tian)
#   beta      top plates over outputs at 1 MHz, outputs driven through 1 F
#   A = T/beta ~ G/((1 + jf/p1)(1 + jf/p2)) + Af/(1 + jf/p2), 1 kHz-300 MHz (model/fit.tcl):
#             a0 = G + Af, fp1 = p1, fp2 = p2, fz = p1 (1 + G/Af)
#   vl        I_tail/gm1 at the held operating point: I_tail = sum |id|, gm1 = one side's
#             sum of gm, over the MOSFETs gated by the OTA inputs; the input pair's linear
#             range, printed (vl_mv), not a parameter of the linear first stage
#   td        bench phi2 edge to the switches' p2
#   sr        fastest 1 ns of vod in the 10 ns after the edge, steps of twice full scale
#   kick      e = v(xn) - v(xp) 0.25 ns before the switches' p2, over 2 vs
#   tkick     fall of phi1 to |e| at half the kick
#   settle_err_pct = max over both steps |t_model - t_tr|/t_tr x 100 (meas/measure.tcl settle)
#
# Decks: model_op.sp (listing), model_ac.sp (op, loop, beta), model_tr.sp (benches/settle.inc
# and two steps of twice full scale). Run by signoff (command of bench model) with
# SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST (drawn cells extracted), SIGNOFF_VDD,
# SIGNOFF_VCM; prints "name = number" only when every step worked, else exits 1.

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

# bench::Vl log pair -- V_L = I_tail/gm1 (V) from the AC run's printed operating point:
# I_tail the sum of |id| over the pair, gm1 the mean over the two sides of each side's summed
# gm (the differential transconductance d(i1 - i2)/d(v1 - v2) of the balanced pair).
proc bench::Vl {log pair} {
    set f [open $log]
    set text [read $f]
    close $f
    set got [dict create]
    foreach line [split $text \n] {
        if {[regexp {^@(m\.\S+)\[(id|gm)\]\s*=\s*(\S+)\s*$} $line -> n p x]} {
            if {[dict exists $got $n $p]} { error "$n $p printed twice in $log" }
            if {![string is double -strict $x] || $x != $x} { error "$n $p is not a number: \"$x\"" }
            dict set got $n $p $x
        }
    }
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

proc bench::AcDeck {root header netlist pair} {
    set prints {}
    foreach n [concat {*}$pair] {
        append prints "print @$n\[id\] @$n\[gm\]\n"
    }
    return [string map [list @H@ $header @N@ $netlist @R@ $root @P@ $prints] {model bench: the stage held in the amplify phase, differential loop and feedback factor
.include @H@
.include @N@
.include @R@/spice/gainstage.spice
.include @R@/benches/held_p2.inc
* beta: the outputs driven through 1 F, in the last run only
vbdp bdp 0 dc 0 ac 0
cbdp bdp voutp 1e-18
vbdn bdn 0 dc 0 ac 0
cbdn bdn voutn 1e-18

.control
* the input pair at the held operating point (V_L)
op
@P@* Tian, differential: probes at +-1/2 V, then +-1 A (as benches/loop.sp)
alter vprp acmag=0.5
alter vprn acmag=0.5
alter vprn acphase=180
ac dec 20 1k 1g
let a1 = (i(vprp) - i(vprn))/2
let b1 = v(xpo) - v(xno)
* output common mode against the differential output: near it, the solve is suspect
let cm1 = 0.5*(v(voutp) + v(voutn))/(v(voutp) - v(voutn))
set pv = $curplot
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=1
alter iprn acmag=1
alter iprn acphase=180
ac dec 20 1k 1g
let c1 = (i(vprp) - i(vprn))/2
let d1 = v(xpo) - v(xno)
let td = -1/(1 - 1/(2*({$pv}.a1*d1 - {$pv}.b1*c1) + {$pv}.b1 + c1))
set pt = $curplot
alter iprp acmag=0
alter iprn acmag=0
alter iprn acphase=0
alter vprn acphase=0
* beta: top plates over outputs, the OTA's inputs in place
alter cbdp = 1
alter cbdn = 1
alter vbdp acmag=0.5
alter vbdn acmag=0.5
alter vbdn acphase=180
ac dec 20 1k 1g
let bet = (v(xp) - v(xn))/(v(voutp) - v(voutn))
let tl = {$pt}.td
let cmr = {$pv}.cm1
set filetype=ascii
write model_ac.raw tl bet cmr
.endc
.end
}]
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
vdpe vdpe 0 pwl(0 0 1502.5n 0 1503.5n 1.5 1575n 1.5 1576n -0.5)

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

# bench::Fit raw -- beta and the NCFF fit of T/beta; returns a dict (see ncff::fit) with
# beta added.
proc bench::Fit {raw} {
    variable fit_band
    variable beta_at
    variable fit_max_db
    variable fit_max_deg
    set plot [raw::plot [raw::read $raw] AC*]
    return [measure::NcffFit [raw::vec $plot frequency] [raw::vec $plot tl] \
                [raw::vec $plot bet] [raw::vec $plot cmr] [join $fit_band :] $beta_at \
                $fit_max_db $fit_max_deg]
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

    # ---- 1: input pair, loop and beta ----
    Write [file join $dir model_op.sp] [OpDeck $root $header $netlist]
    Ngspice $dir model_op.sp ""
    set pair [Pair [file join $dir model_op.log]]
    Write [file join $dir model_ac.sp] [AcDeck $root $header $netlist $pair]
    Ngspice $dir model_ac.sp model_ac.raw
    set fit [Fit [file join $dir model_ac.raw]]
    lassign [Vl [file join $dir model_ac.log] $pair] vl itail gm1

    # ---- 2: transistor steps ----
    Write [file join $dir model_tr.sp] [TrDeck $root $header $netlist]
    Ngspice $dir model_tr.sp model_tr.raw
    set trraw [file join $dir model_tr.raw]
    set tplot [raw::plot [raw::read $trraw] Transient*]
    lassign [Settle $trraw $vdd] tr_pos tr_neg
    set td [Delay $tplot $vdd]
    lassign [Slew $tplot $vdd] sr_pos sr_neg
    lassign [Kick $tplot $vdd] kick tkick

    # ---- 3: the model ----
    lassign $fit_band flo fhi
    set src [format "held-amplify loop, Tian at the OTA inputs, NCFF fit %g kHz-%g MHz" \
                 [expr {$flo / 1e3}] [expr {$fhi / 1e6}]]
    set par [list "# gainstage model parameters, corner $corner (model/bench.tcl)"]
    lappend par [format "a0 %.9g %s" [dict get $fit a0] $src]
    lappend par [format "fp1 %.9g %s" [dict get $fit p1] $src]
    lappend par [format "fp2 %.9g %s" [dict get $fit p2] $src]
    lappend par [format "fz %.9g %s" [dict get $fit fz] $src]
    lappend par [format "beta %.9g AC run of the stage's network, outputs driven, at 1 MHz" \
                     [dict get $fit beta]]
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
    lassign [Settle [file join $dir model.raw] $vdd] m_pos m_neg
    set err 0.0
    foreach m [list $m_pos $m_neg] s [list $tr_pos $tr_neg] {
        set err [expr {max($err, abs($m - $s) / $s * 100.0)}]
    }

    # ---- figures ----
    dict with fit {}
    set figs [list \
        a0_db [expr {20.0 * log10(abs($a0))}] \
        fp1_khz [expr {$p1 / 1e3}] \
        fp2_mhz [expr {$p2 / 1e6}] \
        fz_mhz [expr {$fz / 1e6}] \
        z_over_p2 [expr {$fz / $p2}] \
        beta $beta \
        fit_err_db $err_db \
        fit_err_deg $err_deg \
        sr_pos_v_per_ns [expr {$sr_pos / 1e9}] \
        sr_neg_v_per_ns [expr {$sr_neg / 1e9}] \
        td_ns [expr {$td * 1e9}] \
        vl_mv [expr {$vl * 1e3}] \
        kick $kick \
        tkick_ns [expr {$tkick * 1e9}] \
        settle_pos_ns $tr_pos \
        settle_neg_ns $tr_neg \
        model_settle_pos_ns $m_pos \
        model_settle_neg_ns $m_neg \
        settle_err_pct $err]
    set lines {}
    foreach {n x} $figs {
        if {![string is double -strict $x] || $x != $x || abs($x) == Inf} {
            error "$n is not a finite number: \"$x\""
        }
        lappend lines [format "%s = %.6g" $n $x]
    }
    if {$a0 < 0} {
        puts "model bench: A0 < 0 and f_p1 < 0: the loop's return ratio at the OTA inputs\
              changes sign below |f_p1| (a right-half-plane pole)"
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
