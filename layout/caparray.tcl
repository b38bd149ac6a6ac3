# caparray.tcl - layout of the common-centroid capacitor array (spice/caparray.spice) from
# the kit's MIM generator. Run by `make layout` (scripts/layout.sh) inside build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc caparray.tcl
# Writes caparray.gds in the current folder, prints the size, each capacitor's centroid
# and the DRC count, and quits.
#
# The unit size (w, l) is read from spice/caparray.spice, and each unit's place from its
# instance name: xuCR stands in column C, row R, its nodes (top plate, bottom plate) as
# the netlist gives them. A grid place with no instance holds a dummy.
#
# Floor plan (um at 14.28 um units, printed again by each run; columns 0-4 at x = 0,
# 17.34, ... 69.36, rows 0-2 bottom to top):
#       y            row   units (top plate / bottom plate)
#   56.9-62.3   ch2        row 2's bottom-plate tracks (metal 2)
#   42.2-56.9   row 2      Cfp  Cfn  Csp  Csn  dummy
#   41.0-42.2              gap (1.2)
#   26.3-41.0   row 1      Csn  Cfn  dummy Csp Cfp
#   19.9-26.3   ch1        row 1's bottom-plate tracks
#    5.3-19.9   row 0      dummy Csp Cfp  Csn  Cfn
#   -0.2-5.3    ch0        row 0's bottom-plate tracks
#   Units 1.2 apart in x. Even columns are the generator's unit turned sideways, so that
#   the bottom plates' metal-4 contact strips face each other across columns 1-2 and 3-4
#   and face the bus on the left, and no top plate stands next to another unit's strip;
#   the top plates face each other across columns 0-1 and 2-3, and column 4's faces the
#   spines on the right. The turned units' capacitors sit 1.46 um right of the others',
#   so Cfp (all in even columns) centres 0.97 um right of Cs and Cfn.
#   Bottom plates (left, where the switches stand): each unit's metal-3 plate has a tab
#   into its row's channel and two via2 onto its net's metal-2 track there (vss bsp bfp bsn
#   bfn from the row outward, vss between the plates and the rest); each track runs left
#   to its net's metal-3 line, five lines left of column 0 (vss inner ... bfn outer,
#   x = -9.7 .. -16.1), which hold the ports.
#   Top plates (right, towards the OTA's inputs): per row one metal-5 track for xp (3 um
#   above the row's middle) and one for xn (3 um below), over the units, with a via4 onto
#   each own unit's top plate; right of column 4 (x = 81.1 and 83.7) each net has a
#   vertical metal-4 spine that joins its three tracks and holds its port. Each track
#   crosses as many bottom-plate strips of its side's Cs as of its Cf. No top-plate metal
#   runs over a channel or along the top or bottom edge, which stay free for outputs and
#   clocks.
#   Dummies: the top plate joined to its own bottom-plate strip on metal 4, the plate's
#   tab on the vss track.

# ---------------------------------------------------------------- netlist
set cell caparray
set here [expr {[info script] ne "" ? [file dirname [file normalize [info script]]] : [file join [pwd] .. .. layout]}]
set netlist [file join $here .. spice caparray.spice]

source [file join $here netlist.tcl]
set devs [read_netlist $netlist]

# units: {col row top bottom}; one size for all
set units {}
set uw ""; set ul ""
dict for {inst d} $devs {
    if {![regexp {^xu(\d)(\d)$} $inst -> c r]} { error "$inst: not a unit name xuCR" }
    if {[dict get $d model] ne "sky130_fd_pr__cap_mim_m3_1"} { error "$inst: not a cap_mim_m3_1" }
    set w [dict get $d params w]; set l [dict get $d params l]
    if {$uw eq ""} { set uw $w; set ul $l }
    if {$w != $uw || $l != $ul} { error "$inst: $w x $l, not the units' $uw x $ul" }
    if {max($w, $l) > 30} { error "$inst: over the generator's 30 um" }
    lappend units [list $c $r {*}[dict get $d nodes]]
}
set ncol [expr {1 + [tcl::mathfunc::max 0 {*}[lmap u $units {lindex $u 0}]]}]
set nrow [expr {1 + [tcl::mathfunc::max 0 {*}[lmap u $units {lindex $u 1}]]}]
foreach u $units { set at([lindex $u 0],[lindex $u 1]) [lrange $u 2 3] }
# the dummies: the free places; both plates on vss
for {set c 0} {$c < $ncol} {incr c} {
    for {set r 0} {$r < $nrow} {incr r} {
        if {![info exists at($c,$r)]} { set at($c,$r) {vss vss} }
    }
}
set ports [string tolower $ports]
set tops {xp xn}
# the tracks' order from the row outward and the lines' from the array outward: vss first,
# between the top plates and the other tracks
set bots [concat vss [lmap p $ports {expr {$p in $tops || $p eq "vss" ? [continue] : $p}}]]
foreach u $units {
    if {[lindex $u 2] ni $tops} { error "unit [lrange $u 0 1]: top plate on [lindex $u 2], not xp or xn" }
    if {[lindex $u 3] ni $bots} { error "unit [lrange $u 0 1]: bottom plate [lindex $u 3] is no port" }
}

