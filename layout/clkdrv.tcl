# clkdrv layout: the clock driver (spice/clkdrv.spice), its 48 transistors placed with
# the kit's device generators as 20 columns, one inverter or always-on passgate each.
# Run by `make layout` (scripts/layout.sh) inside build/layout/:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/clkdrv.tcl
# It writes clkdrv.mag, one .mag per generated device and clkdrv.gds there, prints the
# size and the DRC count, and quits. Every size (w, l) is read from spice/clkdrv.spice by
# instance name, the starved p2 delay's length from the .subckt's lq; so is each
# column's wiring, which is checked against the netlist's nodes.
#
# Floor plan (um), columns left to right; y grows upward; the values in brackets are
# those of the present sizes (76.0 x 11.9 um):
#   top edge   p1e p1eb p1d p1db p2 p2b leave upward on metal 3, toward the switches [11.9]
#   vdd rail   m2 over m1 on the pfets' top taps                            [10.6-11.6]
#   P row      pfets, hanging from one line; one nwell over the row          [6.9-11.1]
#   track A    m2: the nets with two or three loads (en2, dl1, ql1), the inputs  [6.35]
#   track B    m2: each link from one column to its neighbour                    [5.45]
#   N row      nfets, standing on one line                                    [0.8-4.9]
#   vss rail   m2 over m1 on the nfets' bottom taps                          [0.25-1.25]
#   bottom     phi1, phi2 come in on metal 3                                         [0]
#
#   ea1 ea2 | eft em eg efc | dl0 dl1 | dft dm dg dfc | qa1 qa2 ql0 ql1 | qft qm qg qfc
#
# Each final pair is mirrored about its middle: true final, true driver, complement
# passgate, complement final, so that et and ec (dt/dc, qt/qc) run the same length on
# track B and the two outputs of a pair leave at the same distance from its axis. The
# starved delay inverters (xdl0, xql0) are columns like the others.
# In a column: the nfet's drain (its upper m2 strap) and the pfet's (its lower strap)
# on one m3 line (the output); the gates on one m1 line beside the devices (the joiner),
# through the middle band; sources on m2 plates straight into the rails. A passgate's
# two terminals are two m3 lines, its gates tied through m1 to the other row's tap.
# Layers: li and contacts are the generators'; m1 gate straps (a C round each device),
# joiners, ties and rails; m2 S/D straps, rails and tracks; m3 the column lines and ports.

# ---------------------------------------------------------------- sizes from the netlist
set here [file dirname [file normalize [info script]]]
set netlist [file join $here .. spice clkdrv.spice]

proc read_netlist {path} {
    global DEV PORTS PARAM
    set f [open $path]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    set PORTS {}
    foreach line [split $text "\n"] {
        set line [string tolower [string trim $line]]
        if {[regexp {^\.subckt\s+clkdrv\s+(.*)$} $line -> rest]} {
            foreach word [regexp -all -inline {\S+} $rest] {
                if {[regexp {^(\w+)=(\S+)$} $word -> k v]} { set PARAM($k) $v } else { lappend PORTS $word }
            }
            continue
        }
        if {![regexp {^x\S+} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set nodes {}
        set params {}
        foreach w [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $w -> k v]} { dict set params $k $v } else { lappend nodes $w }
        }
        set DEV([lindex $words 0]) [dict create nodes [lrange $nodes 0 3] \
            model [lindex $nodes 4] params $params]
    }
}
read_netlist $netlist

# a size of an instance; {name} is a parameter of the .subckt line
proc size {inst key} {
    global DEV PARAM
    if {![info exists DEV($inst)] || ![dict exists [dict get $DEV($inst) params] $key]} {
        error "clkdrv.tcl: no $key= on instance $inst in spice/clkdrv.spice"
    }
    set v [dict get $DEV($inst) params $key]
    if {[regexp {^\{(\w+)\}$} $v -> p]} {
        if {![info exists PARAM($p)]} { error "clkdrv.tcl: $inst uses $p, which the .subckt does not set" }
        set v $PARAM($p)
    }
    return $v
}
proc nodes {inst} { return [dict get $::DEV($inst) nodes] }

