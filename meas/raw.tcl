# raw.tcl - reader for ngspice ASCII raw files (set filetype=ascii; write NAME.raw ...).
#
# Format read (as written by ngspice-45):
#   Title: ...            Date: ...            Command: ...   (Command optional)
#   Plotname: ...         Flags: real|complex  No. Variables: N   No. Points: M
#   Variables:            then N lines "<tab>index<tab>name<tab>type [extra]"
#   Values:               then M points, each "index<tab>value" followed by N-1
#                         lines of one value; complex values are "re,im".
# Several plots may follow one another in one file (op, then tran, ...).
# Anything else (an unknown or missing header line, a short or garbled Values
# section, a last line without its line end, a binary file) is a Tcl error
# naming the file and line.

namespace eval raw {
    namespace export read plot vec
    # Header keys that ngspice writes; those in 'required' must be present.
    variable known {Title Date Command Plotname Flags {No. Variables} {No. Points}
        Dimensions Option}
    variable required {Title Date Plotname Flags {No. Variables} {No. Points}}
    # A real number as ngspice prints it (no nan, inf, hex).
    variable numre {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$}
}

# raw::Fail path lineno msg -- raise a reader error naming the file and line.
proc raw::Fail {path lineno msg} {
    if {$lineno > 0} {
        return -code error -errorcode {RAW PARSE} "raw file $path, line $lineno: $msg"
    }
    return -code error -errorcode {RAW PARSE} "raw file $path: $msg"
}

# raw::Num path lineno s -- check that s is one finite real number; return it.
proc raw::Num {path lineno s} {
    variable numre
    if {![regexp $numre $s]} {
        Fail $path $lineno "not a number: \"$s\""
    }
    return $s
}