# ---------------------------------------------------------------- tiny procedures
# Magic's internal unit is 5 nm here (sky130A.magicrc: scalegrid 1 2)
proc I {x} { return [expr {int(round($x * 200.0))}] }
proc rect {layer x0 y0 x1 y1} {
    box values [I [expr {min($x0,$x1)}]] [I [expr {min($y0,$y1)}]] \
               [I [expr {max($x0,$x1)}]] [I [expr {max($y0,$y1)}]]
    paint $layer
}
proc fmt {x} { return [format %.3f $x] }
# contact tiles: via2 0.2 + 2 x 0.04, via4 0.8 + 2 x 0.19 (metal 4's enclosure)
proc via {kind x y} {
    set h [dict get {via2 0.14 via4 0.59} $kind]
    rect $kind [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# ---------------------------------------------------------------- the unit
# generator offsets (sky130A.tcl, cap_mim_m3_1), unit not turned: the metal-3 plate is the
# cell's box; the capacitor (capm) is centred 0.73 left of the box's centre and the top
# plate's metal 4 lies 0.195 inside it; the bottom plate's via3 strip (metal 4) spans
# w/2 + 0.43 .. w/2 + 0.91 in x and l/2 + 0.14 either side in y.
# Magic stacks no via4 on a MIM contact (mimcc), and at full coverage the contacts fill the
# top plate: the contacts leave a band BAND wide on the plate's far side from the strip
# (ccov, anchored east), where the via4 to metal 5 stands on metal 4 drawn over the band.
set BAND 2.1
load caparray_unit
box values 0 0 0 0
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w $uw; dict set p l $ul
dict set p ccov [format -%.4f [expr {100.0 * (1.0 - $BAND / ($uw - 0.4))}]]
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
select top cell
lassign [box values] x0 y0 x1 y1
if {$x0 != -$x1 || $y0 != -$y1} { error "the generated unit is not centred on its origin" }
set hx [expr {$x1 / 200.0}]; set hy [expr {$y1 / 200.0}]
set capx -0.73                                   ;# capm centre, unit not turned
set tophx [expr {$uw / 2.0 - 0.195}]; set tophy [expr {$ul / 2.0 - 0.195}]
set stripx [expr {$uw / 2.0 + 0.67}]             ;# strip centre
set bandx [expr {$capx - $uw / 2.0 + 0.2 + $BAND / 2.0}]   ;# the band's centre: the via4's x
load $cell

# ---------------------------------------------------------------- named numbers (um)
set GX   1.2    ;# plate to plate in x: the generator's own array spacing (capm.11 holds)
set GY   1.2    ;# plate to plate in y where no channel: capm 1.4 from the other plate (capm.11, 1.34)
set TP   1.0    ;# track pitch in a channel (metal 2 0.5 wide, 0.5 apart)
set T0   1.0    ;# first track's centre from its row's plate edge
set TAB  1.0    ;# tab width (metal 3), two via2 cuts side by side
set KEEP 1.15   ;# a tab's end to the other row's plate: that row's capm 1.35 away (capm.11)
set LW   0.8    ;# bus line width (metal 3), LP apart
set LP   1.6
set LG   1.2    ;# column 0's plate to the first bus line
set TT   3.0    ;# top-plate tracks (metal 5, 1.6 wide) this far above (xp) and below (xn) a row's middle
set M5W  1.6
set SG   3.0    ;# column 4's plate to the first spine: the spines' fringe to the bottom plates stays small
set SW   1.4    ;# spine width (metal 4), SP between the two
set SP   1.2

# ---------------------------------------------------------------- coordinates
set nb [llength $bots]
set reach [expr {$T0 + ($nb - 1) * $TP + 0.25}]   ;# the channel's depth used by tracks and tabs
set HE $reach                                     ;# a channel at the cell's edge
set HC [expr {$reach + $KEEP}]                    ;# a channel between two rows
# row r's tabs go down (-1), the top row's up (+1)
proc dir {r} { return [expr {($r == $::nrow - 1 && $::nrow > 1) ? 1 : -1}] }
set y $HE
for {set r 0} {$r < $nrow} {incr r} {
    if {$r > 0} { set y [expr {$y + ([dir $r] < 0 ? $HC : $GY)}] }
    set yr($r) [expr {$y + $hy}]
    set y [expr {$y + 2 * $hy}]
}
set px [expr {2 * $hx + $GX}]
for {set c 0} {$c < $ncol} {incr c} {
    set xc($c) [expr {$c * $px}]
    set turned($c) [expr {$c % 2 == 0}]
}
set xleft [expr {$xc(0) - $hx}]
set xright [expr {$xc([expr {$ncol - 1}]) + $hx}]
proc sgn {c} { return [expr {$::turned($c) ? -1 : 1}] }
# capm centre of the unit in column c, and its via4's x
proc capc {c} { return [expr {$::xc($c) + [sgn $c] * $::capx}] }
proc bandc {c} { return [expr {$::xc($c) + [sgn $c] * $::bandx}] }

# ---------------------------------------------------------------- units
for {set c 0} {$c < $ncol} {incr c} {
    for {set r 0} {$r < $nrow} {incr r} {
        getcell caparray_unit child 0 0 parent [fmt $xc($c)]um [fmt $yr($r)]um
        if {$turned($c)} { sideways }
        # metal 4 over the band, joined to the contacts' metal 4
        set s [sgn $c]
        rect metal4 [expr {$xc($c) + $s * ($capx - $tophx)}] [expr {$yr($r) - $tophy}] \
                    [expr {$xc($c) + $s * ($capx - $uw / 2.0 + 0.2 + $BAND + 0.3)}] [expr {$yr($r) + $tophy}]
        lassign $at($c,$r) top bot
        identify [expr {$top eq "vss" ? "dummy$c$r" : "xu$c$r"}]
        lappend placed [list $top $bot [capc $c] $yr($r)]
    }
}

# ---------------------------------------------------------------- bottom plates
# tab from the plate's edge into the channel, two via2 cuts onto the net's track
foreach b $bots { set tracks($b) {} }
for {set r 0} {$r < $nrow} {incr r} {
    set d [dir $r]
    set ye [expr {$yr($r) + $d * $hy}]
    for {set c 0} {$c < $ncol} {incr c} {
        set bot [lindex $at($c,$r) 1]
        set k [lsearch $bots $bot]
        set yt [expr {$ye + $d * ($T0 + $k * $TP)}]
        set x $xc($c)
        rect metal3 [expr {$x - $TAB/2}] [expr {$ye - $d * 0.5}] [expr {$x + $TAB/2}] [expr {$yt + $d * 0.25}]
        via via2 [expr {$x - 0.25}] $yt; via via2 [expr {$x + 0.25}] $yt
        dict lappend trackx $bot,$yt [expr {$x + $TAB/2}]
    }
}
# the bus lines left of column 0, each track run left onto its line
foreach b $bots j [lsearch -all $bots *] { set xl($b) [expr {$xleft - $LG - $LW/2 - $j * $LP}] }
set ylo 1e9; set yhi -1e9
dict for {key xs} $trackx {
    lassign [split $key ,] b yt
    rect metal2 [expr {$xl($b) - $LW/2}] [expr {$yt - 0.25}] [tcl::mathfunc::max {*}$xs] [expr {$yt + 0.25}]
    via via2 $xl($b) $yt
    lappend yl($b) $yt
}
# the ports about the lines' middle, 4 um apart in y so that their names stay apart
foreach b $bots j [lsearch -all $bots *] {
    set ys [lsort -real $yl($b)]
    rect metal3 [expr {$xl($b) - $LW/2}] [expr {[lindex $ys 0] - 0.4}] [expr {$xl($b) + $LW/2}] [expr {[lindex $ys end] + 0.4}]
    set portat($b) [list metal3 $xl($b) [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0 + ($j - ($nb - 1) / 2.0) * 4.0}]]
}

# ---------------------------------------------------------------- top plates
set xsp(xp) [expr {$xright + $SG + $SW/2}]
set xsp(xn) [expr {$xsp(xp) + $SW + $SP}]
foreach t $tops s {1 -1} { set ytk($t) {} }
for {set r 0} {$r < $nrow} {incr r} {
    foreach t $tops s {1 -1} {
        set y [expr {$yr($r) + $s * $TT}]
        set x0 {}
        for {set c 0} {$c < $ncol} {incr c} {
            if {[lindex $at($c,$r) 0] ne $t} continue
            via via4 [bandc $c] $y
            # a turned first unit: on over its own strip too, so that each track crosses
            # as many strips of Cs as of Cf
            if {$x0 eq ""} { set x0 [expr {$turned($c) ? $xc($c) - $hx - 0.5 : [bandc $c] - 0.8}] }
        }
        if {$x0 eq ""} continue
        rect metal5 $x0 [expr {$y - $M5W/2}] [expr {$xsp($t) + 0.8}] [expr {$y + $M5W/2}]
        via via4 $xsp($t) $y
        lappend ytk($t) $y
    }
}
foreach t $tops {
    set y0 [expr {[tcl::mathfunc::min {*}$ytk($t)] - 0.8}]; set y1 [expr {[tcl::mathfunc::max {*}$ytk($t)] + 0.8}]
    rect metal4 [expr {$xsp($t) - $SW/2}] $y0 [expr {$xsp($t) + $SW/2}] $y1
    set portat($t) [list metal4 $xsp($t) [expr {($y0 + $y1) / 2.0}]]
}

# ---------------------------------------------------------------- dummies
# top plate to its own bottom-plate strip: metal 4 across the 1.36 between them
for {set c 0} {$c < $ncol} {incr c} {
    for {set r 0} {$r < $nrow} {incr r} {
        if {[lindex $at($c,$r) 0] ne "vss"} continue
        set s [sgn $c]
        rect metal4 [expr {$xc($c) + $s * ($capx + $tophx - 0.3)}] [expr {$yr($r) - 1.0}] \
                    [expr {$xc($c) + $s * $stripx}] [expr {$yr($r) + 1.0}]
    }
}

# ---------------------------------------------------------------- ports
set i 0
foreach port $ports {
    incr i
    if {![info exists portat($port)]} { error "port $port is not drawn" }
    lassign $portat($port) layer x y
    box values [I [expr {$x - 0.1}]] [I [expr {$y - 0.1}]] [I [expr {$x + 0.1}]] [I [expr {$y + 0.1}]]
    label $port c $layer
    port make $i
}

# ---------------------------------------------------------------- report and write
foreach p $placed {
    lassign $p top bot x y
    if {$top eq "vss"} continue
    lappend cx($top,$bot) $x; lappend cy($top,$bot) $y
}
foreach key [lsort [array names cx]] {
    set n [llength $cx($key)]
    puts "centroid [join [split $key ,] /] ($n units): ([fmt [expr {[tcl::mathfunc::double [expr [join $cx($key) +]]] / $n}]],\
 [fmt [expr {[tcl::mathfunc::double [expr [join $cy($key) +]]] / $n}]])"
}
for {set r 0} {$r < $nrow} {incr r} {
    puts "row $r: plates y [fmt [expr {$yr($r) - $hy}]] .. [fmt [expr {$yr($r) + $hy}]]"
}
select top cell
lassign [box values] x0 y0 x1 y1
puts "cell $cell: x [fmt [expr {$x0 / 200.0}]] .. [fmt [expr {$x1 / 200.0}]], y [fmt [expr {$y0 / 200.0}]] .. [fmt [expr {$y1 / 200.0}]]"
puts "cell $cell: [fmt [expr {($x1 - $x0) / 200.0}]] x [fmt [expr {($y1 - $y0) / 200.0}]] um"
drc style drc(full)
drc check
drc catchup
set count 0
foreach {why boxes} [drc listall why] {
    incr count [llength $boxes]
    puts "DRC: [llength $boxes] x $why, first at [lmap v [lindex $boxes 0] {fmt [expr {$v / 200.0}]}]"
}
puts "DRC errors (Magic, $cell): $count"
gds write $cell
quit -noprompt
