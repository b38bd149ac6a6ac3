# fit.tcl - the NCFF form fitted to a measured open-loop response (architecture.md
# section 4):
#
#   A(s) = G / ((1 + s/p1)(1 + s/p2)) + Af / (1 + s/p2),   G = A1 A2
#
# so A0 = G + Af and z = p1 (1 + G/Af). For given p1, p2 the form is linear in G and Af:
# those two come from a weighted least-squares solve (weights 1/|A|, so every point counts
# by its relative error), and p1, p2 from a grid over both signs of p1, then a simplex
# (Nelder-Mead, tcllib) on log |p1| and log p2. Frequencies in Hz. A negative p1 is a
# right-half-plane pole, with G and A0 negative: the form is the usual one above |p1|
# and changes sign below it.

package require math::optimize

namespace eval ncff {
    namespace export fit
    variable min_points 20
    variable pi 3.14159265358979
}

# ncff::Basis f p1 p2 -- the form's two terms at f: a = b/(1 + j f/p1), b = 1/(1 + j f/p2),
# as {ar ai br bi}.
proc ncff::Basis {f p1 p2} {
    set x2 [expr {$f / $p2}]
    set d2 [expr {1.0 + $x2 * $x2}]
    set br [expr {1.0 / $d2}]
    set bi [expr {-$x2 / $d2}]
    set x1 [expr {$f / $p1}]
    set d1 [expr {1.0 + $x1 * $x1}]
    return [list [expr {($br + $bi * $x1) / $d1}] [expr {($bi - $br * $x1) / $d1}] $br $bi]
}

# ncff::Solve fs hs p1 p2 -- G, Af and the weighted squared residual for poles p1, p2 (Hz).
# fs: frequencies; hs: {re im} pairs.
proc ncff::Solve {fs hs p1 p2} {
    set saa 0.0; set sbb 0.0; set sab 0.0; set sah 0.0; set sbh 0.0; set shh 0.0
    foreach f $fs h $hs {
        lassign $h hr hi
        set w2 [expr {1.0 / ($hr * $hr + $hi * $hi)}]
        lassign [Basis $f $p1 $p2] ar ai br bi
        set saa [expr {$saa + $w2 * ($ar * $ar + $ai * $ai)}]
        set sbb [expr {$sbb + $w2 * ($br * $br + $bi * $bi)}]
        set sab [expr {$sab + $w2 * ($ar * $br + $ai * $bi)}]
        set sah [expr {$sah + $w2 * ($ar * $hr + $ai * $hi)}]
        set sbh [expr {$sbh + $w2 * ($br * $hr + $bi * $hi)}]
        set shh [expr {$shh + 1.0}]
    }
    set det [expr {$saa * $sbb - $sab * $sab}]
    if {$det <= 1e-30 * $saa * $sbb} {
        return [list 0.0 0.0 Inf]
    }
    set g [expr {($sah * $sbb - $sab * $sbh) / $det}]
    set af [expr {($saa * $sbh - $sab * $sah) / $det}]
    # residual sum |G a + Af b - H|^2 / |H|^2 = shh - 2(G sah + Af sbh) + G^2 saa + ...
    set r [expr {$shh - 2.0 * ($g * $sah + $af * $sbh) + $g * $g * $saa
                 + 2.0 * $g * $af * $sab + $af * $af * $sbb}]
    return [list $g $af [expr {max($r, 0.0)}]]
}

# ncff::Model f g af p1 p2 -- the form at f, as {re im}.
proc ncff::Model {f g af p1 p2} {
    lassign [Basis $f $p1 $p2] ar ai br bi
    return [list [expr {$g * $ar + $af * $br}] [expr {$g * $ai + $af * $bi}]]
}

