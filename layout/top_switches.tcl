# top_switches layout: S3 of both sides (spice/top_switches.spice), each tgate drawn as
# its two transistors with the kit's device generators, in the manner of
# layout/stage_switches.tcl, whose drawing procedures it repeats.
# Run by `make layout` (scripts/layout.sh) inside build/layout/:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/top_switches.tcl
# It writes top_switches.mag, one .mag per generated device and top_switches.gds there,
# prints the size and the DRC count, and quits. Every size (tgate wn/wp) is read from
# spice/top_switches.spice by instance name.
#
# Floor plan (um). x = 0 is the cell's axis: the p side (x < 0, xs3p) is the mirror image
# of the n side (x > 0, xs3n), each p device the n device's generated cell turned sideways.
#
#   top edge | xp (m3)          facing the array's spines          xn (m3)  |
#   P row    | S3p pfet         |          S3n pfet     one nwell, vdd rail on top |
#   band M   | p1e, p1eb buses (m2), from the left edge: nfet gates reach up, pfet gates down |
#   N row    | S3p nfet         |          S3n nfet     vss rail at the bottom     |
#   band B   | m3 join of the two vcmi lines across the axis                       |
#   0        |                        vcmi (m3)                                     |
# Each column: inner m3 line vcmi on the lower S/D straps of both devices, outer line the
# top plate on the upper ones, up to the top edge (the port). Layers as in
# layout/stage_switches.tcl: li and contacts the generators'; m1 gate straps and rails; m2
# S/D straps and the buses; m3 the lines and the join.

# ---------------------------------------------------------------- sizes from the netlist
set here [file dirname [file normalize [info script]]]
set netlist [file join $here .. spice top_switches.spice]

proc read_netlist {path} {
    global SIZE PORTS
    set f [open $path]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+top_switches\s+(.*)$} $line -> ports]} {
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
        error "top_switches.tcl: no $key= on instance $inst in spice/top_switches.spice"
    }
    return $SIZE($inst,$key)
}

