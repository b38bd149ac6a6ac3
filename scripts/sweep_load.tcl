# sweep_load.tcl - make sweep-load: settling of the 1 V steps against the next stage's
# sampling capacitance {cload}, at the lock's five corners, transistors on the extracted
# core and the model beside each point; rewrites doc/sweep-load.md and doc/sweep-load.png.
#
#   tclsh scripts/sweep_load.tcl ?--bench model|settle? ?--corners tt,ss_hot,...?
#                                ?--loads 0.5,1,...? ?--jobs 3? ?--reuse? ?--out build/sweep?
#                                ?--doc doc?
#
# One `signoff sim` runs every point (its --corner list and --at cload sweep, -j 3: at most
# three runs at once, each one ngspice process at a time) into OUT/run/; what it prints goes
# to OUT/signoff-sim.log. --reuse reads that run again without simulating.
# The model bench prints, one run a point, the transistors' settle_pos_ns, settle_neg_ns
# and the model's model_settle_pos_ns, model_settle_neg_ns and settle_err_pct; the settle
# bench prints settle_ns twice, +1 V step first (transistors only).
# Every figure is signoff's: the rows' values from run/spec/values.csv (settle or
# model_settle), and the figures that no row holds from the line signoff sim prints for
# each run ("BENCH POINT: name=value, ..." at 5 digits, or the run's fault). A point with
# no figure keeps signoff's words for it; nothing is measured here.
# Needs tclsh 8.6 with tcllib (csv), and python3 with matplotlib for the plot
# (scripts/sweep_load_plot.py). Exit 1 when signoff could not run or its output has no
# record of a point; a missed or failed point is recorded, not an error.

package require Tcl 8.6
package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

namespace eval sweep {
    variable limit_ns 40.0
    variable err_limit_pct 15.0
    variable config signoff/gainstage.toml
    variable out build/sweep
    variable run build/sweep/run
    variable doc doc
    variable drawn {ncff_ota sc_cmfb}
}

proc sweep::die {msg} {
    puts stderr "sweep-load: $msg"
    exit 1
}

proc sweep::options {argv} {
    set o [dict create bench model corners {tt ss_hot ss_cold ff_cold ff_hot} \
               loads {0.5 1 1.5 2 2.5 3 4 5} jobs 3 reuse 0 out build/sweep doc doc]
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            --bench - --jobs - --out - --doc {
                if {![llength $argv]} { die "$word needs a value" }
                set argv [lassign $argv value]
                dict set o [string range $word 2 end] $value
            }
            --corners - --loads {
                if {![llength $argv]} { die "$word needs a value" }
                set argv [lassign $argv value]
                dict set o [string range $word 2 end] [split $value ,]
            }
            --reuse { dict set o reuse 1 }
            default { die "unknown option $word" }
        }
    }
    if {[dict get $o bench] ni {model settle}} { die "--bench takes model or settle" }
    foreach load [dict get $o loads] {
        if {![string is double -strict $load] || $load <= 0} { die "a load is a positive number of pF: $load" }
    }
    if {![string is integer -strict [dict get $o jobs]] || [dict get $o jobs] < 1} { die "--jobs takes a count" }
    variable out [dict get $o out]
    variable run [dict get $o out]/run
    variable doc [dict get $o doc]
    return $o
}

# the value of --at cload, in farads, as signoff prints it back
proc sweep::farads {pf} {
    return [format %.6g [expr {$pf * 1e-12}]]
}

# the point's name in values.csv and in signoff's lines: "CORNER cload=VALUE"
proc sweep::key {corner cload} {
    return [list $corner [format %.6g $cload]]
}

