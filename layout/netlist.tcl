# netlist.tcl - the netlist reader of layout/ncff_ota.tcl and layout/caparray.tcl:
# read_netlist PATH returns a dict, instance name (lower case) -> {nodes model params},
# and sets ::ports to the .subckt line's order. Continuation lines (+) are joined.

proc read_netlist {path} {
    # instance name -> {nodes model params}; also ::ports, the .subckt line's order
    set f [open $path]; set text [read $f]; close $f
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else { lappend lines $line }
    }
    set devs [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} { set ::ports [lrange $words 2 end]; continue }
        if {![string match x* $first]} continue
        set nodes {}; set params [dict create]
        foreach w [lrange $words 1 end] {
            if {[regexp {^(\w+)=(.*)$} $w -> k v]} { dict set params [string tolower $k] $v } \
            else { lappend nodes $w }
        }
        dict set devs $first [dict create nodes [lrange $nodes 0 end-1] \
            model [lindex $nodes end] params $params]
    }
    return $devs
}
