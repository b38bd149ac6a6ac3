# stage_switches layout: the stage's own switches S1, S2, S4 and S5 (spice/stage_switches.spice),
# each tgate drawn as its two transistors with the kit's device generators.
# Run by `make layout` (scripts/layout.sh) inside build/layout/:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/stage_switches.tcl
# It writes stage_switches.mag, one .mag per generated device and stage_switches.gds there,
# prints the size and the DRC count, and quits. Every size (tgate wn/wp) is read from
# spice/stage_switches.spice by instance name, so a resize is a change to the netlist only.
#
# Floor plan (um). x = 0 is the cell's axis: the p side (x < 0) is the mirror image of the
# n side (x > 0), each p device the n device's generated cell turned sideways. S5, which
# joins the two outputs, sits on the axis. y grows upward; the values in brackets are those
# of the present sizes (62.6 x 27.0 um), printed again by each run.
#
#   top edge | bsp  bfp (m3)      facing the capacitor array      bfn  bsn (m3)   [27.0]|
#   band T   | m3 bars joining each bottom plate's two lines, the ports on them         |
#   P row    | S2 S1s S1f S4 pfets | S5 pfet | S4 S1f S1s S2  one nwell, vdd rail on top |
#            |                                                          [16.1-25.9]     |
#   band M   | p2, p1d, p1db, p2b buses (m2), from below: nfet gates reach up, pfet gates |
#            | down; the clocks come in from the left edge              [12.6-15.6]     |
#   N row    | S2 S1s S1f S4 nfets | S5 nfet | S4 S1f S1s S2  vss rail at the bottom     |
#            |                                                          [2.3-12.0]      |
#   band B   | m3 joins (vin's two lines; S5 to its side's output) [1.75], vcm bus (m2)  |
#            | [0.75]                                                                   |
#   0        | vinp voutp (m3)                  axis             voutn vinn vcm (m3)      |
# Column centres [x = 0, 7.7, 15.9, 22.4, 28.4 a side], each column as wide as its wider
# ring, rings 0.4 apart.
# Columns from the axis outward, one tgate each; neighbours share a net, so each shared
# pair of m3 lines is joined straight across:
#   axis   S5   left line voutp, right line voutn (down into band B, across to col 0)
#   col 0  S4   inner vout (down to the bottom edge, the port)   outer bf (up to the top)
#   col 1  S1f  inner bf                                          outer vin (down)
#   col 2  S1s  inner vin (the port at the bottom edge)           outer bs (up)
#   col 3  S2   inner bs (the port at the top edge)               outer vcm (down to its bus)
# The inner m3 line of a column takes the lower S/D strap of both its devices, the outer
# line the upper one; a 0.42 um device (one finger) has one m2 strap to each line instead.
# Layers: li and the contacts are the generators'; m1 gate straps (a C round each device,
# with a stub to its bus) and the rails; m2 S/D straps across each device and the buses;
# m3 one vertical line per switch terminal and the joins.

# ---------------------------------------------------------------- sizes from the netlist
set CELL stage_switches
set here [file dirname [file normalize [info script]]]
source [file join $here switch_lib.tcl]
set netlist [file join $here .. spice stage_switches.spice]

read_netlist $netlist
# the sides mirror each other, so each p switch must equal its n twin
foreach {p n} {xs1sp xs1sn xs1fp xs1fn xs2p xs2n xs4p xs4n} {
    foreach key {wn wp} {
        if {[size $p $key] != [size $n $key]} {
            error "stage_switches.tcl: $p and $n differ in $key; the sides must mirror"
        }
    }
}

