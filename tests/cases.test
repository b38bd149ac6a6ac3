# cases.test - the generated files in tests/cases/ are what make_cases.tcl writes.

source [file join [file dirname [file normalize [info script]]] common.tcl]

test cases-1.1 {make_cases.tcl rewrites every generated case byte for byte} -body {
    set dir [makeDirectory cases-regen]
    exec [info nameofexecutable] [case make_cases.tcl] $dir
    set r {}
    foreach f [lsort [glob -directory $dir -tails *]] {
        set a [open [file join $dir $f] rb]
        set b [open [case $f] rb]
        if {[read $a] ne [read $b]} { lappend r "$f differs" }
        close $a
        close $b
    }
    # every raw file in tests/cases/ is generated, or written by ngspice
    foreach f [lsort [glob -directory [case {}] -tails *.raw]] {
        if {$f ne "rc_ngspice.raw" && ![file exists [file join $dir $f]]} {
            lappend r "$f is not generated"
        }
    }
    removeDirectory cases-regen
    set r
} -result {}

test cases-1.2 {every case file stays commit-sized (under 50 kB)} -body {
    set r {}
    foreach f [glob -directory [case {}] *] {
        if {[file size $f] >= 50000} { lappend r [file tail $f] }
    }
    set r
} -result {}

cleanupTests
