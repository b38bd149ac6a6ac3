# ncff_ota.tcl - layout of the NCFF OTA (spice/ncff_ota.spice) from the kit's device
# generators. Run by `make layout` (scripts/layout.sh) inside build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ncff_ota.tcl
# Writes ncff_ota.gds in the current folder, prints the centroids of
# the matched devices and the DRC count, and quits.
#
# Every size (w, l, nf, MIM w/l, tgate wn/wp) is read from spice/ncff_ota.spice by
# instance name when the script runs; the floor plan below sets only the order of the
# units and how each device's fingers are split among them.
#
# Floor plan (um; the cell is centred on x = 0, rows bottom to top; row centres y at
# the present sizes, printed again by each run):
#   Each unit is one generator call with its own guard ring, whose top and bottom carry
#   metal-1 rails; the rings of a row stand 0.3 apart and their wells overlap.
#   D = dummy (gate, source and drain on the ring's supply); A, B = a pair's devices.
#        y     row                                   devices
#   N1  5.1    D S 5a 5b 5c 5d 5e D                  S = xmg (output CM sense, a tail unit),
#                                                    the tail units side by side
#   N2  16.3   D A B B A D                           xm1/xm2, 2 units of 2 fingers each
#   N3  25.1   D A B B A D                           xm3/xm4, 2 units of 2 fingers each
#   S6n 32.6   one unit of 16 fingers                xs6's NMOS
#   S6p 41.1   one unit of 16 fingers                xs6's PMOS
#   P1  49.6   D A B A B A B A B A B D               xm6c/xm7c, single fingers
#   P2  58.0   D X A B A B A B A B A B X D           xm6/xm7, single fingers; X = xmd, their
#                                                    diode, one finger at each end
#   P3  72.3   D A B A B A B A B A B D               xm8/xm9, 5 units of 3 fingers each
#   N4  86.2   D A B A B A B A B A B D               xm10/xm11, single fingers
#   N5  94.2   D Nn A B A B Np D                     xm12/xm13, 2 units of 5 fingers;
#                                                    xmnn beside xm12, xmnp beside xm13
#   SFn        xsfp | xsfn NMOS, one finger each, mirrored (gfp vff | vff gfn)
#   SFp        xsfp | xsfn PMOS, 0.42 um; both refresh rows: one metal-2 track, cut
#              between its nets, gfp's segment left and gfn's right
#   Channels: left of the rows the p side's nets, vertical in metal 3, 1.2 apart
#   (tail s1p d6p o1p vss outp p1 p1b gfp inp cmc1 vdd, inner to outer), right of them the
#   n side's (tail s1n d6n o1n vss outn gfn inn cmc1 vdd); cmc2 up the axis in metal 3.
#   Further out C1 (2 x 2 MIM units, each within the generator's 30 um) level with S6p,
#   and the level-shift capacitor above it; the right side mirrors the left.
#   Metal 1: inside the units, and the rails. Metal 2: horizontal tracks across each
#   row, several per net, out to the net's channel track. Metal 3: the channels.
#   Metal 4: the capacitors' plates out to the channels. vff: one metal-3 link in the
#   middle, between the two refresh rows.

# ---------------------------------------------------------------- netlist
set cell ncff_ota
set here [expr {[info script] ne "" ? [file dirname [file normalize [info script]]] : [file join [pwd] .. .. layout]}]
set netlist [file join $here .. spice ncff_ota.spice]

source [file join $here netlist.tcl]
set devs [read_netlist $netlist]
proc par {inst key {default ""}} {
    set p [dict get $::devs $inst params]
    if {[dict exists $p $key]} { return [dict get $p $key] }
    if {$default ne ""} { return $default }
    error "$inst has no $key in the netlist"
}

