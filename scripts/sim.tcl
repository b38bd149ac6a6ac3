# sim.tcl - make sim, make pex: one bench at one condition of the specification's ranges,
# through `signoff sim` on a one-corner configuration written into build/sim/.
#
#   tclsh scripts/sim.tcl BENCH PROCESS TEMP VDD RC ?schematic|extracted? ?CONFIG? ?SAMPLES? ?JOBS?
#
# The configuration, build/sim/CORNER.toml (CORNER = PROCESS_TEMP_VDD_RC), includes the one
# in signoff/ that holds the [[bench]] (signoff/gainstage.toml, else the one other file that
# does, or CONFIG) and adds the condition as a [[corner]] with the lock's parameters. signoff
# assembles the deck and judges the rows; this script prints the command and passes on its
# output and exit status. RC empty: the process's own passives. SAMPLES empty: the rows'
# own mismatch samples (0: the nominal device only).

package require Tcl 8.6

namespace eval sim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable processes {tt ss ff sf fs}
    variable own_rc {tt nom ss high ff low sf nom fs nom}
    # the specification's ranges
    variable temp_range {0 110}
    variable vdd_range {1.62 1.98}
    variable lock signoff/gainstage.limits.toml
}

proc sim::refuse {msg} {
    return -code error -errorcode {SIM REFUSED} $msg
}

proc sim::number {what text range} {
    if {![string is double -strict $text]} { refuse "$what='$text' is not a number" }
    lassign $range lo hi
    if {$text < $lo || $text > $hi} {
        refuse "$what=$text is outside the specification's range, $lo to $hi"
    }
    return [format %g $text]
}

# {name process temp vdd rc} of a condition, its values checked
proc sim::condition {process temp vdd rc} {
    variable processes
    variable own_rc
    variable temp_range
    variable vdd_range
    if {$process ni $processes} { refuse "CORNER='$process' is none of $processes" }
    if {$rc eq ""} { set rc [dict get $own_rc $process] }
    if {$rc ni {low nom high}} { refuse "RC='$rc' is none of low nom high (R and MIM C move together)" }
    set temp [number TEMP $temp $temp_range]
    set vdd [number VDD $vdd $vdd_range]
    return [list ${process}_${temp}_${vdd}_$rc $process $temp $vdd $rc]
}

proc sim::slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# the lock's corner parameters (cload, vcm, fclk), as its typical corner writes them
proc sim::lock_params {} {
    variable root
    variable lock
    set text [slurp [file join $root $lock]]
    if {![regexp {name = "tt"\n[^\[]*?\n(params = \{[^\n]*\})} $text -> params]} {
        refuse "$lock has no typical corner with params"
    }
    return $params
}

# the configuration in signoff/ that holds [[bench]] BENCH
proc sim::config_of {bench {config ""}} {
    variable root
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $bench]} { refuse "BENCH='$bench' is not a bench name" }
    set pattern "\\\[\\\[bench\\\]\\\]\\s*\\n(?:\\s*#\[^\\n\]*\\n)*\\s*name\\s*=\\s*\"$bench\""
    if {$config ne ""} {
        if {![file isfile [file join $root $config]]} { refuse "CONFIG='$config' is no file" }
        if {![regexp $pattern [slurp [file join $root $config]]]} { refuse "$config has no \[\[bench\]\] $bench" }
        return $config
    }
    set holders {}
    foreach path [lsort [glob -nocomplain -directory [file join $root signoff] *.toml]] {
        if {[string match *.limits.toml $path]} continue
        if {[regexp $pattern [slurp $path]]} { lappend holders signoff/[file tail $path] }
    }
    if {"signoff/gainstage.toml" in $holders} { return signoff/gainstage.toml }
    if {[llength $holders] == 1} { return [lindex $holders 0] }
    if {[llength $holders] == 0} { refuse "no configuration in signoff/ has a \[\[bench\]\] $bench" }
    refuse "\[\[bench\]\] $bench is in [join $holders { and }]: name one with CONFIG="
}

# the text of a [[corner]] for a condition
proc sim::corner_text {cond} {
    lassign $cond name process temp vdd rc
    set lines [list {[[corner]]} "name = \"$name\"" "process = \"$process\"" "vdd = $vdd" "temp = $temp"]
    if {$rc ne "nom"} { lappend lines "res = \"$rc\"" "cap = \"$rc\"" }
    lappend lines [lock_params]
    return [join $lines \n]
}

proc sim::write {path text} {
    variable root
    file mkdir [file dirname [file join $root $path]]
    set f [open [file join $root $path] w]
    puts -nonewline $f $text
    close $f
}

# a configuration that includes BASE and adds the conditions' corners; HEAD its first comment
proc sim::write_config {path base conds head} {
    set text "# $head; not committed\n"
    append text "include = \"$base\"\n"
    foreach cond $conds { append text "\n[corner_text $cond]\n" }
    write $path $text
}

proc sim::main {argv} {
    variable root
    lassign $argv bench process temp vdd rc netlist config samples jobs
    if {$netlist eq ""} { set netlist schematic }
    if {$netlist ni {schematic extracted}} { refuse "the netlist '$netlist' is neither schematic nor extracted" }
    if {$jobs eq ""} { set jobs 1 }
    set cond [condition $process $temp $vdd $rc]
    set corner [lindex $cond 0]
    set base [config_of $bench $config]
    set path build/sim/$corner.toml
    if {$base ne "signoff/gainstage.toml"} {
        set path build/sim/${corner}_[file rootname [file tail $base]].toml
    }
    write_config $path $base [list $cond] "$base at one more condition, written by scripts/sim.tcl"
    set out build/sim/${bench}_$corner[expr {$netlist eq "extracted" ? "_ext" : ""}]
    set command [list signoff sim $path $bench --corner $corner --out $out -j $jobs]
    if {$netlist eq "schematic"} { lappend command --schematic }
    if {$samples ne ""} { lappend command --samples $samples }
    puts "make sim: [join $command]"
    cd $root
    if {[catch {exec {*}$command >@ stdout 2>@ stderr} msg opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} { exit [lindex $code 2] }
        puts stderr "make sim: $msg"
        exit 1
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {sim::main $::argv} msg opts]} {
        puts stderr "make sim: $msg"
        exit 1
    }
}