# raw::read path -- parse every plot of an ASCII raw file.
# Returns a list of plots; each plot is a dict
#   name  <Plotname>   flags <real|complex>   vars {names in file order}
#   data  {name -> list of values}   (complex values are 2-element lists {re im})
proc raw::read {path} {
    variable known
    variable required
    if {![file exists $path]} {
        return -code error -errorcode {RAW MISSING} "raw file $path: no such file"
    }
    if {![file readable $path] || [file isdirectory $path]} {
        return -code error -errorcode {RAW MISSING} "raw file $path: not a readable file"
    }
    set f [open $path r]
    fconfigure $f -translation auto
    set text [::read $f]
    close $f
    # ngspice ends every line; a file cut while written may end inside a number
    # that still reads as one ("1.25e-03" cut to "1.25")
    if {$text ne "" && [string index $text end] ne "\n"} {
        Fail $path 0 "truncated: the last line has no line end"
    }
    set lines [split $text \n]
    set n [llength $lines]
    set i 0
    set plots {}
    while 1 {
        # skip blank lines between plots
        while {$i < $n && [string trim [lindex $lines $i]] eq ""} { incr i }
        if {$i >= $n} break
        # ---- header ----
        set hdr [dict create]
        while 1 {
            if {$i >= $n} {
                Fail $path 0 "truncated: end of file inside a header (no Variables: line)"
            }
            set line [lindex $lines $i]
            incr i
            if {[string trim $line] eq ""} continue
            if {[string match Variables:* $line]} break
            if {[string match Binary:* $line]} {
                Fail $path $i "binary raw file; write it with set filetype=ascii"
            }
            if {![regexp {^([A-Za-z. ]+):\s*(.*)$} $line -> key value]} {
                Fail $path $i "not a header line: \"$line\""
            }
            if {$key ni $known} {
                Fail $path $i "unknown header line: \"$line\""
            }
            if {[dict exists $hdr $key]} {
                Fail $path $i "header line given twice: \"$key\""
            }
            dict set hdr $key [string trim $value]
        }
        set vline $i
        foreach key $required {
            if {![dict exists $hdr $key]} {
                Fail $path $vline "missing header line \"$key:\" before Variables:"
            }
        }
        set name [dict get $hdr Plotname]
        set flags [lindex [dict get $hdr Flags] 0]
        if {$flags ni {real complex}} {
            Fail $path $vline "Flags must be real or complex, got \"[dict get $hdr Flags]\""
        }
        foreach key {{No. Variables} {No. Points}} {
            set v [dict get $hdr $key]
            if {![string is digit -strict $v]} {
                Fail $path $vline "\"$key:\" is not a count: \"$v\""
            }
        }
        set nvars [scan [dict get $hdr {No. Variables}] %d]
        set npts [scan [dict get $hdr {No. Points}] %d]
        if {$nvars < 1} { Fail $path $vline "No. Variables is zero" }
        # ---- variables ----
        set vars {}
        set seen [dict create]
        for {set k 0} {$k < $nvars} {incr k} {
            if {$i >= $n} {
                Fail $path 0 "truncated: $k of $nvars variables listed"
            }
            set line [lindex $lines $i]
            incr i
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] < 3 || [lindex $fields 0] ne $k} {
                Fail $path $i "expected variable $k as \"index name type\", got \"$line\""
            }
            set vname [lindex $fields 1]
            if {[dict exists $seen [string tolower $vname]]} {
                Fail $path $i "vector \"$vname\" listed twice"
            }
            dict set seen [string tolower $vname] 1
            lappend vars $vname
        }
        while {$i < $n && [string trim [lindex $lines $i]] eq ""} { incr i }
        if {$i >= $n} {
            Fail $path 0 "truncated: no Values: line after the variables"
        }
        set line [lindex $lines $i]
        incr i
        if {[string trim $line] ne "Values:"} {
            Fail $path $i "expected \"Values:\", got \"$line\""
        }
        # ---- values ----
        set cols [lrepeat $nvars {}]
        for {set p 0} {$p < $npts} {incr p} {
            for {set k 0} {$k < $nvars} {incr k} {
                while {$i < $n && [string trim [lindex $lines $i]] eq ""} { incr i }
                if {$i >= $n} {
                    Fail $path 0 "truncated: plot \"$name\" ends at point $p value $k of\
                        $npts points x $nvars values"
                }
                set line [lindex $lines $i]
                incr i
                set fields [regexp -all -inline {\S+} $line]
                if {$k == 0} {
                    if {[llength $fields] != 2 || [lindex $fields 0] ne $p} {
                        Fail $path $i "expected point $p as \"index value\", got \"$line\""
                    }
                    set s [lindex $fields 1]
                } else {
                    if {[llength $fields] != 1} {
                        Fail $path $i "expected one value (point $p, variable $k), got \"$line\""
                    }
                    set s [lindex $fields 0]
                }
                if {$flags eq "complex"} {
                    set parts [split $s ,]
                    if {[llength $parts] != 2} {
                        Fail $path $i "expected a complex value re,im, got \"$s\""
                    }
                    set val [list [Num $path $i [lindex $parts 0]] [Num $path $i [lindex $parts 1]]]
                } else {
                    set val [Num $path $i $s]
                }
                lset cols $k end+1 $val
            }
        }
        # the next non-blank line must start a new plot (or the file ends)
        set j $i
        while {$j < $n && [string trim [lindex $lines $j]] eq ""} { incr j }
        if {$j < $n && ![string match Title:* [lindex $lines $j]]} {
            Fail $path [expr {$j + 1}] "more values than the $npts points of plot\
                \"$name\" (or a garbled line): \"[lindex $lines $j]\""
        }
        set data [dict create]
        foreach vname $vars col $cols {
            dict set data $vname $col
        }
        lappend plots [dict create name $name flags $flags vars $vars data $data]
    }
    if {[llength $plots] == 0} {
        Fail $path 0 "empty file: no plot found"
    }
    return $plots
}

# raw::plot plots pattern -- the last plot whose Plotname matches the glob
# pattern (case-insensitive), e.g. "Transient*". Error if none matches.
proc raw::plot {plots pattern} {
    set found {}
    set names {}
    foreach p $plots {
        lappend names [dict get $p name]
        if {[string match -nocase $pattern [dict get $p name]]} {
            set found $p
        }
    }
    if {$found eq ""} {
        return -code error -errorcode {RAW NOPLOT} \
            "no plot matches \"$pattern\" (plots: [join $names {, }])"
    }
    return $found
}

# raw::vec plot name -- the list of values of vector name (matched without
# regard to case). Error if the plot has no such vector.
proc raw::vec {plot name} {
    foreach v [dict get $plot vars] {
        if {[string equal -nocase $v $name]} {
            return [dict get $plot data $v]
        }
    }
    return -code error -errorcode {RAW NOVEC} \
        "plot \"[dict get $plot name]\" has no vector \"$name\"\
        (vectors: [join [dict get $plot vars] {, }])"
}