# ---------------------------------------------------------------- named numbers (um)
set FMAX  2.0    ;# finger width at most 2 um: low rows, short lines on the slow delay nodes
set WELL  0.18   ;# generator's well margin beyond its guard ring (cell bbox - ring)
set TAPW  0.17   ;# guard-ring tap width
set RGAP  0.4    ;# ring to ring between columns (tap spacing 0.27, li 0.17)
set LW    0.4    ;# m3 line width (via2 0.28 + enclosure; m3 spacing 0.3)
set TW    0.4    ;# m2 track width
set GP1   0.16   ;# gate strap from w/2 + 0.16 (S/D m1 ends at w/2; m1 space 0.14)
set GP2   0.435  ;# to w/2 + 0.435: over the nfet pads (0.16-0.39) and pfet pads (0.205-0.435)
set GS    0.29   ;# gate side line 0.29 past the last S/D column (0.16 past its via1 pad)
set LX    0.4    ;# m3 lines this far from a column's centre (0.8 apart: spacing 0.4)
set SEXT  0.75   ;# drain straps reach this far from the centre, past the m3 lines' via2

# ---------------------------------------------------------------- tiny procedures
proc i {v} { return [expr {int(round($v * 200))}] }   ;# um to internal units of 5 nm
proc grid {v} { return [expr {round($v * 200) / 200.0}] }   ;# onto the 5 nm grid
proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}
# a contact centred at (x, y): via1 0.26, via2 0.28, viali 0.17 (the tech's minimum squares)
proc via {type x y} {
    set h [dict get {via1 0.13 via2 0.14 viali 0.085} $type]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc vline {x y1 y2} { rect m3 [expr {$x - $::LW / 2}] $y1 [expr {$x + $::LW / 2}] $y2 }
# m1 pad for a via1 on an S/D column: the cut's 0.085 end enclosure along the column
proc sdvia {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    via via1 $x $y
}

# one generated device per size, in its own cell; bbox and S/D column x kept (um, from
# the cell's centre). Returns the cell's name.
proc device {kind w l nf} {
    global BB COLX
    set name "clkdrv_${kind}_[string map {. p} "w${w}_l${l}_nf${nf}"]"
    if {[info exists BB($name)]} { return $name }
    file delete -force $name.mag                      ;# drawn afresh
    load $name -quiet
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    sky130::sky130_fd_pr__${kind}_draw $p
    select top cell
    set BB($name) [lmap v [box values] {expr {$v / 200.0}}]
    # the S/D contact columns, read back from the cell just written
    save $name
    set f [open $name.mag]
    set text [read $f]
    close $f
    set xs {}
    set on 0
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\w+) >>} $line -> layer]} { set on [expr {$layer in {ndiffc pdiffc}}]; continue }
        if {$on && [regexp {^rect (\S+) \S+ (\S+) \S+} $line -> x1 x2]} {
            lappend xs [expr {($x1 + $x2) / 400.0}]
        }
    }
    set xs [lsort -real -unique $xs]
    if {[llength $xs] != $nf + 1} { error "clkdrv.tcl: $name has [llength $xs] S/D columns, not [expr {$nf + 1}]" }
    set COLX($name) $xs
    return $name
}
proc halfw {name} { lassign $::BB($name) x1 y1 x2 y2; return [expr {($x2 - $x1) / 2.0}] }
proc halfh {name} { lassign $::BB($name) x1 y1 x2 y2; return [expr {($y2 - $y1) / 2.0}] }

