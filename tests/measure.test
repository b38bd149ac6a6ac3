# measure.test - meas/measure.tcl, the command line the benches call: the
# printed "name = value" lines, exit status 0; on failure no figure, the
# reason on stderr as "measure: failed: ...", exit status 1.

source [file join [file dirname [file normalize [info script]]] common.tcl]

# options shared by the cases below
set clk {--clock v(clk) --vdd 1.8}
set pairs {--inp v(inp) --inn v(inn) --outp v(outap) --outn v(outan) --p1 v(p1) --p2 v(p2)
    --vdd 1.8 --from 0}

# figure r name -- the value printed as "name = value" on line 1 of r's stdout
# when r exited 0 with nothing on stderr, else r itself (to show in a failure).
proc figure {r name {line 0}} {
    lassign $r code out err
    set l [lindex [split $out \n] $line]
    if {$code == 0 && $err eq "" && [regexp "^$name = (\\S+)\$" $l -> x]} { return $x }
    return "unexpected: $r"
}

# ---- settle ----

test measure-1.1 {settle, 0 -> +1 V: 27.63 ns, then no turn and no overshoot} -body {
    set r [measure settle [case steps.raw] --outp v(posp) --outn v(posn) {*}$clk \
               --phase 5e-9:60e-9:+]
    list [llength [split [lindex $r 1] \n]] [near [figure $r settle_ns] 27.631 0.2] \
        [near [figure $r excursion_mv 1] 0 1e-3] [near [figure $r overshoot_mv 2] 0 1e-3]
} -result {3 ok ok ok}

test measure-1.2 {settle, 0 -> -1 V with sign -: 27.63 ns} -body {
    near [figure [measure settle [case steps.raw] --outp v(negp) --outn v(negn) {*}$clk \
                      --phase 5e-9:60e-9:-] settle_ns] 27.631 0.2
} -result ok

test measure-1.3 {settle, the -1 V step asked with sign +: fails, nothing printed} -body {
    measure settle [case steps.raw] --outp v(negp) --outn v(negn) {*}$clk --phase 5e-9:60e-9:+
} -match glob -result {1 {} {measure: failed: settle: step vf - v0 = -0.99999* V, expected 1 V*}}

test measure-1.4 {settle, the +1 V step asked with sign -: fails} -body {
    measure settle [case steps.raw] --outp v(posp) --outn v(posn) {*}$clk --phase 5e-9:60e-9:-1
} -match glob -result {1 {} {measure: failed: settle: step vf - v0 = 0.99999* V, expected -1 V*}}

test measure-1.5 {settle, outp and outn swapped reverse the sign: fails} -body {
    measure settle [case steps.raw] --outp v(posn) --outn v(posp) {*}$clk --phase 5e-9:60e-9:+
} -match glob -result {1 {} {measure: failed: settle: step vf - v0 = -0.99999*}}

test measure-1.6 {settle, two phases (a: 20 ns then 30 ns): one line each, in order} -body {
    set r [measure settle [case twophase.raw] --outp v(ap) --outn v(an) {*}$clk \
               --phase 5e-9:75e-9:+ --phase 80e-9:150e-9:-]
    list [near [figure $r settle_ns 0] 20 0.2] [near [figure $r settle_ns 1] 30 0.2] \
        [llength [split [lindex $r 1] \n]] \
        [lmap l [split [lindex $r 1] \n] { lindex $l 0 }]
} -result {ok ok 6 {settle_ns settle_ns excursion_mv excursion_mv overshoot_mv overshoot_mv}}

test measure-1.7 {settle, the same phases given in the reverse order: 30 ns then 20 ns} -body {
    set r [measure settle [case twophase.raw] --outp v(ap) --outn v(an) {*}$clk \
               --phase 80e-9:150e-9:- --phase 5e-9:75e-9:+]
    list [near [figure $r settle_ns 0] 30 0.2] [near [figure $r settle_ns 1] 20 0.2]
} -result {ok ok}

