# sc_cmfb layout: switched-capacitor common-mode feedback cell (spice/sc_cmfb.spice): two
# Cc and two Cr MIM capacitors, eight tgates drawn as their transistors and the two
# charge-injection dummies on ctl, all placed with the kit's device generators.
# Run by `make layout` (scripts/layout.sh) inside build/layout/:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/sc_cmfb.tcl
# It writes sc_cmfb.mag, one .mag per generated device and sc_cmfb.gds there, prints the
# size and the DRC count, and quits. Every size (tgate wn/wp, dummy w/l, MIM w/l) is read
# from spice/sc_cmfb.spice by instance name, so a resize is a change to the netlist only.
#
# Floor plan (um). x = 0 is the cell's axis: the p half (x < 0: sp, Cc/Cr p, xs*p) is the
# mirror image of the n half (x > 0: sn, Cc/Cr n, xs*n); each p device is the n device's
# generated cell turned sideways. The dummies sit on the axis. y grows upward; the values
# in brackets are those of 12/12 um switches, 6.92 um Cc and 9.85 um Cr (30.2 x 39.5 um).
#
#             p half                         axis                        n half
#   cr_bot   | Cr p (top trp: m4; bottom brp: m3)  |  Cr n                   [29.2] |
#   cc_bot   |   Cc p (top sp: m4; bottom ctl: m3) ctl  Cc n                 [20.7] |
#   y_v3     | via3: sp up to the Cc top; trp over m4, past Cc, up to the Cr top[19.2]|
#   band T   | brp strap, trp strap (m2)                              [17.2-18.2]   |
#   P row    | s2 s1 s3 s4 pfets | dpc | s4 s3 s1 s2  one nwell; vdd rail on top     |
#            |                                                        [11.5-16.7]   |
#   band M   | pbb, pab, pb, pa buses (m2): nfet gates reach up, pfet down [8.0-11.0]|
#   N row    | s2 s1 s3 s4 nfets | dnc | s4 s3 s1 s2  vss rail at the bottom [2.3-7.4]|
#   band B   | vref, vbref buses (m2)                                 [0.75, 1.75]  |
#   0        | port sp (m3)             ctl (m3 bar on the axis)       port sn (m3)   |
# Switch columns one pitch apart [3.06 um: x = 4.0, 7.1, 10.1, 13.2 a side], the dummies' column
# between the halves.
# ctl: the m3 bar on the axis (dummies, Cc bottoms, port) and each col 0 inner line,
# joined by one m3 piece in band M.
#
# Columns from the axis outward, one tgate each (the inner m3 line takes the lower S/D
# strap of both its devices, the outer line the upper one):
#   col 0  s4  inner ctl   (joined to the bar on the axis)
#              outer br    (brp strap)
#   col 1  s3  inner s     (bottom edge, the port, up via3 to the Cc top plate)
#              outer tr    (trp strap)
#   col 2  s1  inner vref  (down to its bus)   outer tr (trp strap; via3, m4 to Cr top)
#   col 3  s2  inner vbref (down to its bus)   outer br (brp strap; up into Cr bottom)
# Layers: li and the contacts are the generators'; m1 gate straps (a C round each device,
# with a stub to its bus) and the rails; m2 S/D straps across each device and the buses;
# m3 one vertical line per switch terminal; m4 the top-plate wires.

# ---------------------------------------------------------------- sizes from the netlist
set here [file dirname [file normalize [info script]]]
set netlist [file join $here .. spice sc_cmfb.spice]

proc read_netlist {path} {
    global SIZE PORTS
    set f [open $path]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+sc_cmfb\s+(.*)$} $line -> ports]} {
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
        error "sc_cmfb.tcl: no $key= on instance $inst in spice/sc_cmfb.spice"
    }
    return $SIZE($inst,$key)
}

read_netlist $netlist
# the halves mirror each other, so each p device must equal its n twin
foreach {dev keys} {xcc {w l} xcr {w l} xs1 {wn wp} xs2 {wn wp} xs3 {wn wp} xs4 {wn wp}} {
    foreach key $keys {
        if {[size ${dev}p $key] != [size ${dev}n $key]} {
            error "sc_cmfb.tcl: ${dev}p and ${dev}n differ in $key; the halves must mirror"
        }
    }
}
foreach dummy {xdnc xdpc} {
    if {[size $dummy l] != 0.15} { error "sc_cmfb.tcl: the strap geometry assumes L = 0.15 ($dummy)" }
}