read_netlist $netlist
foreach key {wn wp} {
    if {[size xs3p $key] != [size xs3n $key]} {
        error "top_switches.tcl: xs3p and xs3n differ in $key; the sides must mirror"
    }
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
    set name "top_switches_${kind}_[string map {. p { } _} $params]"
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
    if {$wf < $::FMIN} { error "top_switches.tcl: $kind of $w um gives fingers under $::FMIN um" }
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

# ---------------------------------------------------------------- devices
drc off
set N(s3) [mos nfet_01v8 [size xs3n wn]]
set P(s3) [mos pfet_01v8 [size xs3n wp]]

file delete -force top_switches.mag                   ;# drawn afresh, never read back
load top_switches -quiet
select top cell

# ---------------------------------------------------------------- coordinates
proc colr {sw} { return [expr {max([ring [lindex $::N($sw) 0]], [ring [lindex $::P($sw) 0]])}] }
proc cold {sw} {
    set nfs {}
    foreach dev [list $::N($sw) $::P($sw)] { if {[lindex $dev 2] > 1} { lappend nfs [lindex $dev 2] } }
    if {$nfs eq ""} { error "top_switches.tcl: $sw has no device of two fingers or more" }
    return [expr {0.12 * [tcl::mathfunc::min {*}$nfs] + 0.16}]
}
set XC(s3) [expr {$RGAP / 2 + [colr s3]}]
set XR [expr {$XC(s3) + [colr s3]}]                 ;# outer edge of the rings
set HN [expr {2 * [halfh [lindex $N(s3) 0]]}]
set HP [expr {2 * [halfh [lindex $P(s3) 0]]}]

set y_j     0.95                                    ;# the m3 join of band B
set n_bot   [expr {$y_j + $LW / 2 + $GAP}]          ;# nfets stand here (common vss rail)
set n_top   [expr {$n_bot + $HN}]
set y_bus(p1e)  [expr {$n_top + $GAP + $BUSW / 2}]
set y_bus(p1eb) [expr {$y_bus(p1e) + $BUSP}]
set p_bot   [expr {$y_bus(p1eb) + $BUSW / 2 + $GAP}]
set p_top   [expr {$p_bot + $HP}]                   ;# pfets hang from here (common vdd rail)
set YT      [expr {$p_top + $GAP + $BARW}]          ;# top edge: the top-plate ports
set XE [expr {$XR + $GAP}]                          ;# buses and rails end here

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

# ---------------------------------------------------------------- one side
proc side {} {
    global XC y_bus y_j YT BARW LW PIN
    set s [expr {$::S > 0 ? "n" : "p"}]
    lassign [tgate_at s3 $XC(s3) xs3$s [cold s3]] xin xout nlo nhi plo phi gxn gxp ygn ygp
    stub $gxn $ygn $y_bus(p1e)
    stub $gxp $ygp $y_bus(p1eb)
    # vcmi: the inner line, down to band B and across to the axis
    vline $xin [expr {$y_j - $LW / 2}] [expr {$plo + 0.2}]
    join3 $y_j 0 $xin
    # the top plate: the outer line, up to the top edge (the port bar)
    vline $xout [expr {$nhi - 0.2}] $YT
    set PIN(x$s) [list m3 [expr {$::S * $xout - $LW / 2}] [expr {$YT - $BARW}] \
        [expr {$::S * $xout + $LW / 2}] $YT]
}

foreach ::S {1 -1} { side }
set ::S 1
# vcmi's port: from the join down to the bottom edge on the axis
vline 0 0 [expr {$y_j + $LW / 2}]
set PIN(vcmi) [list m3 [expr {-$LW / 2}] 0 [expr {$LW / 2}] 0.4]

# ---------------------------------------------------------------- buses, rails, well
foreach net {p1e p1eb} { hbus $y_bus($net) -$XE $XE }
set XT [expr {$XR - $TAPW / 2}]
set vss [list [expr {$n_bot + $WELL}] [expr {$n_bot + $WELL + $TAPW}]]
set vdd [list [expr {$p_top - $WELL - $TAPW}] [expr {$p_top - $WELL}]]
foreach rail {vss vdd} {
    lassign [set $rail] y1 y2
    rect viali -$XT $y1 $XT $y2
    rect m1 -$XE [expr {$y1 - 0.03}] $XE [expr {$y2 + 0.03}]
    set $rail [list [expr {$y1 - 0.03}] [expr {$y2 + 0.03}]]
}
rect nwell [expr {-$XR - $WELL}] $p_bot [expr {$XR + $WELL}] $p_top

# ---------------------------------------------------------------- ports
proc at_left {layer y1 y2} { return [list $layer [expr {-$::XE}] $y1 [expr {-$::XE + 0.5}] $y2] }
foreach net {p1e p1eb} {
    set PIN($net) [at_left m2 [expr {$y_bus($net) - 0.25}] [expr {$y_bus($net) + 0.25}]]
}
set PIN(vss) [at_left m1 {*}$vss]
set PIN(vdd) [at_left m1 {*}$vdd]
foreach net $PORTS {
    if {![info exists PIN($net)]} { error "top_switches.tcl: no pin drawn for port $net" }
    lassign $PIN($net) layer x1 y1 x2 y2
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $layer
    label $net c $layer
    port make
}

# ---------------------------------------------------------------- check and write
select top cell
drc on
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
lassign [lmap v [box values] {expr {$v / 200.0}}] bx1 by1 bx2 by2
puts [format "top_switches: %.2f x %.2f um, DRC errors (Magic, full rules): %s" \
    [expr {$bx2 - $bx1}] [expr {$by2 - $by1}] $errors]
puts [format "  rows: N %.2f-%.2f, buses p1e %.2f p1eb %.2f, P %.2f-%.2f, top %.2f" \
    $n_bot $n_top $y_bus(p1e) $y_bus(p1eb) $p_bot $p_top $YT]
puts [format "  s3   x %7.2f  nfet %s  pfet %s" $XC(s3) [lrange $N(s3) 1 2] [lrange $P(s3) 1 2]]
writeall force top_switches {*}[array names BB]
gds write top_switches
quit -noprompt