test measure-1.8 {settle, two phases (b: 30 ns then 20 ns), with --name} -body {
    set r [measure settle [case twophase.raw] --outp v(bp) --outn v(bn) {*}$clk \
               --phase 5e-9:75e-9:+ --phase 80e-9:150e-9:- --name settle_amp_ns]
    list [near [figure $r settle_amp_ns 0] 30 0.2] [near [figure $r settle_amp_ns 1] 20 0.2]
} -result {ok ok}

test measure-1.9 {settle, the second phase failing: no line at all, not even the first} -body {
    measure settle [case twophase.raw] --outp v(ap) --outn v(an) {*}$clk \
        --phase 5e-9:75e-9:+ --phase 80e-9:150e-9:+
} -match glob -result {1 {} {measure: failed: settle: step vf - v0 = -1 V, expected 1 V*}}

test measure-1.10 {settle, DR-12: flat, half-size, early, sparse, slewing all fail} -body {
    set r {}
    foreach {file outp outn} {steps.raw v(flat) v(vcm) steps.raw v(half) v(vcm)
            steps.raw v(early) v(vcm) sparse.raw v(posp) v(posn) steps.raw v(slew) v(vcm)} {
        lassign [measure settle [case $file] --outp $outp --outn $outn {*}$clk \
                     --phase 5e-9:60e-9:+] code out err
        lappend r $code $out [regexp {^measure: failed: settle: (trace already within tol|step vf - v0 = 0.49|only 13 samples|not settled)} $err]
    }
    set r
} -result {1 {} 1 1 {} 1 1 {} 1 1 {} 1 1 {} 1}

test measure-1.11 {settle, a ngspice-45 raw file: 27.63 ns} -body {
    near [figure [measure settle [case rc_ngspice.raw] --outp v(b) --outn v(ref) {*}$clk \
                      --phase 5e-9:70e-9:+] settle_ns] 27.631 0.2
} -result ok

test measure-1.12 {settle, no rising clock edge in the phase} -body {
    measure settle [case steps.raw] --outp v(posp) --outn v(posn) {*}$clk --phase 12e-9:60e-9:+
} -match glob -result {1 {} {measure: failed: no rising clock edge through 0.9 V in ?1.2e-*8, 6e-*8?}}

# ---- settle: final value and reset level (design-review LR-3; final.raw) ----
set fin {--inp v(inp) --inn v(inn) --p1 v(p1)}

test measure-1.13 {settle with the sampled input: the good step, 27.63 ns} -body {
    near [figure [measure settle [case final.raw] --outp v(goodp) --outn v(goodn) {*}$clk \
                      {*}$fin --reset 0.5e-9 --phase 5e-9:60e-9:+] settle_ns] 27.631 0.2
} -result ok

test measure-1.14 {settle, a step 2 % short of twice the sampled input: fails} -body {
    measure settle [case final.raw] --outp v(shortp) --outn v(shortn) {*}$clk {*}$fin \
        --reset 0.5e-9 --phase 5e-9:60e-9:+
} -match glob -result {1 {} {measure: failed: settle: final value 0.97999* V is not within 0.5% of the expected 1 V*}}

test measure-1.15 {settle, a kick at the edge: measured from the reset level, 28.01 ns} -body {
    near [figure [measure settle [case final.raw] --outp v(kickp) --outn v(kickn) {*}$clk \
                      {*}$fin --reset 0.5e-9 --phase 5e-9:60e-9:+] settle_ns] \
        [expr {4.0 * log(1100.0)}] 0.2
} -result ok

test measure-1.16 {settle, the kicked step read from the edge: a 1.1 V step, refused} -body {
    measure settle [case final.raw] --outp v(kickp) --outn v(kickn) {*}$clk {*}$fin \
        --phase 5e-9:60e-9:+
} -match glob -result {1 {} {measure: failed: settle: step vf - v0 = 1.1 V, expected 1 V*}}

test measure-1.17 {settle, inputs swapped (twice the input is -1 V): fails} -body {
    measure settle [case final.raw] --outp v(goodp) --outn v(goodn) {*}$clk \
        --inp v(inn) --inn v(inp) --p1 v(p1) --reset 0.5e-9 --phase 5e-9:60e-9:+
} -match glob -result {1 {} {measure: failed: settle: final value 0.99* V is not within 0.5% of the expected -1 V*}}

