# all.tcl - runs every tests/*.test with tcltest in this interpreter, prints a
# summary and exits 1 if any test failed that tests/known_misses.txt does not
# list (or a test file could not be run), else 0.
#
#   tclsh tests/all.tcl ?tcltest options?      e.g. -match settle-* -verbose bpe
#
# known_misses.txt names tests that fail because a measurement is wrong and is
# not fixed yet, one per line: "NAME  reason". They still run; each is reported
# as "listed miss: NAME (passes now|still fails|not run)" and does not fail
# the suite. Blank lines and lines starting with # are ignored.

package require tcltest 2.5

namespace eval suite {
    variable dir [file dirname [file normalize [info script]]]
    variable misses [dict create]   ;# name -> reason
    variable outcome [dict create]  ;# name -> passed | failed | skipped
    variable fileErrors {}
}

# suite::ReadMisses path -- the listed misses; a malformed line is an error.
proc suite::ReadMisses {path} {
    variable misses
    set f [open $path]
    set n 0
    foreach line [split [read $f] \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            close $f
            error "$path, line $n: expected \"TEST-NAME reason\", got \"$line\""
        }
        dict set misses $name $reason
    }
    close $f
}

# Every test is run through this wrapper, which notes its outcome from the
# tcltest counters and leaves the rest to tcltest's own [test].
rename ::tcltest::test ::tcltest::TestUnwrapped
proc ::tcltest::test {name args} {
    variable numTests
    set passed $numTests(Passed)
    set failed $numTests(Failed)
    set code [catch {uplevel 1 [list ::tcltest::TestUnwrapped $name {*}$args]} res opts]
    if {$numTests(Failed) > $failed} {
        dict set ::suite::outcome $name failed
    } elseif {$numTests(Passed) > $passed} {
        if {![dict exists $::suite::outcome $name]} { dict set ::suite::outcome $name passed }
    } elseif {![dict exists $::suite::outcome $name]} {
        dict set ::suite::outcome $name skipped
    }
    return -options $opts $res
}

if {[catch {
    tcltest::configure -testdir $suite::dir {*}$argv
    suite::ReadMisses [file join $suite::dir known_misses.txt]
} msg]} {
    puts stderr "all.tcl: $msg"
    exit 1
}
set tcltest::testSingleFile false

set files {}
foreach f [lsort [glob -nocomplain -directory $suite::dir *.test]] {
    set tail [file tail $f]
    set keep 0
    foreach p [tcltest::matchFiles] { if {[string match $p $tail]} { set keep 1 } }
    foreach p [tcltest::skipFiles] { if {[string match $p $tail]} { set keep 0 } }
    if {$keep} { lappend files $f }
}
if {[llength $files] == 0} {
    puts stderr "all.tcl: no test file matches"
    exit 1
}
set t0 [clock milliseconds]
foreach f $files {
    puts [tcltest::outputChannel] [file tail $f]
    incr tcltest::numTestFiles
    if {[catch {uplevel #0 [list source -encoding utf-8 $f]} msg]} {
        puts [tcltest::outputChannel] "test file error: [file tail $f]: $msg"
        lappend suite::fileErrors [file tail $f]
    }
}
# tcltest's own totals (they count a listed miss that fails as failed)
tcltest::cleanupTests 1
if {[info exists ::meas_tmp]} { file delete -force $::meas_tmp }

set counts [dict create passed 0 failed 0 skipped 0 listed 0]
set unlisted {}
dict for {name result} $suite::outcome {
    if {[dict exists $suite::misses $name]} {
        dict incr counts listed
        continue
    }
    dict incr counts $result
    if {$result eq "failed"} { lappend unlisted $name }
}
dict for {name reason} $suite::misses {
    if {![dict exists $suite::outcome $name]} {
        set state "not run"
    } else {
        set state [dict get {passed "passes now" failed "still fails" skipped "not run"} \
                       [dict get $suite::outcome $name]]
    }
    puts "listed miss: $name ($state) - $reason"
}
puts [format "summary: %d tests: %d passed, %d failed, %d skipped, %d listed misses; %d file errors; %.1f s" \
    [dict size $suite::outcome] [dict get $counts passed] [dict get $counts failed] \
    [dict get $counts skipped] [dict get $counts listed] [llength $suite::fileErrors] \
    [expr {([clock milliseconds] - $t0) / 1000.0}]]
if {[llength $unlisted] || [llength $suite::fileErrors]} {
    if {[llength $unlisted]} { puts "failed: [join $unlisted { }]" }
    if {[llength $suite::fileErrors]} { puts "test files with errors: [join $suite::fileErrors { }]" }
    puts "FAILED"
    exit 1
}
puts "OK"
exit 0
