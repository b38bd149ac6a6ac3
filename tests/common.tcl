# common.tcl - set-up shared by the tests/*.test files: loads tcltest and the
# measurement library, and gives helpers to read the cases of tests/cases/,
# compare numbers and run meas/measure.tcl as the benches do.
# Each .test file sources it, so a file also runs alone: tclsh tests/settle.test

package require tcltest 2.5
namespace import -force ::tcltest::*

if {![info exists ::meas_root]} {
    set ::meas_root [file dirname [file dirname [file normalize [info script]]]]
    foreach f {raw wave settle gain doublet clock cm} {
        source [file join $::meas_root meas $f.tcl]
    }
    # scratch files go to a folder of their own under the system's temporary
    # folder, never into the source tree
    close [file tempfile probe]
    file delete $probe
    set ::meas_tmp [file join [file dirname $probe] meas-tests-[pid]]
    file mkdir $::meas_tmp
    tcltest::configure -tmpdir $::meas_tmp
    # run alone, a test file removes the folder when it ends; tests/all.tcl
    # removes it after the last file
    proc ::tcltest::cleanupTestsHook {} {
        if {$::tcltest::testSingleFile} { file delete -force $::meas_tmp }
    }
}

# case name -- the path of a file in tests/cases/.
proc case {name} {
    return [file join $::meas_root tests cases $name]
}

# plot name -- the last transient plot of a case file (read once, then cached).
proc plot {name} {
    if {![info exists ::plot_cache($name)]} {
        set ::plot_cache($name) [raw::plot [raw::read [case $name]] Transient*]
    }
    return $::plot_cache($name)
}

# vec name v -- a vector of a case file; "p-n" gives the difference of two.
proc vec {name v} {
    set p [plot $name]
    if {[regexp {^(.+\))-(.+)$} $v -> a b]} {
        return [wave::diff [raw::vec $p $a] [raw::vec $p $b]]
    }
    return [raw::vec $p $v]
}

# near x want tol -- "ok" when |x - want| <= tol, else a line showing x.
proc near {x want tol} {
    if {[string is double -strict $x] && abs($x - $want) <= $tol} { return ok }
    return "$x is not within $tol of $want"
}

# measure args -- run meas/measure.tcl with args in a child tclsh; returns the
# list {exit-status stdout stderr} (stdout and stderr without a final newline).
proc measure {args} {
    set out [file join $::meas_tmp measure.[pid].out]
    set err [file join $::meas_tmp measure.[pid].err]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::meas_root meas measure.tcl] \
                    {*}$args > $out 2> $err} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { return -options $opts $msg }
        set code [lindex $ec 2]
    }
    set r [list $code]
    foreach f [list $out $err] {
        set c [open $f]
        lappend r [string trimright [read $c] \n]
        close $c
        file delete $f
    }
    return $r
}

# edge -- the clock edge (s) of the generated settling cases.
set ::edge 10e-9