# a transistor of an instance: the fewest fingers of at most FMAX on the 5 nm grid
proc mos {inst} {
    set kind [string map {sky130_fd_pr__ {}} [dict get $::DEV($inst) model]]
    set w [size $inst w]
    set l [size $inst l]
    for {set nf 1} {$nf < 40} {incr nf} {
        set wf [expr {$w / double($nf)}]
        if {$wf <= $::FMAX + 1e-9 && abs($wf * 200 - round($wf * 200)) < 1e-6} break
    }
    set wf [expr {round($wf * 200) / 200.0}]
    set name [device $kind $wf $l $nf]
    return [dict create inst $inst cell $name wf $wf nf $nf]
}

# place a cell with its bbox centred at (x, y), named
proc place {name x y inst} {
    lassign $::BB($name) x1 y1 x2 y2
    set cx [expr {$x - ($x1 + $x2) / 2.0}]
    set cy [expr {$y - ($y1 + $y2) / 2.0}]
    box values [i $cx] [i $cy] [i $cx] [i $cy]
    getcell $name child 0 0
    identify $inst
}

# ---------------------------------------------------------------- the columns
# name, kind (inv or pg), nfet, pfet, joiner side, output side (-1 left, +1 right)
set COLS {
    {ea1 inv xea1n xea1p -1  1}
    {ea2 inv xea2n xea2p -1  1}
    {eft inv xeftn xeftp  1 -1}
    {em  inv xemn  xemp  -1 -1}
    {eg  pg  xegn  xegp   0  1}
    {efc inv xefcn xefcp -1  1}
    {dl0 inv xdl0n xdl0p -1  1}
    {dl1 inv xdl1n xdl1p -1  1}
    {dft inv xdftn xdftp  1 -1}
    {dm  inv xdmn  xdmp  -1 -1}
    {dg  pg  xdgn  xdgp   0  1}
    {dfc inv xdfcn xdfcp -1  1}
    {qa1 inv xqa1n xqa1p -1  1}
    {qa2 inv xqa2n xqa2p -1  1}
    {ql0 inv xql0n xql0p -1  1}
    {ql1 inv xql1n xql1p -1  1}
    {qft inv xqftn xqftp  1 -1}
    {qm  inv xqmn  xqmp  -1 -1}
    {qg  pg  xqgn  xqgp   0  1}
    {qfc inv xqfcn xqfcp -1  1}
}

# each column's nets from the netlist, checked against its kind
foreach col $COLS {
    lassign $col name kind ni pi
    lassign [nodes $ni] nd ng ns nb
    lassign [nodes $pi] pd pg ps pb
    if {$kind eq "inv"} {
        set ok [expr {$nd eq $pd && $ng eq $pg && $ns eq "vss" && $nb eq "vss" && $ps eq "vdd" && $pb eq "vdd"}]
        set IN($name) $ng
    } else {
        set ok [expr {$nd eq $pd && $ns eq $ps && $ng eq "vdd" && $nb eq "vss" && $pg eq "vss" && $pb eq "vdd"}]
        set IN($name) $ns
    }
    if {!$ok} { error "clkdrv.tcl: $ni and $pi are not the $kind that column $name draws" }
    set OUT($name) $nd
    foreach inst [list $ni $pi] { set DRAWN($inst) 1 }
}
foreach inst [array names DEV] {
    if {![info exists DRAWN($inst)]} { error "clkdrv.tcl: $inst of spice/clkdrv.spice has no column" }
}

drc off
foreach col $COLS {
    lassign $col name kind ni pi
    set N($name) [mos $ni]
    set P($name) [mos $pi]
}

file delete -force clkdrv.mag                        ;# drawn afresh
load clkdrv -quiet
select top cell

# ---------------------------------------------------------------- coordinates
set HN 0
set HP 0
foreach col $COLS {
    set name [lindex $col 0]
    set HN [expr {max($HN, 2 * [halfh [dict get $N($name) cell]])}]
    set HP [expr {max($HP, 2 * [halfh [dict get $P($name) cell]])}]
}
set n_bot 0.8                                        ;# nfets stand here
set n_top [expr {$n_bot + $HN}]
set y_B   [expr {$n_top + 0.55}]
set y_A   [expr {$y_B + 0.9}]
set p_bot [expr {$y_A + 0.55}]
set p_top [expr {$p_bot + $HP}]                      ;# pfets hang from here
set y_top [expr {$p_top + 0.8}]