test measure-1.18 {settle, --inp without --inn and --p1: fails} -body {
    measure settle [case final.raw] --outp v(goodp) --outn v(goodn) {*}$clk --inp v(inp) \
        --phase 5e-9:60e-9:+
} -result {1 {} {measure: failed: --inp, --inn and --p1 go together (the sampled input)}}

test measure-1.19 {settle, no p1 falling edge before the phase: fails} -body {
    measure settle [case final.raw] --outp v(goodp) --outn v(goodn) {*}$clk \
        --inp v(inp) --inn v(inn) --p1 v(clk) --reset 0.5e-9 --phase 5e-9:60e-9:+
} -match glob -result {1 {} {measure: failed: no falling edge of v(clk) before the edge at *}}

# ---- err and gain ----

test measure-2.1 {err: 12 pairs, worst |vout - 2 vin| = 4.3 mV (first cycle)} -body {
    near [figure [measure err [case pairs.raw] {*}$pairs --count 12] err_mv] 4.3 1e-6
} -result ok

test measure-2.2 {err: worst 4.3 mV in the last cycle (offset -1 mV)} -body {
    near [figure [measure err [case pairs.raw] {*}[string map {outap outbp outan outbn} $pairs] \
                      --count 12] err_mv] 4.3 1e-6
} -result ok

test measure-2.3 {gain: 2*(1 - 0.003) gives gain_err_pct = 0.3, for either offset} -body {
    list [near [figure [measure gain [case pairs.raw] {*}$pairs --count 12] gain_err_pct] 0.3 1e-6] \
        [near [figure [measure gain [case pairs.raw] {*}[string map {outap outbp outan outbn} $pairs] \
                           --count 12] gain_err_pct] 0.3 1e-6]
} -result {ok ok}

test measure-2.4 {err: from a later time, fewer edges than --count fails} -body {
    measure err [case pairs.raw] {*}[lrange $pairs 0 end-1] 450e-9 --count 12
} -match glob -result {1 {} {measure: failed: 8 falling edges of v(p2) after 4.5e-*7 s, expected exactly 12}}

test measure-2.5 {gain: 13 asked, 12 edges: fails} -body {
    measure gain [case pairs.raw] {*}$pairs --count 13
} -result {1 {} {measure: failed: 12 falling edges of v(p2) after 0.0 s, expected exactly 13}}

test measure-2.6 {err: more edges than --count fails too} -body {
    measure err [case pairs.raw] {*}$pairs --count 11
} -result {1 {} {measure: failed: 12 falling edges of v(p2) after 0.0 s, expected exactly 11}}

test measure-2.7 {err: --count with a leading zero is decimal (012 is 12)} -body {
    near [figure [measure err [case pairs.raw] {*}$pairs --count 012] err_mv] 4.3 1e-6
} -result ok

test measure-2.8 {err: p1 and p2 swapped read the wrong instants: a different answer} -body {
    set r [measure err [case pairs.raw] {*}[string map {v(p1) v(p2) v(p2) v(p1)} $pairs] \
               --count 12]
    expr {[lindex $r 0] != 0 || abs([figure $r err_mv] - 4.3) > 1}
} -result 1

# ---- doublet ----

test measure-3.1 {doublet, differential +1 V: tail_pct 0.5, tail_tau_ns 30} -body {
    set r [measure doublet [case doublet.raw] --out v(dp) --outn v(dn) {*}$clk \
               --phase 5e-9:210e-9:+ --from 30e-9 --to 200e-9]
    list [near [figure $r tail_pct 0] 0.5 0.01] [near [figure $r tail_tau_ns 1] 30 0.6]
} -result {ok ok}

test measure-3.2 {doublet, single-ended -1 V: tail_pct 2, tail_tau_ns 15} -body {
    set r [measure doublet [case doublet.raw] --out v(neg) {*}$clk \
               --phase 5e-9:210e-9:- --from 30e-9 --to 200e-9]
    list [near [figure $r tail_pct 0] 2.0 0.04] [near [figure $r tail_tau_ns 1] 15 0.3]
} -result {ok ok}