# ---------------------------------------------------------------- devices
drc off
# columns from the axis outward: switch, n side instance, nfet gate bus, pfet gate bus
set cols {s4 xs4n p2 p2b  s1f xs1fn p1d p1db  s1s xs1sn p1d p1db  s2 xs2n p2 p2b}
set names {}
foreach {sw inst gn gp} $cols {
    lappend names $sw
    set N($sw) [mos nfet_01v8 [size $inst wn]]
    set P($sw) [mos pfet_01v8 [size $inst wp]]
    set GN($sw) $gn
    set GPB($sw) $gp
}
# S5 on the axis: its nfet closes on p2b, its pfet on p2
set N(s5) [mos nfet_01v8 [size xs5 wn]]
set P(s5) [mos pfet_01v8 [size xs5 wp]]

file delete -force stage_switches.mag                 ;# drawn afresh, never read back
load stage_switches -quiet
select top cell

# ---------------------------------------------------------------- coordinates
# each column as wide as its wider ring (colr), rings RGAP apart
set x [expr {[colr s5] + $RGAP}]
foreach sw $names {
    set XC($sw) [expr {$x + [colr $sw]}]
    set x [expr {$XC($sw) + [colr $sw] + $RGAP}]
}
set XR [expr {$XC(s2) + [colr s2]}]                 ;# outer edge of the outer rings
set HN [tcl::mathfunc::max {*}[lmap sw [list s5 {*}$names] {expr {2 * [halfh [lindex $N($sw) 0]]}}]]
set HP [tcl::mathfunc::max {*}[lmap sw [list s5 {*}$names] {expr {2 * [halfh [lindex $P($sw) 0]]}}]]

set y_vcm   0.75
set y_j     [expr {$y_vcm + $BUSP}]                 ;# the m3 joins of band B
set n_bot   [expr {$y_j + $LW / 2 + $GAP}]          ;# nfets stand here (common vss rail)
set n_top   [expr {$n_bot + $HN}]
set y_bus(p2)   [expr {$n_top + $GAP + $BUSW / 2}]
set y_bus(p1d)  [expr {$y_bus(p2) + $BUSP}]
set y_bus(p1db) [expr {$y_bus(p1d) + $BUSP}]
set y_bus(p2b)  [expr {$y_bus(p1db) + $BUSP}]
set p_bot   [expr {$y_bus(p2b) + $BUSW / 2 + $GAP}]
set p_top   [expr {$p_bot + $HP}]                   ;# pfets hang from here (common vdd rail)
set YT      [expr {$p_top + $GAP + $BARW}]          ;# top edge: the bottom-plate ports
set XE [expr {$XR + $GAP}]                          ;# buses and rails end here

