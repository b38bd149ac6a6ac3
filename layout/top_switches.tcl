# top_switches layout: S3 of both sides (spice/top_switches.spice), each tgate drawn as
# its two transistors with the kit's device generators, in the manner of
# layout/stage_switches.tcl, with which it shares layout/switch_lib.tcl.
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
set CELL top_switches
set here [file dirname [file normalize [info script]]]
source [file join $here switch_lib.tcl]
set netlist [file join $here .. spice top_switches.spice]

read_netlist $netlist
foreach key {wn wp} {
    if {[size xs3p $key] != [size xs3n $key]} {
        error "top_switches.tcl: xs3p and xs3n differ in $key; the sides must mirror"
    }
}

# ---------------------------------------------------------------- devices
drc off
set N(s3) [mos nfet_01v8 [size xs3n wn]]
set P(s3) [mos pfet_01v8 [size xs3n wp]]

file delete -force top_switches.mag                   ;# drawn afresh, never read back
load top_switches -quiet
select top cell

# ---------------------------------------------------------------- coordinates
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
rails_and_well

# ---------------------------------------------------------------- ports
foreach net {p1e p1eb} {
    set PIN($net) [at_left m2 [expr {$y_bus($net) - 0.25}] [expr {$y_bus($net) + 0.25}]]
}
make_ports

# ---------------------------------------------------------------- check and write
finish [list \
    [format "  rows: N %.2f-%.2f, buses p1e %.2f p1eb %.2f, P %.2f-%.2f, top %.2f" \
        $n_bot $n_top $y_bus(p1e) $y_bus(p1eb) $p_bot $p_top $YT] \
    [format "  s3   x %7.2f  nfet %s  pfet %s" $XC(s3) [lrange $N(s3) 1 2] [lrange $P(s3) 1 2]]]