test measure-3.3 {doublet, a window outside the phase fails} -body {
    list [lindex [measure doublet [case doublet.raw] --out v(neg) {*}$clk \
                      --phase 5e-9:210e-9:- --from 5e-9 --to 200e-9] 2] \
        [lindex [measure doublet [case doublet.raw] --out v(neg) {*}$clk \
                      --phase 5e-9:150e-9:- --from 30e-9 --to 200e-9] 2] \
        [lindex [measure doublet [case doublet.raw] --out v(neg) {*}$clk \
                      --phase 5e-9:210e-9:- --from 200e-9 --to 30e-9] 2]
} -match glob -result {{measure: failed: doublet window * must satisfy edge*} {measure: failed: doublet window * must satisfy edge*} {measure: failed: doublet window * must satisfy edge*}}

test measure-3.4 {doublet, a flat trace fails} -body {
    measure doublet [case doublet.raw] --out v(flat) {*}$clk --phase 5e-9:210e-9:+ \
        --from 30e-9 --to 200e-9
} -match glob -result {1 {} {measure: failed: doublet*}}

# ---- ncff: the NCFF fit of a held loop (ncff.raw: p1 -50 kHz, p2 20 MHz, z 40 MHz) ----

test measure-4.1 {ncff: p2 20 MHz, z 40 MHz, p1 -50 kHz, |A0| 73.62 dB, beta 0.45} -body {
    set r [measure ncff [case ncff.raw] --t tl --beta bet --cm cmr]
    list [near [figure $r fp2_mhz 2] 20 0.2] [near [figure $r fz_mhz 3] 40 0.4] \
        [near [figure $r z_over_p2 4] 2 0.02] [near [figure $r fp1_khz 1] -50 0.5] \
        [near [figure $r a0_db 0] 73.62 0.05] [near [figure $r beta_mid 5] 0.45 1e-6]
} -result {ok ok ok ok ok ok}

test measure-4.2 {ncff: a narrower band, 100 kHz to 100 MHz: the same pole and zero} -body {
    set r [measure ncff [case ncff.raw] --t tl --beta bet --band 1e5:1e8]
    list [near [figure $r fp2_mhz 2] 20 0.2] [near [figure $r fz_mhz 3] 40 0.4]
} -result {ok ok}

test measure-4.3 {ncff: T and beta swapped: beta is no capacitive divider, fails} -body {
    measure ncff [case ncff.raw] --t bet --beta tl
} -match glob -result {1 {} {measure: failed: ncff: beta * not a capacitive divider}}

test measure-4.4 {ncff: the output CM 20 dB under the DM: the solve is not trusted} -body {
    measure ncff [case ncff.raw] --t tl --beta bet --cm badcm
} -match glob -result {1 {} {measure: failed: output common mode -20.0 dB of the differential*}}

test measure-4.5 {ncff: a transient file, a missing vector, a band with too few points} -body {
    list [lindex [measure ncff [case steps.raw] --t tl --beta bet] 0] \
        [lindex [measure ncff [case ncff.raw] --t tl --beta nobeta] 0] \
        [lindex [measure ncff [case ncff.raw] --t tl --beta bet --band 1e3:1e4] 0] \
        [lindex [measure ncff [case ncff.raw] --t tl] 0]
} -result {1 1 1 1}

# ---- bad input files ----