# ncff::fit fs hs -- fit the form to the response hs ({re im} pairs) at fs (Hz, rising).
# Returns a dict: g af a0 p1 p2 fz (Hz; p1 signed) err_db err_deg (the worst magnitude and
# phase differences of the fit from the data over the band). Fails on too few or
# non-finite points, and when no pair of poles gives a finite solve.
proc ncff::fit {fs hs} {
    variable min_points
    if {[llength $fs] != [llength $hs]} {
        return -code error "ncff::fit: [llength $fs] frequencies, [llength $hs] values"
    }
    if {[llength $fs] < $min_points} {
        return -code error "ncff::fit: [llength $fs] points, need $min_points"
    }
    set prev 0.0
    foreach f $fs h $hs {
        if {![string is double -strict $f] || !($f > $prev) || $f == Inf} {
            return -code error "ncff::fit: frequencies must be finite and rising (at \"$f\")"
        }
        set prev $f
        if {[llength $h] != 2} {
            return -code error "ncff::fit: value at $f Hz is not a complex pair: \"$h\""
        }
        lassign $h hr hi
        foreach x [list $hr $hi] {
            if {![string is double -strict $x] || $x != $x || abs($x) == Inf} {
                return -code error "ncff::fit: value at $f Hz is not finite: \"$h\""
            }
        }
        if {$hr == 0 && $hi == 0} {
            return -code error "ncff::fit: the response is zero at $f Hz"
        }
    }
    # grid: |p1| 10 Hz - 10 MHz, p2 100 kHz - 1 GHz, both signs of p1
    set best {}
    foreach sign {1 -1} {
        set bs {}
        for {set i 0} {$i <= 36} {incr i} {
            set p1 [expr {$sign * 10.0 ** (1.0 + $i / 6.0)}]
            for {set k 0} {$k <= 24} {incr k} {
                set p2 [expr {10.0 ** (5.0 + $k / 6.0)}]
                set r [lindex [Solve $fs $hs $p1 $p2] 2]
                if {$bs eq "" || $r < [lindex $bs 0]} {
                    set bs [list $r [expr {log10(abs($p1))}] [expr {log10($p2)}]]
                }
            }
        }
        # the simplex from the best grid point of this sign
        lassign $bs r u v
        set obj [list apply {{fs hs sign u v} {
            lindex [ncff::Solve $fs $hs [expr {$sign * 10.0 ** $u}] [expr {10.0 ** $v}]] 2
        } ::ncff} $fs $hs $sign]
        set res [math::optimize::nelderMead $obj [list $u $v] \
                     -scale {0.1 0.1} -ftol 1e-12 -maxiter 2000]
        lassign [dict get $res x] u v
        set r [dict get $res y]
        if {$best eq "" || $r < [lindex $best 0]} {
            set best [list $r [expr {$sign * 10.0 ** $u}] [expr {10.0 ** $v}]]
        }
    }
    lassign $best r p1 p2
    if {$r == Inf || $r != $r} {
        return -code error "ncff::fit: no pair of poles gives a solution"
    }
    # With z near p2 the two terms also fit with the poles exchanged (the numerator
    # a0 (1 + s/z) is the same): p1 is the first stage's pole, the lower one
    if {$p1 > $p2} {
        lassign [list $p2 $p1] p1 p2
    }
    lassign [Solve $fs $hs $p1 $p2] g af
    set edb 0.0
    set edeg 0.0
    foreach f $fs h $hs {
        lassign [Model $f $g $af $p1 $p2] mr mi
        lassign $h hr hi
        # ratio fit/data
        set d [expr {$hr * $hr + $hi * $hi}]
        set qr [expr {($mr * $hr + $mi * $hi) / $d}]
        set qi [expr {($mi * $hr - $mr * $hi) / $d}]
        set edb [expr {max($edb, abs(10.0 * log10($qr * $qr + $qi * $qi)))}]
        set edeg [expr {max($edeg, abs(atan2($qi, $qr)) * 180.0 / $::ncff::pi)}]
    }
    set a0 [expr {$g + $af}]
    set fz [expr {$af != 0 ? $p1 * (1.0 + $g / $af) : Inf}]
    return [dict create g $g af $af a0 $a0 p1 $p1 p2 $p2 fz $fz err_db $edb err_deg $edeg]
}