proc sweep::run_signoff {o} {
    variable config
    variable out
    variable run
    set cmd [list signoff sim $config [dict get $o bench] \
                 --corner [join [dict get $o corners] ,] \
                 --at cload=[join [lmap pf [dict get $o loads] {farads $pf}] ,] \
                 -j [dict get $o jobs] --out $run]
    set log $out/signoff-sim.log
    if {[dict get $o reuse]} {
        if {![file exists $log]} { die "--reuse: no $log" }
        set f [open $log]
        set first [gets $f]
        close $f
        if {![regexp {^# (.*)$} $first -> cmd]} { die "--reuse: $log does not start with its command" }
        # the points of the run read again: its bench, corners and loads
        if {![regexp {^signoff sim \S+ (\w+) --corner (\S+) --at cload=(\S+) } $cmd -> bench corners loads]} {
            die "--reuse: unread command in $log: $cmd"
        }
        dict set o bench $bench
        dict set o corners [split $corners ,]
        dict set o loads [lmap f [split $loads ,] {format %g [expr {$f * 1e12}]}]
        return [list $cmd $o]
    }
    file mkdir $out
    puts "sweep-load: $cmd"
    set f [open $log w]
    puts $f "# $cmd"
    puts $f "# started at [revision]"
    close $f
    # signoff exits 1 when a row is missed or a run fails: both are recorded below
    if {[catch {exec {*}$cmd >>& $log} msg opts]} {
        set code [lindex [dict get $opts -errorcode] end]
        if {[lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS" || $code != 1} {
            die "signoff sim did not run (exit $code); see $log"
        }
    }
    return [list $cmd $o]
}

# {corner cload} -> list of values, in the order of values.csv, for one row
proc sweep::row_values {row} {
    variable run
    set path $run/spec/values.csv
    if {![file exists $path]} { die "signoff left no $path" }
    set f [open $path]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        die "$path: unexpected header \"[lindex $lines 0]\""
    }
    set found [dict create]
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] name where value unit
        if {$name ne $row} continue
        if {![regexp {^(\S+) cload=(\S+)$} $where -> corner cload] || ![string is double -strict $value]} {
            die "$path: unread line \"$line\""
        }
        dict lappend found [key $corner $cload] $value
    }
    return $found
}

# {corner cload} -> {figures DICT} or {fault TEXT}: what signoff sim printed for each run
proc sweep::run_lines {bench} {
    variable out
    set f [open $out/signoff-sim.log]
    set text [read $f]
    close $f
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp "^[string map {. \\.} $bench] (\\S+) cload=(\\S+): (.*)\$" $line -> corner cload rest]} continue
        # "name=value, name=value" (a value is a number, none, or a spread a..b); a long list
        # ends in "and N more" (the model bench's settling figures come first)
        regsub { and \d+ more$} $rest {} rest
        set figures [dict create]
        foreach word [split [string map {", " \x01} $rest] \x01] {
            if {![regexp {^(\w+)=(\S+)$} $word -> name value]} {
                set figures ""
                break
            }
            dict set figures $name $value
        }
        if {$figures eq ""} {
            dict set found [key $corner $cload] [list fault $rest]
        } else {
            dict set found [key $corner $cload] [list figures $figures]
        }
    }
    return $found
}

# one figure as signoff printed it: a number, or "" (name=none, a..b spread, absent)
proc sweep::printed {figures name} {
    if {![dict exists $figures $name]} { return "" }
    set value [dict get $figures $name]
    return [expr {[string is double -strict $value] ? $value : ""}]
}

