# switch_lib.tcl - what layout/stage_switches.tcl and layout/top_switches.tcl share: the
# netlist reader, the named numbers and the procedures that draw a tgate's two devices
# from the kit's generators and wire them. Sourced by those scripts after they set CELL
# (the cell drawn, also the file name of its netlist in spice/ and the prefix of each
# generated device's cell).

# ---------------------------------------------------------------- sizes from the netlist
# SIZE(instance,key) of every x line's key=value, PORTS the .subckt line's order
proc read_netlist {path} {
    global SIZE PORTS
    set f [open $path]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$::CELL\\s+(.*)\$" $line -> ports]} {
            set PORTS [string tolower $ports]
        }
        if {![regexp -nocase {^x\S+} $line]} continue
        set inst [string tolower [lindex $line 0]]
        foreach word [lrange $line 1 end] {
            if {[regexp {^(\w+)=([0-9.eE+-]+)$} $word -> key value]} {
                set SIZE($inst,[string tolower $key]) $value
            }
        }
    }
}

proc size {inst key} {
    global SIZE
    if {![info exists SIZE($inst,$key)]} {
        error "$::CELL.tcl: no $key= on instance $inst in spice/$::CELL.spice"
    }
    return $SIZE($inst,$key)
}

proc size {inst key} {
    global SIZE
    if {![info exists SIZE($inst,$key)]} {
        error "$::CELL.tcl: no $key= on instance $inst in spice/$::CELL.spice"
    }
    return $SIZE($inst,$key)
}

# ---------------------------------------------------------------- named numbers (um)
# finger width at most 7.7 um: S1 in 10 fingers of 7.5 um, S4 in 17 of 7.65. The kit's
# continuous model makes Ron depend on the finger: at ss_cold S1 is 3.28 kOhm in 7.5 um
# fingers, 3.92 in 5 um and 3.68 in 3 um; S4 1.89 kOhm in 7.65 um, 2.26 in 5 um
set FMAX  7.7
set FMIN  1.0    ;# two 0.4 um straps and their 0.14 um gap need a finger of 1 um
set SDP   0.48   ;# generator's finger pitch at L = 0.15 (S/D contact columns 0.48 apart)
set WELL  0.18   ;# generator's well margin beyond its guard ring (cell bbox - ring)
set TAPW  0.17   ;# guard-ring tap width
set RGAP  0.4    ;# ring to ring (tap spacing 0.27, li 0.17)
set LW    0.4    ;# m2 strap and m3 line width at a via (via2 cut 0.2 + 2 x 0.1 > 0.085)
set BUSW  0.5    ;# bus width
set BUSP  1.0    ;# bus pitch (0.5 gap, above the 0.14 m2 spacing, for less coupling)
set GAP   0.3    ;# a well edge to the next bus, and bus ends past the last stub
set GP1   0.16   ;# gate strap from w/2 + 0.16 (S/D m1 ends at w/2; m1 space 0.14)
set GP2   0.435  ;# to w/2 + 0.435: over the nfet pads (0.16-0.39) and pfet pads (0.205-0.435)
set GS    0.29   ;# gate side line 0.29 past the last S/D column (0.16 past its via1 pad)
set BARW  0.8    ;# m3 join bars and the bottom-plate ports, 0.8 um tall