set x 0.6
foreach col $COLS {
    set name [lindex $col 0]
    set hw [expr {max([halfw [dict get $N($name) cell]], [halfw [dict get $P($name) cell]])}]
    set XC($name) [grid [expr {$x + $hw}]]
    set x [expr {$x + 2 * $hw + $RGAP}]
}
set XE [expr {$x - $RGAP + 0.6}]                     ;# the cell's right edge

# ---------------------------------------------------------------- one device's wiring
# S/D straps and gate C of one placed transistor d centred at (xc, yc).
# Two straps (finger width of 0.84 or more): the lower m2 strap on the columns of parity
# plo, the upper on the others; or one row (narrower fingers, one finger): both columns'
# pads at yc, the one at side dside the drain, the other the source.
# Returns a dict: lo and hi (strap y), their x spans, the gate side lines' x.
proc wire_dev {d xc yc sides sl} {
    global COLX GP1 GP2 GS
    set cell [dict get $d cell]
    set wf [dict get $d wf]
    set xs [lmap c $COLX($cell) {expr {$xc + $c}}]
    set nf [dict get $d nf]
    # straps 0.03 past the end columns' via1 pads (met2.5)
    set hs [expr {([lindex $xs end] - [lindex $xs 0]) / 2 + 0.16}]
    set r [dict create wf $wf]
    if {$wf >= 0.84 - 1e-9} {
        set sw [expr {min(0.4, floor(($wf / 2 - 0.14) * 100 + 1e-6) / 100.0)}]
        dict set r sw $sw
        dict set r mode two
        foreach {sy parity} {-1 0 1 1} {
            set ys [grid [expr {$yc + $sy * $wf / 4}]]
            dict set r [expr {$sy < 0 ? "lo" : "hi"}] $ys
            for {set j $parity} {$j <= $nf} {incr j 2} { sdvia [lindex $xs $j] $ys }
        }
    } else {
        if {$nf != 1} { error "clkdrv.tcl: $cell: fingers under 0.84 um must be single" }
        dict set r mode one
        dict set r sw 0.3
        dict set r lo $yc
        dict set r hi $yc
        foreach x $xs {
            sdvia $x $yc
            rect m2 [expr {$x - 0.13}] [expr {$yc - 0.16}] [expr {$x + 0.13}] [expr {$yc + 0.16}]
        }
        dict set r xs $xs
    }
    dict set r hs $hs
    # gate straps along both ends of the fingers, out to the side lines
    set x1 [expr {-1 in $sides ? $xc - $sl - 0.3 : $xc - (($nf - 1) * ([lindex $xs 1] - [lindex $xs 0]) / 2 + 0.145)}]
    set x2 [expr {1 in $sides ? $xc + $sl + 0.3 : $xc + (($nf - 1) * ([lindex $xs 1] - [lindex $xs 0]) / 2 + 0.145)}]
    foreach sy {-1 1} {
        rect m1 $x1 [expr {$yc + $sy * ($wf / 2 + $GP1)}] $x2 [expr {$yc + $sy * ($wf / 2 + $GP2)}]
    }
    foreach side $sides {
        set xa [expr {$xc + $side * $sl}]
        set xb [expr {$xc + $side * ($sl + 0.3)}]
        rect m1 $xa [expr {$yc - $wf / 2 - $GP2}] $xb [expr {$yc + $wf / 2 + $GP2}]
    }
    dict set r gtop [expr {$yc + $wf / 2 + $GP2}]
    dict set r gbot [expr {$yc - $wf / 2 - $GP2}]
    return $r
}
# the side line's inner offset of a device (past its last S/D column)
proc side_off {d} {
    set xs $::COLX([dict get $d cell])
    return [expr {([lindex $xs end] - [lindex $xs 0]) / 2 + $::GS}]
}
# an m2 strap at y from x1 to x2, sw tall
proc strap {y x1 x2 sw} { rect m2 $x1 [expr {$y - $sw / 2}] $x2 [expr {$y + $sw / 2}] }