# ---------------------------------------------------------------- named numbers (um)
set FMAX  3.0    ;# finger width at most 3 um: two m2 straps on every finger, short strips
set FMIN  1.0    ;# two 0.4 um straps and their 0.14 um gap need a finger of 1 um
set SDP   0.48   ;# generator's finger pitch at L = 0.15 (S/D contact columns 0.48 apart)
set WELL  0.18   ;# generator's well margin beyond its guard ring (cell bbox - ring)
set TAPW  0.17   ;# guard-ring tap width; neighbouring rings share one tap column
set LW    0.4    ;# m2 strap and m3 line width at a via (via2 cut 0.2 + 2 x 0.1 > 0.085)
set BUSW  0.5    ;# bus width
set BUSP  1.0    ;# bus pitch (0.5 gap, above the 0.14 m2 spacing, for less coupling)
set GAP   0.3    ;# a well edge to the next bus, and bus ends past the last stub
set GP1   0.16   ;# gate strap from w/2 + 0.16 (S/D m1 ends at w/2; m1 space 0.14)
set GP2   0.435  ;# to w/2 + 0.435: over the nfet pads (0.16-0.39) and pfet pads (0.205-0.435)
set GS    0.29   ;# gate side line 0.29 past the last S/D column (0.16 past its via1 pad)
set CAXIS 0.6    ;# Cc m3 plates 1.2 um apart across the axis (capm 1.6, rule 1.2); Cr no nearer
set CAPGY 1.2    ;# Cc to Cr m3 gap: each capm 1.4 from the other's m3 plate (capm.11, 1.34)
set V3GAP 1.2    ;# via3 pads to the Cc plate: its capm 1.45 from their m3 (capm.11, 1.34)
set BARW  0.8    ;# ctl bar half width: over the Cc plates (CAXIS from the axis) by 0.2
set RISE  2.0    ;# m4 riser reaches this far into a cap (its mimcc m4 starts 0.4 in)