# what a failed run was, from signoff's words for it
proc sweep::kind {fault} {
    if {[regexp -nocase {settle: |refus|not within|expected .* within|already within} $fault]} {
        return "refused step"
    }
    if {[regexp -nocase {no line '|has no value|printed no} $fault]} { return "no figure" }
    if {[regexp -nocase {timed? ?out|time-out} $fault]} { return "time-out" }
    return "crash"
}

# the points: {corner cload} -> dict with t+ t- m+ m- err (numbers or "") and fault
proc sweep::collect {o} {
    set bench [dict get $o bench]
    set lines [run_lines $bench]
    if {$bench eq "settle"} {
        set rows [row_values settle]
    } else {
        set rows [row_values model_settle]
    }
    set points [dict create]
    set unread {}
    foreach corner [dict get $o corners] {
        foreach pf [dict get $o loads] {
            set k [key $corner [farads $pf]]
            set p [dict create t+ "" t- "" m+ "" m- "" err "" fault "" kind ""]
            set values [expr {[dict exists $rows $k] ? [dict get $rows $k] : {}}]
            if {![dict exists $lines $k]} {
                dict set p fault "signoff printed no line for this run"
                dict set p kind "no record"
                lappend unread "$corner $pf pF"
            } elseif {[lindex [dict get $lines $k] 0] eq "fault"} {
                dict set p fault [lindex [dict get $lines $k] 1]
                dict set p kind [kind [dict get $p fault]]
            } else {
                set figures [lindex [dict get $lines $k] 1]
                if {$bench eq "settle"} {
                    # values.csv keeps the printed order (+1 V, then -1 V) and drops a repeat
                    switch [llength $values] {
                        2 { dict set p t+ [lindex $values 0]; dict set p t- [lindex $values 1] }
                        1 {
                            if {[printed $figures settle_ns] ne ""} {
                                dict set p t+ [lindex $values 0]; dict set p t- [lindex $values 0]
                            }
                        }
                    }
                } else {
                    dict set p t+ [printed $figures settle_pos_ns]
                    dict set p t- [printed $figures settle_neg_ns]
                    dict set p m+ [printed $figures model_settle_pos_ns]
                    dict set p m- [printed $figures model_settle_neg_ns]
                    if {[llength $values] == 1} { dict set p err [lindex $values 0] }
                }
                if {[dict get $p t+] eq "" || [dict get $p t-] eq ""} {
                    dict set p fault "the run ended, and signoff read no settling time of each step ($figures)"
                    dict set p kind "no figure"
                }
            }
            dict set points [list $corner $pf] $p
        }
    }
    return [list $points $unread]
}

# the worse of the two steps, or "" when either is missing
proc sweep::worst {p a b} {
    set x [dict get $p $a]
    set y [dict get $p $b]
    if {$x eq "" || $y eq ""} { return "" }
    return [expr {max($x, $y)}]
}

proc sweep::held {p} {
    variable limit_ns
    set w [worst $p t+ t-]
    return [expr {$w ne "" && $w <= $limit_ns}]
}

proc sweep::ns {x} {
    return [expr {$x eq "" ? "" : [format %.1f $x]}]
}

# a transistor or model figure for the table: the number, marked when over the limit
proc sweep::cell {p which} {
    variable limit_ns
    set x [dict get $p $which]
    if {$x eq ""} {
        return [expr {[dict get $p fault] ne "" && [string index $which 0] eq "t" ? "**[dict get $p kind]**" : "none"}]
    }
    return [expr {$x > $limit_ns ? "**[ns $x] (over 40 ns)**" : [ns $x]}]
}

proc sweep::netlists {} {
    variable run
    variable drawn
    set extracted {}
    set schematic {}
    foreach path [lsort [glob -nocomplain -directory $run/netlists *.spice]] {
        set name [file rootname [file tail $path]]
        if {[regsub {\.schematic$} $name "" name]} {
            lappend schematic $name
        } else {
            lappend extracted $name
        }
    }
    foreach cell $drawn {
        if {$cell ni $extracted} {
            die "$run/netlists holds no extracted $cell (draw it with make layout)"
        }
    }
    return [list $extracted $schematic]
}

proc sweep::revision {} {
    if {[catch {exec git rev-parse --short HEAD} head]} { return "no git commit" }
    set changed {}
    catch {
        foreach line [split [exec git status --porcelain -- spice benches layout meas model signoff] \n] {
            if {$line ne ""} { lappend changed [string range $line 3 end] }
        }
    }
    if {[llength $changed]} {
        return "commit $head, with uncommitted changes in [join $changed {, }]"
    }
    return "commit $head"
}

# the revision recorded when the run started ("" if none)
proc sweep::started {} {
    variable out
    set f [open $out/signoff-sim.log]
    gets $f
    set line [gets $f]
    close $f
    return [expr {[regexp {^# started at (.*)$} $line -> words] ? $words : ""}]
}

proc sweep::write_doc {o cmd points} {
    variable limit_ns
    variable err_limit_pct
    set bench [dict get $o bench]
    set corners [dict get $o corners]
    set loads [dict get $o loads]
    lassign [netlists] extracted schematic

    # the application limit: every load up to it holds 40 ns at every corner, both steps
    set limit ""
    set breaks [dict create]
    foreach pf $loads {
        set all 1
        foreach corner $corners {
            set p [dict get $points [list $corner $pf]]
            if {![held $p]} {
                set all 0
                if {![dict exists $breaks $corner]} { dict set breaks $corner $pf }
            }
        }
        if {$all && [dict size $breaks] == 0} { set limit $pf }
    }

    set d {}
    lappend d "<!-- Generated by scripts/sweep_load.tcl (make sweep-load); do not edit: rerun make sweep-load. -->"
    lappend d "# Load sweep: settling against the next stage's sampling capacitance"
    lappend d ""
    lappend d "Generated by `scripts/sweep_load.tcl` (`make sweep-load`) from one run of"
    lappend d "`[join $cmd { }]`"
    # a run read again (--reuse) is named by the revision it ran at
    set then [started]
    set now [expr {[dict get $o reuse] && $then ne "" ? $then : [revision]}]
    if {$then eq "" || $then eq $now} {
        lappend d "at $now. Netlist: the **extracted** core"
    } else {
        lappend d "started at $then and read at $now (the tree changed during the run). Netlist: the **extracted** core"
    }
    lappend d "([join $extracted {, }], drawn by `make layout`, capacitance extracted by signoff), with"
    lappend d "[join $schematic {, }] from their schematics, as the run's netlists folder lists them."
    lappend d "Not a sign-off: the rows are"
    lappend d "judged by `signoff run`."
    lappend d ""
    lappend d "The load is {cload}, the next stage's sampling capacitor on each output behind its"
    lappend d "switches (benches/next_stage.inc); the specification's load is 1 pF. Each point is the"
    lappend d "1 V step 0 -> +1 V and 0 -> -1 V of the settle bench's circuit, settled to 1 mV, from the"
    lappend d "bench phi2 edge; the limit is 40 ns."
    if {$bench eq "model"} {
        lappend d "Transistors and model come from the same run of the model bench at each point"
        lappend d "(`model.settle_pos_ns`, `settle_neg_ns`, `model_settle_pos_ns`, `model_settle_neg_ns`"
        lappend d "as signoff printed them, 5 digits; `settle_err_pct` from the run's spec/values.csv,"
        lappend d "row model_settle, limit $err_limit_pct %)."
    } else {
        lappend d "Transistors only: this sweep ran the settle bench (`settle.settle_ns`, +1 V step first,"
        lappend d "from the run's spec/values.csv, row settle); no model bench was in the configuration,"
        lappend d "so the model columns read none."
    }
    lappend d ""

    lappend d "## Result"
    lappend d ""
    set max [lindex $loads end]
    if {$limit eq ""} {
        lappend d "Largest load that keeps 40 ns at every corner: none of the loads swept (the smallest, [lindex $loads 0] pF, already misses)."
    } else {
        lappend d "Largest load that keeps 40 ns at every corner: $limit pF (transistors, extracted core, both steps; loads swept [lindex $loads 0]-$max pF)."
        set slowest ""
        foreach corner $corners {
            set w [worst [dict get $points [list $corner $limit]] t+ t-]
            if {$slowest eq "" || $w > [lindex $slowest 1]} { set slowest [list $corner $w] }
        }
        lappend d ""
        lappend d "At $limit pF the slowest corner is [lindex $slowest 0], [ns [lindex $slowest 1]] ns: [format %.1f [expr {$limit_ns - [lindex $slowest 1]}]] ns inside the limit. No load between $limit pF and the next one swept was run."
    }
    if {[dict size $breaks]} {
        set first [lindex [lsort -real [dict values $breaks]] 0]
        set at {}
        foreach corner $corners {
            if {[dict exists $breaks $corner] && [dict get $breaks $corner] == $first} {
                set p [dict get $points [list $corner $first]]
                set w [worst $p t+ t-]
                lappend at "$corner ([expr {$w eq "" ? [dict get $p kind] : "[ns $w] ns"}])"
            }
        }
        lappend d ""
        lappend d "40 ns breaks first at $first pF, at [join $at {, }]."
    } else {
        lappend d ""
        lappend d "40 ns holds at every load swept, up to $max pF."
    }
    if {$bench eq "model"} {
        set over {}
        set count 0
        foreach pf $loads {
            foreach corner $corners {
                set err [dict get [dict get $points [list $corner $pf]] err]
                if {$err eq ""} continue
                incr count
                if {$err > $err_limit_pct} { lappend over "$pf pF $corner [format %.1f $err] %" }
            }
        }
        lappend d ""
        if {[llength $over]} {
            lappend d "The model against the transistors (settle_err_pct, row model_settle, at most $err_limit_pct %):"
            lappend d "over the limit at [llength $over] of $count points: [join $over {, }]."
        } else {
            lappend d "The model against the transistors (settle_err_pct, row model_settle, at most $err_limit_pct %):"
            lappend d "within the limit at all $count points."
        }
    }
    lappend d ""
    lappend d "| corner | largest load within 40 ns | first load that misses | its figure (worse step) |"
    lappend d "|---|---|---|---|"
    foreach corner $corners {
        if {[dict exists $breaks $corner]} {
            set b [dict get $breaks $corner]
            set below [lmap pf $loads {expr {$pf < $b ? $pf : [continue]}}]
            set p [dict get $points [list $corner $b]]
            set w [worst $p t+ t-]
            set fig [expr {$w eq "" ? [dict get $p kind] : "[ns $w] ns"}]
            set after [lmap pf $loads {expr {$pf > $b && [held [dict get $points [list $corner $pf]]] ? $pf : [continue]}}]
            if {[llength $after]} { append fig "; within 40 ns again at [join $after {, }] pF" }
            lappend d "| $corner | [expr {[llength $below] ? "[lindex $below end] pF" : "none"}] | $b pF | $fig |"
        } else {
            lappend d "| $corner | $max pF (all) | none | |"
        }
    }
    lappend d ""

    lappend d "## Worse step at each point (ns)"
    lappend d ""
    lappend d "Transistors, then the model after the slash; bold where 40 ns is missed or the run failed."
    lappend d ""
    lappend d "| load (pF) | [join $corners { | }] |"
    lappend d "|---[string repeat |--- [llength $corners]]|"
    foreach pf $loads {
        set cells {}
        foreach corner $corners {
            set p [dict get $points [list $corner $pf]]
            set t [worst $p t+ t-]
            set m [worst $p m+ m-]
            if {$t eq ""} {
                set text "**[dict get $p kind]**"
            } elseif {$t > $limit_ns} {
                set text "**[ns $t]**"
            } else {
                set text [ns $t]
            }
            if {$bench eq "model"} { append text " / [expr {$m eq "" ? "none" : [ns $m]}]" }
            lappend cells $text
        }
        lappend d "| $pf | [join $cells { | }] |"
    }
    lappend d ""

    lappend d "## Every figure"
    lappend d ""
    lappend d "| load (pF) | corner | transistors +1 V (ns) | transistors -1 V (ns) | model +1 V (ns) | model -1 V (ns) | settle_err_pct | run |"
    lappend d "|---|---|---|---|---|---|---|---|"
    set notes {}
    foreach pf $loads {
        foreach corner $corners {
            set p [dict get $points [list $corner $pf]]
            set err [dict get $p err]
            if {$err ne ""} {
                set err [expr {$err > $err_limit_pct ? "**[format %.1f $err] (over $err_limit_pct %)**" : [format %.1f $err]}]
            } else {
                set err none
            }
            set run "spec/$bench/${corner}_cload_[farads $pf]"
            if {[dict get $p fault] ne ""} {
                lappend notes "- $pf pF, $corner, [dict get $p kind]: [string map {| \\|} [dict get $p fault]]"
                append run " (note [llength $notes])"
            }
            lappend d "| $pf | $corner | [cell $p t+] | [cell $p t-] | [cell $p m+] | [cell $p m-] | $err | $run |"
        }
    }
    lappend d ""
    lappend d "## Failed runs"
    lappend d ""
    if {[llength $notes]} {
        lappend d "Signoff's words for each run that gave no settling time (refused step, no figure, crash):"
        lappend d ""
        foreach n $notes { lappend d $n }
    } else {
        lappend d "None: every run gave a settling time for both steps."
    }
    lappend d ""
    lappend d {![settling time against load](sweep-load.png)}
    lappend d ""

    variable doc
    file mkdir $doc
    set f [open $doc/sweep-load.md w]
    puts -nonewline $f [join $d \n]
    close $f
    return [list $limit $breaks]
}

# the plot's data for scripts/sweep_load_plot.py: one line a point and source
proc sweep::write_points {o points} {
    variable out
    set f [open $out/points.csv w]
    puts $f "corner,cload_pf,source,settle_ns,status"
    foreach corner [dict get $o corners] {
        foreach pf [dict get $o loads] {
            set p [dict get $points [list $corner $pf]]
            foreach {source a b} {transistors t+ t- model m+ m-} {
                if {$source eq "model" && [dict get $o bench] ne "model"} continue
                set w [worst $p $a $b]
                if {$w ne ""} {
                    puts $f "$corner,$pf,$source,$w,[expr {$w > $::sweep::limit_ns ? "over" : "met"}]"
                } else {
                    puts $f "$corner,$pf,$source,,[dict get $p kind]"
                }
            }
        }
    }
    close $f
    return $out/points.csv
}

set o [sweep::options $argv]
lassign [sweep::run_signoff $o] cmd o
lassign [sweep::collect $o] points unread
lassign [sweep::write_doc $o $cmd $points] limit breaks
set csv [sweep::write_points $o $points]
if {[catch {exec python3 scripts/sweep_load_plot.py $csv $sweep::doc/sweep-load.png [dict get $o bench] >@ stdout 2>@ stderr} msg]} {
    sweep::die "the plot failed: $msg"
}
puts "sweep-load: $sweep::doc/sweep-load.md and $sweep::doc/sweep-load.png written; largest load within 40 ns at every corner: [expr {$limit eq "" ? "none" : "$limit pF"}]"
if {[llength $unread]} {
    sweep::die "signoff's output has no record of [join $unread {, }]; see $sweep::out/signoff-sim.log"
}