# ---------------------------------------------------------------- the columns drawn
# connection points on the tracks: TP(net) = list of {x kind} (kind via1 or via2)
foreach col $COLS {
    lassign $col name kind ni pi js os
    set xc $XC($name)
    set dn $N($name)
    set dp $P($name)
    set yn [grid [expr {$n_bot + [halfh [dict get $dn cell]]}]]
    set yp [grid [expr {$p_top - [halfh [dict get $dp cell]]}]]
    place [dict get $dn cell] $xc $yn ${ni}
    place [dict get $dp cell] $xc $yp ${pi}
    set sl [expr {max([side_off $dn], [side_off $dp])}]
    if {$kind eq "inv"} {
        set wn [wire_dev $dn $xc $yn $js $sl]
        set wp [wire_dev $dp $xc $yp $js $sl]
        # the joiner: the gate side lines of both devices joined through the middle band
        set xj [expr {$xc + $js * ($sl + 0.15)}]
        rect m1 [expr {$xj - 0.15}] [dict get $wn gtop] [expr {$xj + 0.15}] [dict get $wp gbot]
        set XJ($name) $xj
        set xo [expr {$xc + $os * $LX}]
        # drains: the nfet's upper strap, the pfet's lower one, out to the m3 line
        foreach w [list $wn $wp] y [list [dict get $wn hi] [dict get $wp lo]] {
            if {[dict get $w mode] eq "two"} {
                set a [expr {min($xc - [dict get $w hs], $xo - 0.3)}]
                set b [expr {max($xc + [dict get $w hs], $xo + 0.3)}]
            } else {
                # one row: the drain is the column on the output's side
                set xd [lindex [dict get $w xs] [expr {$os > 0 ? 1 : 0}]]
                set xo [expr {$os > 0 ? max($xo, $xd) : min($xo, $xd)}]
                set a [expr {min($xd - 0.13, $xo - 0.3)}]
                set b [expr {max($xd + 0.13, $xo + 0.3)}]
            }
            strap $y $a $b [dict get $w sw]
        }
        set XO($name) $xo
        # sources: the nfet's lower strap down into vss, the pfet's upper one up into vdd
        foreach w [list $wn $wp] y [list [dict get $wn lo] [dict get $wp hi]] \
            rail [list [expr {$n_bot + 0.3}] [expr {$p_top - 0.3}]] {
            if {[dict get $w mode] eq "two"} {
                set a [expr {$xc - [dict get $w hs]}]
                set b [expr {$xc + [dict get $w hs]}]
                strap $y $a $b [dict get $w sw]
            } else {
                set xsrc [lindex [dict get $w xs] [expr {$os > 0 ? 0 : 1}]]
                set a [expr {$xsrc - 0.13}]
                set b [expr {$xsrc + 0.13}]
            }
            rect m2 $a $y $b $rail
        }
        # the output line, from the nfet's drain to the pfet's, or to the top edge
        set ytop [expr {$OUT($name) in $PORTS ? $y_top : [dict get $wp lo] + 0.2}]
        vline $xo [expr {[dict get $wn hi] - 0.2}] $ytop
        via via2 $xo [dict get $wn hi]
        via via2 $xo [dict get $wp lo]
    } else {
        # passgate: nfet gate to vdd (side +1), pfet gate to vss (side -1)
        set wn [wire_dev $dn $xc $yn 1 $sl]
        set wp [wire_dev $dp $xc $yp -1 $sl]
        foreach w [list $wn $wp] { if {[dict get $w mode] ne "two"} { error "clkdrv.tcl: passgate $name needs two straps" } }
        set xi [expr {$xc - $LX}]
        set xo [expr {$xc + $LX}]
        # in: the nfet's lower strap and the pfet's upper; out: nfet upper, pfet lower
        foreach y [list [dict get $wn lo] [dict get $wn hi]] sw [list [dict get $wn sw] [dict get $wn sw]] {
            strap $y [expr {$xc - $SEXT}] [expr {$xc + $SEXT}] $sw
        }
        foreach y [list [dict get $wp lo] [dict get $wp hi]] sw [list [dict get $wp sw] [dict get $wp sw]] {
            strap $y [expr {$xc - $SEXT}] [expr {$xc + $SEXT}] $sw
        }
        vline $xi [expr {[dict get $wn lo] - 0.2}] [expr {[dict get $wp hi] + 0.2}]
        via via2 $xi [dict get $wn lo]
        via via2 $xi [dict get $wp hi]
        vline $xo [expr {[dict get $wn hi] - 0.2}] [expr {[dict get $wp lo] + 0.2}]
        via via2 $xo [dict get $wn hi]
        via via2 $xo [dict get $wp lo]
        set XI($name) $xi
        set XO($name) $xo
        # gate ties: m1 from each side line to the other row's tap (vdd above, vss below)
        set xt [expr {$xc + $sl + 0.15}]
        set ytap [expr {$p_top - 2 * [halfh [dict get $dp cell]] + $WELL + $TAPW / 2}]
        rect m1 [expr {$xt - 0.15}] [dict get $wn gtop] [expr {$xt + 0.15}] [expr {$ytap + 0.145}]
        via viali $xt $ytap
        set xt [expr {$xc - $sl - 0.15}]
        set ytap [expr {$n_bot + 2 * [halfh [dict get $dn cell]] - $WELL - $TAPW / 2}]
        rect m1 [expr {$xt - 0.15}] [expr {$ytap - 0.145}] [expr {$xt + 0.15}] [dict get $wp gbot]
        via viali $xt $ytap
    }
}