# ---------------------------------------------------------------- tiny procedures
set S 1          ;# side: +1 draws the n half (and the axis), -1 the mirror image, the p half
proc i {v} { return [expr {int(round($v * 200))}] }   ;# um to internal units of 5 nm
proc rect {layer x1 y1 x2 y2} {
    set a [expr {$::S * $x1}]
    set b [expr {$::S * $x2}]
    box values [i [expr {min($a, $b)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($a, $b)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}
# a contact centred at (x, y): via1 0.26, via2 0.28, via3 0.32 (the tech's minimum squares)
proc via {type x y} {
    set h [dict get {via1 0.13 via2 0.14 via3 0.16} $type]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# vertical m3 line of width LW from y1 to y2 at x; horizontal m2 bus at y from x1 to x2
proc vline {x y1 y2} { rect m3 [expr {$x - $::LW / 2}] $y1 [expr {$x + $::LW / 2}] $y2 }
proc hbus {y x1 x2} { rect m2 $x1 [expr {$y - $::BUSW / 2}] $x2 [expr {$y + $::BUSW / 2}] }

# one generated device per size, in its own cell, bbox kept in um; returns the cell's name
proc device {kind params} {
    global BB
    set name "sc_cmfb_${kind}_[string map {. p { } _} $params]"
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

# a transistor of width w (L = 0.15, as in spice/tgate.spice): fingers of at most FMAX, at
# least two (one strap per terminal)
proc mos {kind w} {
    set nf [expr {max(2, int(ceil($w / $::FMAX - 1e-9)))}]
    set wf [expr {round(double($w) / $nf * 200) / 200.0}]
    if {$wf < $::FMIN} { error "sc_cmfb.tcl: $kind of $w um gives fingers under $::FMIN um" }
    return [list [device $kind [list w $wf l 0.15 nf $nf]] $wf $nf]
}

# place a cell with its bbox centred at (x, y) of the current side, named; flip = 1 turns
# it sideways on the n side (and not on the p side)
proc place {name x y inst {flip 0}} {
    lassign $::BB($name) x1 y1 x2 y2
    set cx [expr {$::S * $x - ($x1 + $x2) / 2.0}]
    set cy [expr {$y - ($y1 + $y2) / 2.0}]
    box values [i $cx] [i $cy] [i $cx] [i $cy]
    getcell $name child 0 0
    if {($::S < 0) != $flip} { sideways }
    identify $inst
}

# S/D straps and gate C of one transistor centred at (xc, yc): the lower m2 strap on the
# even S/D columns, the upper one on the odd columns; the gate straps along both ends of
# the fingers, joined by a side line on each side listed in sides (+1 outer, -1 inner).
# Returns the x of each side line's centre, for the stubs.
proc wire_mos {xc yc wf nf sides} {
    global SDP LW GP1 GP2 GS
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
    set ga [expr {$nf * $SDP / 2 + $GS}]              ;# side line from here ...
    set gb [expr {$ga + 0.3}]                         ;# ... to here, from the centre
    set x1 [expr {-1 in $sides ? $xc - $gb : $xc - (($nf - 1) * $SDP / 2 + 0.145)}]
    set x2 [expr {1 in $sides ? $xc + $gb : $xc + (($nf - 1) * $SDP / 2 + 0.145)}]
    foreach sy {-1 1} {
        rect m1 $x1 [expr {$yc + $sy * ($wf / 2 + $GP1)}] $x2 [expr {$yc + $sy * ($wf / 2 + $GP2)}]
    }
    set centres {}
    foreach side $sides {
        set xa [expr {$xc + $side * $ga}]
        set xb [expr {$xc + $side * $gb}]
        rect m1 $xa [expr {$yc - $wf / 2 - $GP2}] $xb [expr {$yc + $wf / 2 + $GP2}]
        lappend centres [expr {($xa + $xb) / 2}]
    }
    return $centres
}
# a gate stub: m1 0.3 wide at x from the gate strap at y to the bus at ybus, via1 there
proc stub {x y ybus} {
    set yend [expr {$ybus < $y ? $ybus - 0.2 : $ybus + 0.2}]
    rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $yend
    via via1 $x $ybus
}

# ---------------------------------------------------------------- devices
drc off
set cols {s4 s3 s1 s2}
foreach sw $cols {
    set N($sw) [mos nfet_01v8 [size x${sw}n wn]]
    set P($sw) [mos pfet_01v8 [size x${sw}n wp]]
}
set DN [mos nfet_01v8 [size xdnc w]]
set DP [mos pfet_01v8 [size xdpc w]]
set CC [device cap_mim_m3_1 [list w [size xccn w] l [size xccn l]]]
set CR [device cap_mim_m3_1 [list w [size xcrn w] l [size xcrn l]]]

file delete -force sc_cmfb.mag                        ;# drawn afresh, never read back
load sc_cmfb -quiet
select top cell

# ---------------------------------------------------------------- coordinates
# Columns: the dummies' column on the axis, then four switch columns a side at one pitch.
# Where every switch cell of a row is the same, both rows' rings are equally wide and the
# dummies as tall as the switches, neighbouring rings share one tap column (the usual
# case); otherwise every ring keeps RGAP from the next.
proc ring {name} { return [expr {[halfw $name] - $::WELL}] }   ;# guard ring half width
set ncells [lsort -unique [lmap sw $cols {lindex $N($sw) 0}]]
set pcells [lsort -unique [lmap sw $cols {lindex $P($sw) 0}]]
set HN [tcl::mathfunc::max {*}[lmap c [list {*}$ncells [lindex $DN 0]] {expr {2 * [halfh $c]}}]]
set HP [tcl::mathfunc::max {*}[lmap c [list {*}$pcells [lindex $DP 0]] {expr {2 * [halfh $c]}}]]
set RMAX [tcl::mathfunc::max {*}[lmap c [list {*}$ncells {*}$pcells] {ring $c}]]
set RD [expr {max([ring [lindex $DN 0]], [ring [lindex $DP 0]])}]
set SHARE [expr {[llength $ncells] == 1 && [llength $pcells] == 1
    && [ring $ncells] == [ring $pcells] && [ring [lindex $DN 0]] == [ring [lindex $DP 0]]
    && [halfh [lindex $DN 0]] == [halfh $ncells] && [halfh [lindex $DP 0]] == [halfh $pcells]}]
set RGAP 0.4     ;# ring to ring where not shared (tap spacing 0.27, li 0.17)
if {$SHARE} {
    set PITCH [expr {2 * $RMAX - $TAPW}]
    set X0 [expr {$RD - $TAPW}]
} else {
    set PITCH [expr {2 * $RMAX + $RGAP}]
    set X0 [expr {$RD + $RGAP}]
}
proc xcol {col} { return [expr {$::X0 + $::RMAX + $col * $::PITCH}] }

set y_vbref 0.75
set y_vref  [expr {$y_vbref + $BUSP}]
set n_bot   [expr {$y_vref + $BUSW / 2 + $GAP}]    ;# nfets stand here (common vss rail)
set n_top   [expr {$n_bot + $HN}]
set y_pa    [expr {$n_top + $GAP + $BUSW / 2}]
set y_pb    [expr {$y_pa + $BUSP}]
set y_pab   [expr {$y_pb + $BUSP}]
set y_pbb   [expr {$y_pab + $BUSP}]
set p_bot   [expr {$y_pbb + $BUSW / 2 + $GAP}]
set p_top   [expr {$p_bot + $HP}]                   ;# pfets hang from here (common vdd rail)
set y_trs   [expr {$p_top + $GAP + $BUSW / 2}]
set y_brs   [expr {$y_trs + $BUSP}]
set y_v3    [expr {$y_brs + $BUSP}]
set cc_bot  [expr {$y_v3 + $BUSW / 2 + $V3GAP}]
set cr_bot  [expr {$cc_bot + 2 * [halfh $CC] + $CAPGY}]
set XE 0                                            ;# buses and rails end here

# ---------------------------------------------------------------- one half
proc half {} {
    global cols N P n_bot p_top y_pa y_pb y_pab y_pbb y_vref y_vbref y_trs y_brs \
        y_v3 cc_bot cr_bot CC CR CAXIS RISE LW GAP BARW XE XL
    set side [expr {$::S > 0 ? "n" : "p"}]
    foreach sw $cols col {0 1 2 3} {
        set xc [xcol $col]
        lassign $N($sw) nc nwf nnf
        lassign $P($sw) pc pwf pnf
        set yn [expr {$n_bot + [halfh $nc]}]
        set yp [expr {$p_top - [halfh $pc]}]
        place $nc $xc $yn x${sw}${side}_mn
        place $pc $xc $yp x${sw}${side}_mp
        # gates: s4, s3 close in pa (pfets pab), s1, s2 in pb (pfets pbb)
        set gn [wire_mos $xc $yn $nwf $nnf 1]
        set gp [wire_mos $xc $yp $pwf $pnf 1]
        stub $gn [expr {$yn + $nwf / 2}] [expr {$col < 2 ? $y_pa : $y_pb}]
        stub $gp [expr {$yp - $pwf / 2}] [expr {$col < 2 ? $y_pab : $y_pbb}]
        set XE [expr {max($XE, $gn + 0.15 + $GAP, $gp + 0.15 + $GAP, [xcol $col] + $::RMAX + $GAP)}]
        # inner and outer m3 lines, each on one strap of both devices
        set d [expr {0.12 * min($nnf, $pnf) + 0.16}]    ;# on the narrower device's straps
        set xin($col) [expr {$xc - $d}]
        set xout($col) [expr {$xc + $d}]
        set nlo($col) [expr {$yn - $nwf / 4}]
        set nhi($col) [expr {$yn + $nwf / 4}]
        set plo($col) [expr {$yp - $pwf / 4}]
        set phi($col) [expr {$yp + $pwf / 4}]
        foreach y [list $nlo($col) $plo($col)] { via via2 $xin($col) $y }
        foreach y [list $nhi($col) $phi($col)] { via via2 $xout($col) $y }
    }
    # col 0 inner: ctl, joined in the middle band to the bar on the axis, which runs from
    # the bottom edge (the port) past the dummies into both Cc bottom plates
    vline $xin(0) [expr {$nlo(0) - 0.2}] [expr {$plo(0) + 0.2}]
    set ym [expr {($y_pb + $y_pab) / 2}]
    rect m3 0 [expr {$ym - $LW / 2}] $xin(0) [expr {$ym + $LW / 2}]
    rect m3 0 0 $BARW [expr {$cc_bot + 0.5}]
    # col 1 inner: the sensed node, from the bottom edge (the port) to its via3
    vline $xin(1) 0 [expr {$y_v3 + 0.2}]
    # col 2 and 3 inner: the references from their buses
    vline $xin(2) [expr {$y_vref - 0.2}] [expr {$plo(2) + 0.2}]
    via via2 $xin(2) $y_vref
    vline $xin(3) [expr {$y_vbref - 0.2}] [expr {$plo(3) + 0.2}]
    via via2 $xin(3) $y_vbref
    # outer lines: br (col 0, 3) and tr (col 1, 2) with their straps
    vline $xout(0) [expr {$nhi(0) - 0.2}] [expr {$y_brs + 0.2}]
    vline $xout(1) [expr {$nhi(1) - 0.2}] [expr {$y_trs + 0.2}]
    vline $xout(2) [expr {$nhi(2) - 0.2}] [expr {$y_v3 + 0.2}]
    vline $xout(3) [expr {$nhi(3) - 0.2}] [expr {$cr_bot + 0.5}]
    rect m2 [expr {$xout(1) - 0.2}] [expr {$y_trs - 0.25}] [expr {$xout(2) + 0.2}] [expr {$y_trs + 0.25}]
    rect m2 [expr {$xout(0) - 0.2}] [expr {$y_brs - 0.25}] [expr {$xout(3) + 0.2}] [expr {$y_brs + 0.25}]
    foreach col {1 2} { via via2 $xout($col) $y_trs }
    foreach col {0 3} { via via2 $xout($col) $y_brs }
    # m4 to the top plates. Cc is turned so that its bottom-plate contact (m4 strip) is on
    # the axis side, by ctl, and its top plate's m4 spans xcc2 - w to xcc2 - 0.4. The s
    # riser stands in it (along the m4 from its via3 where col 1 lies beyond); the tr m4
    # runs outward from its via3 to a riser 0.45 um clear of the Cc top plate (m4.5b, 0.4)
    # and of the s via3, into the Cr top plate (0.4 to w from the Cr m3 edge)
    set xcc2 [expr {$CAXIS + 2 * [halfw $CC]}]          ;# outer edge of the Cc m3 plate
    set wcc [size xccn w]
    set xs [expr {min(max($xin(1), $xcc2 - $wcc + 0.45), $xcc2 - 0.75)}]
    set xr [expr {max($xout(2), $xcc2 + 0.3, $xin(1) + 0.85)}]
    # the br line of col 3 rises past Cc: 1.34 um from its capm (capm.11), which ends 0.2
    # inside the m3 plate
    if {$xout(3) - $LW / 2 < $xcc2 - 0.2 + 1.34} {
        error "sc_cmfb.tcl: the br line of col 3 would pass too near Cc; Cc is too wide for the columns"
    }
    if {max($xs, $xin(1)) + 0.8 > $xout(2) - 0.25} {
        error "sc_cmfb.tcl: the s and tr m4 wires would meet; Cc is too wide for the columns"
    }
    via via3 $xin(1) $y_v3
    rect m4 [expr {min($xs, $xin(1)) - 0.25}] [expr {$y_v3 - 0.25}] \
        [expr {max($xs, $xin(1)) + 0.25}] [expr {$y_v3 + 0.25}]
    rect m4 [expr {$xs - 0.25}] [expr {$y_v3 - 0.25}] [expr {$xs + 0.25}] [expr {$cc_bot + $RISE}]
    via via3 $xout(2) $y_v3
    rect m4 [expr {$xout(2) - 0.25}] [expr {$y_v3 - 0.25}] [expr {$xr + 0.25}] [expr {$y_v3 + 0.25}]
    rect m4 [expr {$xr - 0.25}] [expr {$y_v3 - 0.25}] [expr {$xr + 0.25}] [expr {$cr_bot + $RISE}]
    # Cr: its m3 plate over the br line of col 3 and its top plate over the tr riser, no
    # nearer the axis than CAXIS
    set wcr [size xcrn w]
    set WR [expr {2 * [halfw $CR]}]
    set crl [expr {max($CAXIS, $xr + 0.35 - $wcr, $xout(3) + 0.3 - $WR)}]
    if {$crl > $xr - 0.75 || $crl > $xout(3) - 0.3} {
        error "sc_cmfb.tcl: Cr is too narrow to cover both the tr riser and the br line"
    }
    # capacitors: Cc's m3 plate CAXIS from the axis, Cr's at crl
    place $CC [expr {$CAXIS + [halfw $CC]}] [expr {$cc_bot + [halfh $CC]}] xcc${side} 1
    place $CR [expr {$crl + [halfw $CR]}] [expr {$cr_bot + [halfh $CR]}] xcr${side}
    set XE [expr {max($XE, $crl + 2 * [halfw $CR])}]
    set XL(s) $xin(1)
}

foreach ::S {1 -1} { half }
set ::S 1

# ---------------------------------------------------------------- the dummies, on the axis
# source and drain both on ctl: both straps onto the ctl bar; the gate C closed on both
# sides. The nfet (gate pab) reaches its bus with a stub on each side; the pfet (gate pa)
# with one on the axis, so that the two never share an x
lassign $DN dn dnwf dnnf
lassign $DP dp dpwf dpnf
set yn [expr {$n_bot + [halfh $dn]}]
set yp [expr {$p_top - [halfh $dp]}]
place $dn 0 $yn xdnc
place $dp 0 $yp xdpc
foreach xs [wire_mos 0 $yn $dnwf $dnnf {-1 1}] { stub $xs [expr {$yn + $dnwf / 2}] $y_pab }
wire_mos 0 $yp $dpwf $dpnf {-1 1}
stub 0 [expr {$yp - $dpwf / 2 - $GP1}] $y_pa
foreach y [list $yn $yp] wf [list $dnwf $dpwf] {
    foreach sy {-1 1} { via via2 0 [expr {$y + $sy * $wf / 4}] }
}

# ---------------------------------------------------------------- buses, rails, well
foreach y [list $y_vbref $y_vref $y_pa $y_pb $y_pab $y_pbb] { hbus $y -$XE $XE }
# the rails: one mcon row along the nfets' bottom tap (vss) and the pfets' top tap (vdd),
# which all rings share, with m1 over it 0.03 wider (the generators' own contacts, one
# row a device, would leave 0.05 um gaps between rows: mcon.2)
set XT [expr {[xcol 3] + $RMAX - $TAPW / 2}]         ;# the outer rings' outer tap columns
set vss [list [expr {$n_bot + $WELL}] [expr {$n_bot + $WELL + $TAPW}]]
set vdd [list [expr {$p_top - $WELL - $TAPW}] [expr {$p_top - $WELL}]]
foreach rail {vss vdd} {
    lassign [set $rail] y1 y2
    rect viali -$XT $y1 $XT $y2
    rect m1 -$XE [expr {$y1 - 0.03}] $XE [expr {$y2 + 0.03}]
    set $rail [list [expr {$y1 - 0.03}] [expr {$y2 + 0.03}]]
}
# one nwell over the whole pfet row, so that no gap is left between the devices' wells
rect nwell [expr {-$XT - $TAPW / 2 - $WELL}] $p_bot [expr {$XT + $TAPW / 2 + $WELL}] $p_top

# ---------------------------------------------------------------- ports
# label boxes: the bottom ends of the m3 lines, the left ends of the buses and rails; made
# in the order of the .subckt line
proc at_left {layer y1 y2} { return [list $layer [expr {-$::XE}] $y1 [expr {-$::XE + 0.5}] $y2] }
set pin(sp)  [list m3 [expr {-$XL(s) - 0.2}] 0 [expr {-$XL(s) + 0.2}] 0.4]
set pin(sn)  [list m3 [expr {$XL(s) - 0.2}] 0 [expr {$XL(s) + 0.2}] 0.4]
set pin(ctl) [list m3 -0.3 0 0.3 0.4]
foreach {net y} [list vref $y_vref vbref $y_vbref pa $y_pa pb $y_pb pab $y_pab pbb $y_pbb] {
    set pin($net) [at_left m2 [expr {$y - 0.25}] [expr {$y + 0.25}]]
}
set pin(vss) [at_left m1 {*}$vss]
set pin(vdd) [at_left m1 {*}$vdd]
foreach net $PORTS {
    if {![info exists pin($net)]} { error "sc_cmfb.tcl: no pin drawn for port $net" }
    lassign $pin($net) layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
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
puts [format "sc_cmfb: %.2f x %.2f um, DRC errors (Magic, full rules): %s" \
    [expr {$bx2 - $bx1}] [expr {$by2 - $by1}] $errors]
writeall force sc_cmfb {*}[array names BB]
gds write sc_cmfb
quit -noprompt