# ---------------------------------------------------------------- one side
proc side {} {
    global names XC GN GPB y_bus y_j y_vcm YT BARW LW PIN
    set s [expr {$::S > 0 ? "n" : "p"}]
    set inst {s4 xs4 s1f xs1f s1s xs1s s2 xs2}
    foreach sw $names {
        lassign [tgate_at $sw $XC($sw) [dict get $inst $sw]$s [cold $sw]] \
            xin($sw) xout($sw) nlo($sw) nhi($sw) plo($sw) phi($sw) gxn gxp ygn ygp
        stub $gxn $ygn $y_bus($GN($sw))
        stub $gxp $ygp $y_bus($GPB($sw))
    }
    # S4 inner: the output, from the bottom edge (the port) up to the pfet's strap
    vline $xin(s4) 0 [expr {$plo(s4) + 0.2}]
    # bf: S4 outer and S1f inner, up to the top edge, joined by the port bar
    vline $xout(s4) [expr {$nhi(s4) - 0.2}] $YT
    vline $xin(s1f) [expr {$nlo(s1f) - 0.2}] $YT
    rect m3 [expr {$xout(s4) - $LW / 2}] [expr {$YT - $BARW}] [expr {$xin(s1f) + $LW / 2}] $YT
    # vin: S1f outer and S1s inner, joined in band B; S1s inner from the bottom edge (the port)
    vline $xout(s1f) [expr {$y_j - $LW / 2}] [expr {$phi(s1f) + 0.2}]
    vline $xin(s1s) 0 [expr {$plo(s1s) + 0.2}]
    join3 $y_j $xout(s1f) $xin(s1s)
    # bs: S1s outer and S2 inner, up to the top edge, joined by the port bar
    vline $xout(s1s) [expr {$nhi(s1s) - 0.2}] $YT
    vline $xin(s2) [expr {$nlo(s2) - 0.2}] $YT
    rect m3 [expr {$xout(s1s) - $LW / 2}] [expr {$YT - $BARW}] [expr {$xin(s2) + $LW / 2}] $YT
    # vcm: S2 outer, down to its bus (on the n side on to the bottom edge, the port)
    vline $xout(s2) [expr {$::S > 0 ? 0 : $y_vcm - 0.2}] [expr {$phi(s2) + 0.2}]
    via via2 $xout(s2) $y_vcm
    # S5's line on this side to the output line of S4
    join3 $y_j [expr {[cold s5]}] $xin(s4)
    # ports of this side, in the cell's own coordinates
    foreach {net x y1 y2} [list vout$s $xin(s4) 0 0.4  vin$s $xin(s1s) 0 0.4] {
        set PIN($net) [list m3 [expr {$::S * $x - $LW / 2}] $y1 [expr {$::S * $x + $LW / 2}] $y2]
    }
    foreach {net a b} [list bf$s $xout(s4) $xin(s1f)  bs$s $xout(s1s) $xin(s2)] {
        set xa [expr {$::S * ($a - $LW / 2)}]
        set xb [expr {$::S * ($b + $LW / 2)}]
        set PIN($net) [list m3 [expr {min($xa, $xb)}] [expr {$YT - $BARW}] [expr {max($xa, $xb)}] $YT]
    }
    if {$::S > 0} {
        set PIN(vcm) [list m3 [expr {$xout(s2) - $LW / 2}] 0 [expr {$xout(s2) + $LW / 2}] 0.4]
    }
}

foreach ::S {1 -1} { side }
set ::S 1

# ---------------------------------------------------------------- S5, on the axis
# left line voutp on the lower straps, right line voutn on the upper ones, both down to
# band B; the nfet's gate (p2b) reaches up past the other buses, the pfet's (p2) down
set d5 [cold s5]
lassign [tgate_at s5 0 xs5 $d5] xl xr n5lo n5hi p5lo p5hi gxn gxp ygn ygp
stub $gxn $ygn $y_bus(p2b)
stub $gxp $ygp $y_bus(p2)
vline $xl [expr {$y_j - $LW / 2}] [expr {$p5lo + 0.2}]
vline $xr [expr {$y_j - $LW / 2}] [expr {$p5hi + 0.2}]

# ---------------------------------------------------------------- buses, rails, well
hbus $y_vcm -$XE $XE
foreach net {p2 p1d p1db p2b} { hbus $y_bus($net) -$XE $XE }
rails_and_well

# ---------------------------------------------------------------- ports
# the m3 ends at the bottom and top edges; the left ends of the buses and rails; made in
# the order of the .subckt line
foreach net {p2 p1d p1db p2b} {
    set PIN($net) [at_left m2 [expr {$y_bus($net) - 0.25}] [expr {$y_bus($net) + 0.25}]]
}
make_ports

# ---------------------------------------------------------------- check and write
set lines [list [format "  rows: N %.2f-%.2f, buses p2 %.2f p1d %.2f p1db %.2f p2b %.2f, P %.2f-%.2f, top %.2f" \
    $n_bot $n_top $y_bus(p2) $y_bus(p1d) $y_bus(p1db) $y_bus(p2b) $p_bot $p_top $YT]]
foreach sw [list s5 {*}$names] {
    lappend lines [format "  %-4s x %7.2f  nfet %s  pfet %s" $sw [expr {$sw eq "s5" ? 0 : $XC($sw)}] \
        [lrange $N($sw) 1 2] [lrange $P($sw) 1 2]]
}
finish $lines