# ---------------------------------------------------------------- tiny procedures
set S 1          ;# side: +1 draws the n side (and the axis), -1 the mirror image, the p side
proc i {v} { return [expr {int(round($v * 200))}] }   ;# um to internal units of 5 nm
proc rect {layer x1 y1 x2 y2} {
    set a [expr {$::S * $x1}]
    set b [expr {$::S * $x2}]
    box values [i [expr {min($a, $b)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($a, $b)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}
# a contact centred at (x, y): via1 0.26, via2 0.28 (the tech's minimum squares)
proc via {type x y} {
    set h [dict get {via1 0.13 via2 0.14 via3 0.16} $type]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# vertical m3 line of width LW from y1 to y2 at x; horizontal m2 bus at y from x1 to x2
proc vline {x y1 y2} { rect m3 [expr {$x - $::LW / 2}] $y1 [expr {$x + $::LW / 2}] $y2 }
proc hbus {y x1 x2} { rect m2 $x1 [expr {$y - $::BUSW / 2}] $x2 [expr {$y + $::BUSW / 2}] }
# horizontal m3 join from line x1 to line x2 at y
proc join3 {y x1 x2} {
    rect m3 [expr {min($x1, $x2) - $::LW / 2}] [expr {$y - $::LW / 2}] \
        [expr {max($x1, $x2) + $::LW / 2}] [expr {$y + $::LW / 2}]
}

# one generated device per size, in its own cell, bbox kept in um; returns the cell's name
proc device {kind params} {
    global BB
    set name "${::CELL}_${kind}_[string map {. p { } _} $params]"
    if {[info exists BB($name)]} { return $name }
    file delete -force $name.mag                      ;# drawn afresh, never read back
    load $name -quiet
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    foreach {key value} $params { dict set p $key $value }
    sky130::sky130_fd_pr__${kind}_draw $p
    select top cell
    set BB($name) [lmap v [box values] {expr {$v / 200.0}}]
    return $name
}
proc halfw {name} { lassign $::BB($name) x1 y1 x2 y2; return [expr {($x2 - $x1) / 2.0}] }
proc halfh {name} { lassign $::BB($name) x1 y1 x2 y2; return [expr {($y2 - $y1) / 2.0}] }
proc ring {name} { return [expr {[halfw $name] - $::WELL}] }   ;# guard ring half width

# a transistor of width w (L = 0.15, as in spice/tgate.spice): fingers of at most FMAX, at
# least two (one strap per terminal); under FMIN one finger of the whole width
proc mos {kind w} {
    if {$w < $::FMIN} { return [list [device $kind [list w $w l 0.15 nf 1]] $w 1] }
    set nf [expr {max(2, int(ceil($w / $::FMAX - 1e-9)))}]
    set wf [expr {round(double($w) / $nf * 200) / 200.0}]
    if {$wf < $::FMIN} { error "$::CELL.tcl: $kind of $w um gives fingers under $::FMIN um" }
    return [list [device $kind [list w $wf l 0.15 nf $nf]] $wf $nf]
}

# place a cell with its bbox centred at (x, y) of the current side, named; on the p side
# turned sideways
proc place {name x y inst} {
    lassign $::BB($name) x1 y1 x2 y2
    set cx [expr {$::S * $x - ($x1 + $x2) / 2.0}]
    set cy [expr {$y - ($y1 + $y2) / 2.0}]
    box values [i $cx] [i $cy] [i $cx] [i $cy]
    getcell $name child 0 0
    if {$::S < 0} { sideways }
    identify $inst
}

# S/D straps and gate C of one transistor centred at (xc, yc). Two or more fingers: the
# lower m2 strap on the even S/D columns, the upper one on the odd columns, each across
# the device. One finger: one m2 strap from each column outward, to x = xc -+ reach.
# The gate straps run along both ends of the fingers, joined by a side line on the outer
# side. Returns {x of the side line's centre, y of the inner line's via, y of the outer's}.
proc wire_mos {xc yc wf nf reach} {
    global SDP LW GP1 GP2 GS
    if {$nf == 1} {
        foreach sx {-1 1} {
            set xj [expr {$xc + $sx * $SDP / 2}]
            rect m1 [expr {$xj - 0.13}] [expr {$yc - 0.16}] [expr {$xj + 0.13}] [expr {$yc + 0.16}]
            via via1 $xj $yc
            rect m2 [expr {$xj - $sx * 0.13}] [expr {$yc - $LW / 2}] \
                [expr {$xc + $sx * ($reach + $LW / 2)}] [expr {$yc + $LW / 2}]
        }
        set ylo $yc
        set yhi $yc
    } else {
        set hs [expr {$nf * $SDP / 2 + 0.13}]             ;# straps reach past the end columns
        foreach {sy parity} {-1 0 1 1} {
            set ys [expr {$yc + $sy * $wf / 4}]
            rect m2 [expr {$xc - $hs}] [expr {$ys - $LW / 2}] [expr {$xc + $hs}] [expr {$ys + $LW / 2}]
            for {set j $parity} {$j <= $nf} {incr j 2} {
                set xj [expr {$xc + ($j - $nf / 2.0) * $SDP}]
                # m1 pad 0.32 tall: the via1 cut's 0.085 end enclosure on the 0.23 S/D strip
                rect m1 [expr {$xj - 0.13}] [expr {$ys - 0.16}] [expr {$xj + 0.13}] [expr {$ys + 0.16}]
                via via1 $xj $ys
            }
        }
        set ylo [expr {$yc - $wf / 4}]
        set yhi [expr {$yc + $wf / 4}]
    }
    set ga [expr {$nf * $SDP / 2 + $GS}]              ;# side line from here ...
    set gb [expr {$ga + 0.3}]                         ;# ... to here, from the centre
    set x1 [expr {$xc - (($nf - 1) * $SDP / 2 + 0.145)}]
    set x2 [expr {$xc + $gb}]
    foreach sy {-1 1} {
        rect m1 $x1 [expr {$yc + $sy * ($wf / 2 + $GP1)}] $x2 [expr {$yc + $sy * ($wf / 2 + $GP2)}]
    }
    set xa [expr {$xc + $ga}]
    set xb [expr {$xc + $gb}]
    rect m1 $xa [expr {$yc - $wf / 2 - $GP2}] $xb [expr {$yc + $wf / 2 + $GP2}]
    return [list [expr {($xa + $xb) / 2}] $ylo $yhi]
}
# a gate stub: m1 0.3 wide at x from the gate strap at y to the bus at ybus, via1 there
proc stub {x y ybus} {
    set yend [expr {$ybus < $y ? $ybus - 0.2 : $ybus + 0.2}]
    rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yend
    via via1 $x $ybus
}

# ---------------------------------------------------------------- columns
# each column as wide as its wider ring; rings RGAP apart
proc colr {sw} { return [expr {max([ring [lindex $::N($sw) 0]], [ring [lindex $::P($sw) 0]])}] }
# the two m3 lines of a column d from its centre: about the middle of each half of the
# narrower multi-finger device's straps
proc cold {sw} {
    set nfs {}
    foreach dev [list $::N($sw) $::P($sw)] { if {[lindex $dev 2] > 1} { lappend nfs [lindex $dev 2] } }
    if {$nfs eq ""} { error "$::CELL.tcl: $sw has no device of two fingers or more" }
    return [expr {0.12 * [tcl::mathfunc::min {*}$nfs] + 0.16}]
}
# place both devices of a switch at column centre xc and wire them; returns
# {xin xout ynlo ynhi yplo yphi gate-x-n gate-x-p}
proc tgate_at {sw xc inst d} {
    global N P n_bot p_top
    lassign $N($sw) nc nwf nnf
    lassign $P($sw) pc pwf pnf
    set yn [expr {$n_bot + [halfh $nc]}]
    set yp [expr {$p_top - [halfh $pc]}]
    place $nc $xc $yn ${inst}_mn
    place $pc $xc $yp ${inst}_mp
    lassign [wire_mos $xc $yn $nwf $nnf $d] gxn ynlo ynhi
    lassign [wire_mos $xc $yp $pwf $pnf $d] gxp yplo yphi
    set xin [expr {$xc - $d}]
    set xout [expr {$xc + $d}]
    foreach y [list $ynlo $yplo] { via via2 $xin $y }
    foreach y [list $ynhi $yphi] { via via2 $xout $y }
    return [list $xin $xout $ynlo $ynhi $yplo $yphi $gxn $gxp \
        [expr {$yn + $nwf / 2}] [expr {$yp - $pwf / 2}]]
}

# ---------------------------------------------------------------- ports and the end
# a pin at the cell's left edge, 0.5 um into it
proc at_left {layer y1 y2} { return [list $layer [expr {-$::XE}] $y1 [expr {-$::XE + 0.5}] $y2] }

# the rails: one mcon row along the nfets' bottom tap (vss) and the pfets' top tap (vdd),
# which the rings of a row all have at the same height, with m1 over it 0.03 wider, each
# out to the left edge (its pin); one nwell over the whole pfet row, so that no gap is
# left between the devices' wells. Needs XR (outer ring edge), XE, n_bot, p_bot, p_top.
proc rails_and_well {} {
    global XR XE TAPW WELL n_bot p_bot p_top PIN
    set XT [expr {$XR - $TAPW / 2}]                 ;# the outer rings' outer tap columns
    set vss [list [expr {$n_bot + $WELL}] [expr {$n_bot + $WELL + $TAPW}]]
    set vdd [list [expr {$p_top - $WELL - $TAPW}] [expr {$p_top - $WELL}]]
    foreach rail {vss vdd} {
        lassign [set $rail] y1 y2
        rect viali -$XT $y1 $XT $y2
        rect m1 -$XE [expr {$y1 - 0.03}] $XE [expr {$y2 + 0.03}]
        set PIN($rail) [at_left m1 [expr {$y1 - 0.03}] [expr {$y2 + 0.03}]]
    }
    rect nwell [expr {-$XR - $WELL}] $p_bot [expr {$XR + $WELL}] $p_top
}

# every port of the .subckt line, in its order, labelled on its PIN rectangle
proc make_ports {} {
    global PORTS PIN
    foreach net $PORTS {
        if {![info exists PIN($net)]} { error "$::CELL.tcl: no pin drawn for port $net" }
        lassign $PIN($net) layer x1 y1 x2 y2
        box values [i $x1] [i $y1] [i $x2] [i $y2]
        paint $layer
        label $net c $layer
        port make
    }
}

# DRC in Magic's full rules, the size and any lines of the caller, then the files
proc finish {lines} {
    global BB
    select top cell
    drc on
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    lassign [lmap v [box values] {expr {$v / 200.0}}] bx1 by1 bx2 by2
    puts [format "%s: %.2f x %.2f um, DRC errors (Magic, full rules): %s" $::CELL \
        [expr {$bx2 - $bx1}] [expr {$by2 - $by1}] $errors]
    foreach line $lines { puts $line }
    writeall force $::CELL {*}[array names BB]
    gds write $::CELL
    quit -noprompt
}