foreach {n file why} {
    1 no_such_file.raw {raw file *no_such_file.raw: no such file}
    2 truncated.raw {raw file *truncated.raw: truncated: plot*}
    3 truncated_number.raw {raw file *truncated_number.raw: truncated: the last line has no line end}
    4 garbled_value.raw {raw file *garbled_value.raw, line 21: not a number: "4.0e+0O"}
    5 nan_value.raw {raw file *nan_value.raw, line 25: not a number: "nan"}
    6 wrong_nvars.raw {raw file *wrong_nvars.raw, line 11: expected variable 3*}
    7 wrong_npoints_more.raw {raw file *wrong_npoints_more.raw: truncated*}
    8 wrong_npoints_fewer.raw {raw file *wrong_npoints_fewer.raw, line 28: more values than*}
    9 empty.raw {raw file *empty.raw: empty file*}
} {
    foreach sub {settle err doublet} {
        set opts [dict get {
            settle {--outp v(a) --outn v(b) --clock v(a) --vdd 1.8 --phase 0:4e-9:+}
            err {--inp v(a) --inn v(b) --outp v(a) --outn v(b) --p1 v(a) --p2 v(b)
                 --vdd 1.8 --from 0 --count 1}
            doublet {--out v(a) --clock v(a) --vdd 1.8 --phase 0:4e-9:+ --from 1e-9
                 --to 4e-9}
        } $sub]
        test measure-4.$n.$sub "$sub on $file fails with the reader's reason" -body {
            measure $sub [case $file] {*}$opts
        } -match glob -result [list 1 {} "measure: failed: $why"]
    }
}

# ---- bad command lines ----

foreach {n args why} {
    1 {} {usage: tclsh measure.tcl *}
    2 {settle} {usage: tclsh measure.tcl *}
    3 {settle2 RAW} {unknown subcommand "settle2" *}
    4 {settle RAW --outp v(posp) --outn v(posn) --clock v(clk) --vdd 1.8}
        {missing option --phase for settle}
    5 {settle RAW --outp v(posp) --outn v(posn) --clock v(clk) --vdd 1.8 --phase}
        {option --phase has no value}
    6 {settle RAW --outp v(posp) --outn v(posn) --clock v(clk) --vdd 1,8 --phase 5e-9:60e-9:+}
        {option --vdd needs a number, got "1,8"}
    7 {settle RAW --outp v(posp) --outn v(posn) --clock v(clk) --vdd 1.8 --phase 5e-9:60e-9:x}
        {--phase "5e-9:60e-9:x": SIGN must be + or -, got "x"}
    8 {settle RAW --outp v(posp) --outn v(posn) --clock v(clk) --vdd 1.8 --phase 5e-9:60e-9}
        {--phase must be START:END:SIGN, got "5e-9:60e-9"}
    9 {settle RAW --outp v(posp) --outn v(posn) --clock v(clk) --vdd 1.8 --phase 60e-9:5e-9:+}
        {--phase "60e-9:5e-9:+": END is not after START}
    10 {settle RAW --outp v(posp) --outn v(posn) --clock v(clk) --vdd 1.8 --phase 5e-9:60e-9:+ --vdd 1.8}
        {option --vdd given twice}
    11 {settle RAW --outp v(posp) --outn v(posn) --clock v(clk) --vdd 1.8 --phase 5e-9:60e-9:+ --tols 1e-3}
        {unknown option "--tols" for settle *}
    12 {settle RAW --outp v(pos) --outn v(posn) --clock v(clk) --vdd 1.8 --phase 5e-9:60e-9:+}
        {plot "Transient Analysis" has no vector "v(pos)" *}
    13 {settle RAW --outp v(posp) --outn v(posn) --clock v(clk) --vdd 1.8 --phase 5e-9:60e-9:+ --name 2x}
        {--name must be an identifier, got "2x"}
    14 {err RAW --inp v(posp) --inn v(posn) --outp v(posp) --outn v(posn) --p1 v(clk) --p2 v(clk) --vdd 1.8 --from 0 --count 0}
        {--count needs a positive integer, got "0"}
    15 {err RAW --inp v(posp) --inn v(posn) --outp v(posp) --outn v(posn) --p1 v(clk) --p2 v(clk) --vdd 1.8 --from 0 --count 1.5}
        {--count needs a positive integer, got "1.5"}
    16 {settle RAW --outp v(posp) --outn v(posn) --clock v(clk) --vdd 1.8 --phase 5e-9:60e-9:+ --tol 0}
        {settle: tol must be positive, got 0*}
} {
    test measure-5.$n "command line: $why" -body {
        measure {*}[lmap a $args { expr {$a eq "RAW" ? [case steps.raw] : $a} }]
    } -match glob -result [list 1 {} "measure: failed: $why"]
}

cleanupTests