# ---------------------------------------------------------------- tracks
# each net between columns: its driver's output line (via2) and its loads (an inverter's
# joiner, via1; a passgate's input line, via2); nets with more than one load on track A
foreach col $COLS {
    lassign $col name kind
    set net $IN($name)
    if {$net in $PORTS} continue
    lappend LOADS($net) [list $name $kind]
}
set SEGS(A) {}
set SEGS(B) {}
foreach col $COLS {
    set name [lindex $col 0]
    set net $OUT($name)
    if {$net in $PORTS} continue
    if {![info exists LOADS($net)]} { error "clkdrv.tcl: $net (from column $name) drives nothing" }
    set tr [expr {[llength $LOADS($net)] > 1 ? "A" : "B"}]
    set y [set y_$tr]
    set pts [list [list $XO($name) via2]]
    foreach ld $LOADS($net) {
        lassign $ld lname lkind
        lappend pts [expr {$lkind eq "inv" ? [list $XJ($lname) via1] : [list $XI($lname) via2]}]
    }
    set xs [lmap p $pts {lindex $p 0}]
    set a [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set b [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    lappend SEGS($tr) [list $a $b $net]
    rect m2 $a [expr {$y - $TW / 2}] $b [expr {$y + $TW / 2}]
    foreach p $pts { via [lindex $p 1] [lindex $p 0] $y }
}
# the inputs: an m3 line from the bottom edge, 0.45 outside the joiner, onto it at track A
foreach col $COLS {
    lassign $col name kind ni pi js
    set net $IN($name)
    if {$net ni $PORTS} continue
    set xj $XJ($name)
    set xp [expr {$xj + $js * 0.45}]
    vline $xp 0 [expr {$y_A + 0.2}]
    via via2 $xp $y_A
    via via1 $xj $y_A
    set a [expr {min($xj, $xp) - 0.2}]
    set b [expr {max($xj, $xp) + 0.2}]
    rect m2 $a [expr {$y_A - $TW / 2}] $b [expr {$y_A + $TW / 2}]
    lappend SEGS(A) [list $a $b $net]
    set PIN($net) [list m3 [expr {$xp - 0.2}] 0 [expr {$xp + 0.2}] 0.4]
}
# no two nets on one track may meet (m2 spacing 0.14)
foreach tr {A B} {
    set s [lsort -real -index 0 $SEGS($tr)]
    for {set k 1} {$k < [llength $s]} {incr k} {
        lassign [lindex $s [expr {$k - 1}]] a0 b0 n0
        lassign [lindex $s $k] a1 b1 n1
        if {$a1 < $b0 + 0.3} { error "clkdrv.tcl: $n0 and $n1 meet on track $tr" }
    }
}

# ---------------------------------------------------------------- rails, well
# the rails: one mcon row along the nfets' bottom taps (vss) and the pfets' top taps
# (vdd), which line up; m1 over them and out past the rings, where a via1 row takes
# them up to the m2 rail (no via1 stacked on the mcon)
set XT [expr {$XE - 0.6}]
set ty [expr {$n_bot + $WELL}]
rect viali 0.6 $ty $XT [expr {$ty + $TAPW}]
rect m1 0.3 [expr {$n_bot - 0.45}] [expr {$XE - 0.3}] [expr {$ty + $TAPW + 0.03}]
rect via1 0.45 [expr {$n_bot - 0.33}] [expr {$XE - 0.45}] [expr {$n_bot - 0.07}]
rect m2 0 [expr {$n_bot - 0.55}] $XE [expr {$n_bot + 0.45}]
set ty [expr {$p_top - $WELL - $TAPW}]
rect viali 0.6 $ty $XT [expr {$ty + $TAPW}]
rect m1 0.3 [expr {$ty - 0.03}] [expr {$XE - 0.3}] [expr {$p_top + 0.45}]
rect via1 0.45 [expr {$p_top + 0.07}] [expr {$XE - 0.45}] [expr {$p_top + 0.33}]
rect m2 0 [expr {$p_top - 0.45}] $XE [expr {$p_top + 0.55}]
# one nwell over the whole pfet row, so that no gap is left between the devices' wells
rect nwell 0.6 $p_bot $XT $p_top

# ---------------------------------------------------------------- ports
# outputs: the top ends of their m3 lines; inputs: the bottom ends; rails: left ends
foreach col $COLS {
    set name [lindex $col 0]
    if {$OUT($name) in $PORTS} {
        set PIN($OUT($name)) [list m3 [expr {$XO($name) - 0.2}] [expr {$y_top - 0.4}] \
            [expr {$XO($name) + 0.2}] $y_top]
    }
}
set PIN(vss) [list m2 0 [expr {$n_bot - 0.55}] 0.5 [expr {$n_bot + 0.45}]]
set PIN(vdd) [list m2 0 [expr {$p_top - 0.45}] 0.5 [expr {$p_top + 0.55}]]
foreach net $PORTS {
    if {![info exists PIN($net)]} { error "clkdrv.tcl: no pin drawn for port $net" }
    lassign $PIN($net) layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

# ---------------------------------------------------------------- check and write
# the mirrored pairs: each true/complement line pair's length on track B
foreach {ft m g fc} {eft em eg efc dft dm dg dfc qft qm qg qfc} {
    puts [format "clkdrv: %s %.2f um, %s %.2f um on track B; outputs %.2f and %.2f um from the pair's axis" \
        $OUT($m) [expr {$XO($m) - $XJ($ft)}] $OUT($g) [expr {$XJ($fc) - $XO($g)}] \
        [expr {($XC($m) + $XC($g)) / 2 - $XO($ft)}] [expr {$XO($fc) - ($XC($m) + $XC($g)) / 2}]]
}
select top cell
drc on
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
lassign [lmap v [box values] {expr {$v / 200.0}}] bx1 by1 bx2 by2
puts [format "clkdrv: %.2f x %.2f um, DRC errors (Magic, full rules): %s" \
    [expr {$bx2 - $bx1}] [expr {$by2 - $by1}] $errors]
writeall force clkdrv {*}[array names BB]
gds write clkdrv
quit -noprompt