# ---------------------------------------------------------------- tiny procedures
# Magic's internal unit is 5 nm here (sky130A.magicrc: scalegrid 1 2)
proc I {x} { return [expr {int(round($x * 200.0))}] }
proc rect {layer x0 y0 x1 y1} {
    box values [I [expr {min($x0,$x1)}]] [I [expr {min($y0,$y1)}]] \
               [I [expr {max($x0,$x1)}]] [I [expr {max($y0,$y1)}]]
    paint $layer
}
proc grid {x} { return [expr {round($x * 200.0) / 200.0}] }
# contact tiles at their smallest: via1 0.15 + 2 x 0.055, via2 0.2 + 2 x 0.04,
# via3 0.2 + 2 x 0.06 (the tech file's squares-grid borders); a via1 gets metal 1 0.03
# beyond its tile on two opposite sides (via.5a), along the wire it sits on (v or h)
proc via {kind x y {along v}} {
    set x [grid $x]; set y [grid $y]
    set h [dict get {via1 0.13 via2 0.14 via3 0.16} $kind]
    if {$kind eq "via1"} {
        set ex [expr {$along eq "h" ? 0.16 : 0.13}]; set ey [expr {$along eq "h" ? 0.13 : 0.16}]
        rect metal1 [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    }
    rect $kind [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
# the end of a wire that runs to a channel track at xv: its far edge
proc past {xv from} { return [expr {$xv + ($xv > $from ? 0.3 : -0.3)}] }
proc hwire {layer x0 x1 y {t 0.3}} { rect $layer $x0 [expr {$y-$t/2}] $x1 [expr {$y+$t/2}] }
proc vwire {layer x y0 y1 {t 0.6}} { rect $layer [expr {$x-$t/2}] $y0 [expr {$x+$t/2}] $y1 }
proc fmt {x} { return [format %.3f $x] }

# ---------------------------------------------------------------- one unit
# A generator device with its guard ring; returns its geometry relative to its centre.
# Active units get a metal-1 gate ring (bars over both rows of poly contacts, joined on
# the left: below l = 0.26 um the generator alternates the contacts top and bottom);
# dummies get metal 1 from every finger and gate to the ring's rails.
proc unit {model w l nf dummy} {
    set name [string map {. p} "ncff_ota_[string range $model 14 17]_w${w}_l${l}_nf${nf}"]
    if {$dummy} { append name _dummy }
    if {[info exists ::ucells($name)]} { return $::ucells($name) }
    load $name
    set p [sky130::${model}_defaults]
    dict set p w $w; dict set p l $l; dict set p nf $nf
    dict set p viagt 100; dict set p viagb 100   ;# metal-1 rails on the ring's top and bottom
    sky130::${model}_draw $p
    select top cell
    lassign [box values] x0 y0 x1 y1
    # ring contact centre: 0.18 (well or tap surround) + 0.085 (half a tap contact) inside
    set gx [expr {($x1 - $x0) / 200.0 - 0.53}]
    set ry [expr {($y1 - $y0) / 400.0 - 0.265}]
    # finger pitch: core = ring - 2 (0.28 diff-tap + 0.06 surround) - 0.17, and
    # core = nf * pitch + 0.29 (two contact columns' surround)
    set dx [expr {($gx - 0.85 - 0.29) / $nf}]
    set cols {}
    for {set j 0} {$j <= $nf} {incr j} { lappend cols [expr {($j - $nf / 2.0) * $dx}] }
    set xa [lindex $cols 0]; set xb [lindex $cols end]
    # gate bar: 0.155 above the stripe end, 0.14 below the rail (0.23 tall at ry)
    set b0 [expr {$w / 2.0 + 0.155}]; set b1 [expr {$ry - 0.255}]
    if {$dummy} {
        rect metal1 [expr {$xa-0.13}] [expr {$w/2.0-0.2}] [expr {$xb+0.13}] $ry
        rect metal1 [expr {$xa-0.13}] [expr {-$w/2.0+0.2}] [expr {$xb+0.13}] [expr {-$ry}]
    } else {
        # the riser: 0.14 wide, 0.14 from the first stripe's via pad (0.13 a side)
        rect metal1 [expr {$xa-0.41}] $b0 [expr {$xb+0.115}] $b1
        rect metal1 [expr {$xa-0.41}] [expr {-$b0}] [expr {$xb+0.115}] [expr {-$b1}]
        rect metal1 [expr {$xa-0.41}] [expr {-$b1}] [expr {$xa-0.27}] $b1
    }
    # rings 0.3 apart (tap spacing 0.27), not sharing a side: the generator's corner
    # contacts of two rings on one side would overlap in part; the wells still overlap
    set ::ucells($name) [dict create name $name pitch [expr {$gx + 0.47}] ry $ry cols $cols w $w \
        bar [grid [expr {($b0 + $b1) / 2.0}]]]
    return $::ucells($name)
}

# ---------------------------------------------------------------- floor plan
# row: name model {unit ...}; unit: {device fingers {even-column net, odd-column net} gate}
# device is an instance (tgates: INSTANCE.n or .p) or "dummy"; fingers per unit.
proc size {dev} {
    # {model finger-width l total-fingers} of a device, from the netlist
    lassign [split $dev .] inst half
    set d [dict get $::devs $inst]
    if {[dict get $d model] eq "tgate"} {
        # tgate: L = 0.15 (spice/tgate.spice); fingers chosen here
        set w [par $inst [expr {$half eq "n" ? "wn" : "wp"}]]
        set f [expr {$w > 20 ? 16 : 1}]   ;# S6: 16 x 5 um; refresh: one finger each
        return [list sky130_fd_pr__[expr {$half eq "n" ? "nfet" : "pfet"}]_01v8 \
            [expr {double($w) / $f}] 0.15 $f]
    }
    set nf [par $inst nf 1]
    # first-stage pair and cascodes: no nf in the netlist; 4 fingers each
    if {$inst in {xm1 xm2 xm3 xm4}} { set nf 4 }
    return [list [dict get $d model] [expr {double([par $inst w]) / $nf}] [par $inst l] $nf]
}
proc fingers {dev units} {
    set nf [lindex [size $dev] 3]
    if {$nf % $units} { error "$dev: $nf fingers do not split into $units units" }
    return [expr {$nf / $units}]
}
proc ab {a b nets_a nets_b gate_a gate_b want} {
    # interdigitated pair A B A B ...: as near want units a device as divide its fingers
    set nf [lindex [size $a] 3]
    set units 1
    for {set u 1} {$u <= $nf} {incr u} {
        if {$nf % $u == 0 && abs($u - $want) < abs($units - $want)} { set units $u }
    }
    set fa [fingers $a $units]; set fb [fingers $b $units]
    set out {}
    for {set i 0} {$i < $units} {incr i} {
        lappend out [list $a $fa $nets_a $gate_a] [list $b $fb $nets_b $gate_b]
    }
    return $out
}
proc abba {a b nets_a nets_b gate_a gate_b} {
    # common centroid of two units per device: A B B A
    set fa [fingers $a 2]; set fb [fingers $b 2]
    return [list [list $a $fa $nets_a $gate_a] [list $b $fb $nets_b $gate_b] \
                 [list $b $fb $nets_b $gate_b] [list $a $fa $nets_a $gate_a]]
}
# Sources take the even columns, so the leftmost stripe of a unit, beside its gate
# ring's metal-1 riser, is a source: no drain runs along a gate (Miller coupling).
set D {dummy 1 {} {}}
set tail {}
foreach inst [lsort [dict keys $devs xm5*]] { lappend tail [list $inst 1 {vss tail} vbn] }
# the output CM loop's sense device, a tail unit of its own beside the tail units
set tail [linsert $tail 0 [list xmg 1 {vss cmc1} cmc2]]
set rows [list \
  [list N1 [concat [list $D] $tail [list $D]]] \
  [list N2 [concat [list $D] [abba xm1 xm2 {tail s1p} {tail s1n} inp inn] [list $D]]] \
  [list N3 [concat [list $D] [abba xm3 xm4 {s1p o1p} {s1n o1n} vbc vbc] [list $D]]] \
  [list S6n [list [list xs6.n [lindex [size xs6.n] 3] {o1p o1n} p1]]] \
  [list S6p [list [list xs6.p [lindex [size xs6.p] 3] {o1p o1n} p1b]]] \
  [list P1 [concat [list $D] [ab xm6c xm7c {d6p o1p} {d6n o1n} vbp vbp 5] [list $D]]] \
  [list P2 [concat [list $D [list xmd 1 {vdd cmc1} cmc1]] [ab xm6 xm7 {vdd d6p} {vdd d6n} cmc1 cmc1 5] \
                [list [list xmd 1 {vdd cmc1} cmc1] $D]]] \
  [list P3 [concat [list $D] [ab xm8 xm9 {vdd outp} {vdd outn} o1p o1n 5] [list $D]]] \
  [list N4 [concat [list $D] [ab xm10 xm11 {vss outp} {vss outn} cmc2 cmc2 5] [list $D]]] \
  [list N5 [concat [list $D [list xmnn [fingers xmnn 1] {outn outn} gfn]] \
                [ab xm12 xm13 {vss outp} {vss outn} gfn gfp 2] \
                [list [list xmnp [fingers xmnp 1] {outp outp} gfp] $D]]] \
  [list SFn [list [list xsfp.n 1 {gfp vff} p1] [list xsfn.n 1 {vff gfn} p1]]] \
  [list SFp [list [list xsfp.p 1 {gfp vff} p1b] [list xsfn.p 1 {vff gfn} p1b]]] \
]
# sides of the channel nets (inner to outer); gate-only nets end, labelled, left.
# vss lies between o1 and out (the common source's gate and drain: no Miller coupling);
# vdd outermost, where C1's bottom plates join it in metal 3
set chan(left)  {tail s1p d6p o1p vss outp p1 p1b gfp inp cmc1 vdd}
set chan(right) {tail s1n d6n o1n vss outn p1 p1b gfn inn cmc1 vdd}
set gateonly {vbn vbc vbp}
# cmc2 (gates only, N1 to N4) runs up the cell's axis in metal 3, over the rows: the same
# distance from every p and n net, and a third of a channel track's length
set axisnets {cmc2}
set row_gap 1.4     ;# between the wells/taps of two rows (diff to n-well 0.34, margin)
set chan_gap 1.5    ;# from the widest row to the first channel track
set chan_pitch 1.2  ;# metal-3 tracks 0.6 wide, 0.6 apart
set track_pitch 0.6 ;# metal-2 tracks 0.3 wide inside a row
set max_tracks 3    ;# a net's tracks a row: 0.1 mA each at most, less wire capacitance

# ---------------------------------------------------------------- units and rows
# only the GDS is written; a .mag of these cells left in this folder would be loaded
# under the new drawing
foreach f [glob -nocomplain ${cell}.mag ${cell}_*.mag] { file delete $f }
load $cell
set placed {}     ;# {device x y fingers} for the centroids
set rowinfo {}
set ytop 0.0
foreach row $rows {
    lassign $row rname units
    # the row's model, finger width and length come from its first real device
    set ref [lindex [lsearch -inline -not -index 0 $units dummy] 0]
    lassign [size $ref] model fw fl
    set fw [expr {round($fw * 100) / 100.0}]   ;# finger width on a 10 nm grid
    set geo {}; set total 0.0
    foreach u $units {
        lassign $u dev nf
        if {$dev ne "dummy"} {
            lassign [size $dev] m2 w2 l2
            if {abs(round($w2*100)/100.0 - $fw) > 1e-6 || $l2 != $fl || $m2 ne $model} {
                error "row $rname: $dev is not the size of $ref"
            }
        }
        set g [unit $model $fw $fl $nf [expr {$dev eq "dummy"}]]
        lappend geo $g
        set total [expr {$total + [dict get $g pitch]}]
    }
    set ry [dict get [lindex $geo 0] ry]
    set yc [grid [expr {$ytop + ($ytop > 0 ? $row_gap : 0) + $ry + 0.265}]]
    set ytop [expr {$yc + $ry + 0.265}]
    load $cell
    set x [expr {-$total / 2.0}]
    set cx {}
    foreach u $units g $geo {
        set x [expr {$x + [dict get $g pitch] / 2.0}]
        getcell [dict get $g name] child 0 0 parent [fmt $x]um [fmt $yc]um
        lappend cx $x
        if {[lindex $u 0] ne "dummy"} {
            lappend placed [list [lindex $u 0] $x $yc [lindex $u 1]]
        }
        set x [expr {$x + [dict get $g pitch] / 2.0}]
    }
    puts "row $rname: y [fmt $yc], [llength $units] units"
    lappend rowinfo [dict create name $rname units $units geo $geo cx $cx yc $yc ry $ry \
        w $fw half [expr {$total / 2.0 + 0.03}] model $model]
}
set half 0.0
foreach r $rowinfo { set half [expr {max($half, [dict get $r half])}] }
foreach side {left right} s {-1 1} {
    set k 0
    foreach net $chan($side) {
        set xv($side,$net) [expr {$s * ($half + $chan_gap + 0.3 + $k * $chan_pitch)}]
        incr k
    }
    set xout($side) [expr {$s * ($half + $chan_gap + $k * $chan_pitch)}]
}
proc side_of {net} {
    set out {}
    foreach side {left right} { if {[info exists ::xv($side,$net)]} { lappend out $side } }
    return $out
}
# points where each channel net is reached: net -> {y ...}
proc reach {side net y} { lappend ::reach($side,$net) $y }

# ---------------------------------------------------------------- wiring inside rows
foreach r $rowinfo {
    set yc [dict get $r yc]; set ry [dict get $r ry]; set w [dict get $r w]
    set units [dict get $r units]; set geo [dict get $r geo]; set cx [dict get $r cx]
    set supply [expr {[string match *nfet* [dict get $r model]] ? "vss" : "vdd"}]
    # source/drain nets of the row, in order of first use
    set nets {}
    foreach u $units {
        foreach n [lindex $u 2] { if {$n ni $nets} { lappend nets $n } }
    }
    # metal-2 tracks across the fingers: centres within w/2 - 0.16 of the middle, so
    # that a via1 tile stays 0.03 inside the finger's metal-1 stripe; as many as fit at
    # track_pitch, up to max_tracks a net. Where the row has a supply net, it takes every
    # other track, the outer ones beside the gate tracks included: a shield between
    # each signal and the gates and between the two sides of a pair.
    set span [expr {$w - 0.32}]
    set fit [expr {$span < $track_pitch ? 1 : int(floor($span / $track_pitch)) + 1}]
    set signals [lsearch -all -inline -not $nets $supply]
    set k [llength $signals]
    set order {}
    if {$supply in $nets && 2 * $k + 1 <= $fit} {
        set c [expr {min($max_tracks, ($fit - 1) / (2 * $k))}]
        lappend order $supply
        for {set i 0} {$i < $c} {incr i} { foreach n $signals { lappend order $n $supply } }
    } elseif {[llength $nets] <= $fit} {
        set c [expr {min($max_tracks, $fit / [llength $nets])}]
        for {set i 0} {$i < $c} {incr i} { set order [concat $order $nets] }
    }
    set n [llength $order]
    set tracks {}
    for {set i 0} {$i < $n} {incr i} {
        set y [grid [expr {$n == 1 ? 0.0 : -$span/2.0 + $i * $span / ($n - 1)}]]
        lappend tracks [list [lindex $order $i] $y]
    }
    # the refresh rows share one track, gfp's segment left and gfn's right, mirrored about
    # the axis: tracks stacked in y put gfp and gfn at unequal distances from the p1 gate
    # bar, and the clock's 1.9 fC difference on the feedforward gates gave the stage a
    # 4.8 mV input offset once extracted
    set split_track [expr {$n == 0 || [dict get $r name] in {SFn SFp}}]
    if {$split_track} { set tracks {{{} 0.0}} }
    # vias from every finger stripe to its net's tracks
    set xmin 1e9; set xmax -1e9
    foreach u $units g $geo x $cx {
        lassign $u dev nf cn gate
        if {$dev eq "dummy"} continue
        set j 0
        foreach c [dict get $g cols] {
            set net [lindex $cn [expr {$j % 2}]]
            foreach t $tracks {
                if {[lindex $t 0] eq $net || $split_track} {
                    via via1 [expr {$x + $c}] [expr {$yc + [lindex $t 1]}]
                }
            }
            set xmin [expr {min($xmin, $x + $c)}]; set xmax [expr {max($xmax, $x + $c)}]
            lappend colx($net,[dict get $r name]) [expr {$x + $c}]
            incr j
        }
    }
    if {!$split_track} {
        foreach t $tracks {
            lassign $t net y
            set x0 [expr {$xmin - 0.2}]; set x1 [expr {$xmax + 0.2}]
            foreach side [side_of $net] {
                if {$side eq "left"} { set x0 [expr {$xv(left,$net) - 0.3}] } \
                else { set x1 [expr {$xv(right,$net) + 0.3}] }
                via via2 $xv($side,$net) [expr {$yc + $y}]
                reach $side $net [expr {$yc + $y}]
            }
            hwire metal2 $x0 $x1 [expr {$yc + $y}]
        }
    } else {
        # one track shared by the nets: each stripe's via joins the net's own segment;
        # the first net runs left, the last right, the others between their stripes
        set y $yc
        foreach net $nets {
            set xs [lsort -real $colx($net,[dict get $r name])]
            set x0 [expr {[lindex $xs 0] - 0.13}]; set x1 [expr {[lindex $xs end] + 0.13}]
            foreach side [side_of $net] {
                if {$side eq "left"} { set x0 [expr {$xv(left,$net) - 0.3}] } \
                else { set x1 [expr {$xv(right,$net) + 0.3}] }
                via via2 $xv($side,$net) $y
                reach $side $net $y
            }
            hwire metal2 $x0 $x1 $y 0.34   ;# 0.34: 0.03 beyond the via tile (met2.5)
            set segment($net,[dict get $r name]) [list $x0 $x1 $y]
        }
    }
    # gate tracks: the first gate net on the top bars, a second one on the bottom bars
    set gates {}
    foreach u $units { if {[lindex $u 0] ne "dummy" && [lindex $u 3] ni $gates} { lappend gates [lindex $u 3] } }
    set bar [dict get [lindex $geo 0] bar]
    foreach gate $gates sgn {1 -1} {
        if {$gate eq ""} continue
        set y [expr {$yc + $sgn * $bar}]
        set x0 1e9; set x1 -1e9
        foreach u $units x $cx {
            if {[lindex $u 3] eq $gate} {
                via via1 $x $y h
                set x0 [expr {min($x0, $x - 0.3)}]; set x1 [expr {max($x1, $x + 0.3)}]
            }
        }
        if {$gate in $axisnets} {
            set x0 [expr {min($x0, -0.4)}]; set x1 [expr {max($x1, 0.4)}]
            via via2 0.0 $y
            lappend ::axis($gate) $y
        }
        if {$gate in $gateonly} {
            set x0 [expr {$xout(left) - 0.5}]
            set portat($gate) [list metal2 [expr {$x0 + 0.3}] $y]
        }
        foreach side [side_of $gate] {
            if {$side eq "left"} { set x0 [expr {$xv(left,$gate) - 0.3}] } \
            else { set x1 [expr {$xv(right,$gate) + 0.3}] }
            via via2 $xv($side,$gate) $y
            reach $side $gate $y
        }
        hwire metal2 $x0 $x1 $y
    }
    # rails: metal 1 along the rings' top and bottom rails, out to the supply tracks of
    # both channels, up to metal 3 there
    set rh [dict get $r half]
    foreach sgn {1 -1} {
        set y [expr {$yc + $sgn * $ry}]
        foreach side {left right} s {-1 1} {
            set xs $xv($side,$supply)
            hwire metal1 [expr {-$s * ($rh - 0.3)}] [expr {$xs + $s * 0.3}] $y 0.23   ;# the ring's rail
            via via1 $xs $y h; via via2 $xs $y
            # metal 2 0.085 beyond the via1 cut along x (met2.5), 0.05 beyond via2's
            rect metal2 [expr {$xs - 0.25}] [expr {$y - 0.15}] [expr {$xs + 0.25}] [expr {$y + 0.15}]
            reach $side $supply $y
        }
    }
    dict set r tracks $tracks
    lappend rows2 $r
}
set rowinfo $rows2

# vff: the refresh rows' middle, metal 3 from the NMOS row's top vff track to the PMOS
# row's vff segment
set rn [lindex $rowinfo end-1]; set rp [lindex $rowinfo end]
set y0 [lindex $segment(vff,[dict get $rn name]) 2]
lassign $segment(vff,SFp) sx0 sx1 y1
set xm [expr {($sx0 + $sx1) / 2.0}]
via via2 $xm $y0; via via2 $xm $y1
vwire metal3 $xm [expr {$y0 - 0.3}] [expr {$y1 + 0.3}]
if {$xm < [lindex [lsort -real $colx(vff,SFn)] 0] || $xm > [lindex [lsort -real $colx(vff,SFn)] end]} {
    error "the vff link misses the NMOS row's vff track"
}
set portat(vff) [list metal3 $xm [expr {($y0 + $y1) / 2.0}]]

# ---------------------------------------------------------------- capacitors
# generator offsets (sky130A.tcl, cap_mim_m3_1): the top plate is centred 0.73 left of
# the unit's bottom plate; bottom plate 0.93 beyond the cap in x, 0.2 in y; the bottom
# plate's via3 strip spans w/2 + 0.43 .. w/2 + 0.91; arrayed units are w + 3.06 and
# l + 1.6 apart.
proc mim {name w l nx ny} {
    load $name
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w; dict set p l $l; dict set p nx $nx; dict set p ny $ny
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    select top cell
    lassign [box values] x0 y0 x1 y1
    return [list [expr {($x1 - $x0) / 400.0}] [expr {($y1 - $y0) / 400.0}]]
}
set c1w [par xc1p w]; set c1l [par xc1p l]
if {[par xc1n w] != $c1w || [par xc1n l] != $c1l} { error "xc1p and xc1n differ" }
set c1n [expr {int(ceil(max($c1w, $c1l) / 30.0))}]   ;# units a side: the generator's 30 um
set uw [expr {$c1w / $c1n}]; set ul [expr {$c1l / $c1n}]
lassign [mim ncff_ota_c1 $uw $ul $c1n $c1n] c1hx c1hy
set clw [par xclp w]; set cll [par xclp l]
if {[par xcln w] != $clw || [par xcln l] != $cll} { error "xclp and xcln differ" }
if {max($clw, $cll) > 30} { error "xclp: over the generator's 30 um; split it as C1 is" }
lassign [mim ncff_ota_cl $clw $cll 1 1] clhx clhy
load $cell
# C1 beside the first-stage rows, level with S6p, the level shift 3 um above it
set yc1 [expr {[dict get [lindex $rowinfo 4] yc]}]
set ycl [expr {$yc1 + $c1hy + 3.0 + $clhy}]
foreach side {left right} s {-1 1} pn {p n} {
    # C1: c1n x c1n units; bottom plates (vdd) joined in metal 3 across the gaps between
    # columns and run to vdd's track; the top plates' stubs (metal 4, at the array's top
    # edge, as are the bottom plates' strips) raised and joined by a bar 0.6 above that
    # edge (metal-4 space 0.3)
    set xc [expr {$xout($side) + $s * (1.5 + $c1hx)}]
    getcell ncff_ota_c1 child 0 0 parent [fmt $xc]um [fmt $yc1]um
    if {$s > 0} { sideways }
    set cpx [expr {$uw + 3.06}]
    for {set i 1} {$i < $c1n} {incr i} {
        set xg [expr {$xc + ($i - $c1n / 2.0) * $cpx}]   ;# the 1.2 gap between two columns
        rect metal3 [expr {$xg - 0.6}] [expr {$yc1 - $c1hy}] [expr {$xg + 0.6}] [expr {$yc1 + $c1hy}]
    }
    rect metal3 [expr {$xc - $s * $c1hx}] [expr {$yc1 - 1}] $xv($side,vdd) [expr {$yc1 + 1}]
    reach $side vdd $yc1
    set ybar [expr {$yc1 + $c1hy + 0.6}]
    for {set i 0} {$i < $c1n} {incr i} {
        set xs [expr {$xc - $s * (($i - ($c1n - 1) / 2.0) * $cpx - 0.73)}]
        rect metal4 [expr {$xs - 0.26}] [expr {$yc1 + $c1hy - 0.1}] [expr {$xs + 0.26}] $ybar
    }
    set far [expr {$xc + $s * (($c1n - 1) / 2.0 * $cpx + 0.73 + 0.26)}]
    hwire metal4 $far [past $xv($side,o1$pn) $far] [expr {$ybar + 0.3}] 0.6
    via via3 $xv($side,o1$pn) [expr {$ybar + 0.3}]
    reach $side o1$pn [expr {$ybar + 0.3}]
    # level shift: top plate (inp/inn) up and over the bottom plate's strip, bottom
    # plate (gfp/gfn) from its strip, both in metal 4 to their tracks
    set xc [expr {$xout($side) + $s * (1.5 + $clhx)}]
    getcell ncff_ota_cl child 0 0 parent [fmt $xc]um [fmt $ycl]um
    if {$s > 0} { sideways }
    set xt [expr {$xc + $s * 0.73}]
    set ys [expr {$ycl + $cll / 2.0 + 0.14 + 0.3 + 0.3}]
    rect metal4 [expr {$xt - 0.3}] [expr {$ycl + $cll / 2.0 - 1.0}] [expr {$xt + 0.3}] [expr {$ys + 0.3}]
    hwire metal4 [expr {$xt + $s * 0.3}] [past $xv($side,in$pn) $xt] $ys 0.6
    via via3 $xv($side,in$pn) $ys
    reach $side in$pn $ys
    set xb [expr {$xc - $s * ($clw / 2.0 + 0.67)}]
    hwire metal4 $xb [past $xv($side,gf$pn) $xb] $ycl 0.6
    via via3 $xv($side,gf$pn) $ycl
    reach $side gf$pn $ycl
}

# ---------------------------------------------------------------- channel tracks
foreach key [array names reach] {
    lassign [split $key ,] side net
    set ys [lsort -real $reach($key)]
    vwire metal3 $xv($side,$net) [expr {[lindex $ys 0] - 0.4}] [expr {[lindex $ys end] + 0.4}]
    if {$side eq "left" || ![info exists reach(left,$net)]} {
        set portat($net) [list metal3 $xv($side,$net) [expr {[lindex $ys 0] - 0.25}]]
    }
}

foreach net $axisnets {
    set ys [lsort -real $axis($net)]
    vwire metal3 0.0 [expr {[lindex $ys 0] - 0.4}] [expr {[lindex $ys end] + 0.4}]
    set portat($net) [list metal3 0.0 [lindex $ys 0]]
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
proc centroid {dev} {
    set sx 0.0; set sy 0.0; set n 0
    foreach p $::placed {
        lassign $p d x y f
        if {$d eq $dev} { set sx [expr {$sx + $x * $f}]; set sy [expr {$sy + $y * $f}]; incr n $f }
    }
    return "([fmt [expr {$sx / $n}]], [fmt [expr {$sy / $n}]])"
}
foreach {a b} {xm1 xm2 xm3 xm4 xm6c xm7c xm6 xm7 xm8 xm9 xm10 xm11 xm12 xm13 xmnn xmnp} {
    puts "centroid $a [centroid $a]  $b [centroid $b]"
}
puts "centroid tail [centroid xm5a] .. [centroid xm5e]"
select top cell
lassign [box values] x0 y0 x1 y1
puts "cell $cell: [fmt [expr {($x1 - $x0) / 200.0}]] x [fmt [expr {($y1 - $y0) / 200.0}]] um"
drc check
drc catchup
set count 0
foreach {why boxes} [drc listall why] {
    incr count [llength $boxes]
    puts "DRC: [llength $boxes] x $why, first at [lmap v [lindex $boxes 0] {fmt [expr {$v / 200.0}]}]"
    if {[info exists ::env(DRC_DUMP)]} { foreach b $boxes { puts "DRCBOX {$why} [lmap v $b {fmt [expr {$v / 200.0}]}]" } }
}
puts "DRC errors (Magic, $cell): $count"
gds write $cell
quit -noprompt
