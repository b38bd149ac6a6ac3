# raw.test - meas/raw.tcl: the strict reader of ngspice ASCII raw files.

source [file join [file dirname [file normalize [info script]]] common.tcl]

# ---- files it must read ----

test raw-1.1 {a file written by ngspice-45: header, vectors, point count} -body {
    set plots [raw::read [case rc_ngspice.raw]]
    set p [lindex $plots 0]
    list [llength $plots] [dict get $p name] [dict get $p flags] [dict get $p vars] \
        [llength [raw::vec $p time]] [llength [raw::vec $p v(b)]]
} -result {1 {Transient Analysis} real {time v(clk) v(b) v(ref)} 167 167}

test raw-1.2 {ngspice-45 file: values as simulated (RC of tau 4 ns)} -body {
    set p [lindex [raw::read [case rc_ngspice.raw]] 0]
    set t [raw::vec $p time]
    set b [raw::vec $p v(b)]
    # the input step is centred on 10 ns: 20 ns later v(b) = 1 - exp(-5)
    list [near [lindex $t 0] 0 0] [near [lindex $t end] 70e-9 1e-15] \
        [near [wave::at $t $b 30e-9] [expr {1 - exp(-5)}] 2e-3] \
        [lmap x [lsort -unique -real [raw::vec $p v(ref)]] { expr {double($x)} }] \
        [wave::check $t $b]
} -result {ok ok ok 0.0 167}

test raw-1.3 {generated file: every value in its place} -body {
    set p [lindex [raw::read [case tiny.raw]] 0]
    lmap v {time v(a) v(b)} { lmap x [raw::vec $p $v] { format %g $x } }
} -result {{0 1e-09 2e-09 3e-09 4e-09} {0 2 4 6 8} {-0.001 -0.001 -0.001 -0.001 -0.001}}

test raw-1.4 {vector names match without regard to case} -body {
    set p [lindex [raw::read [case tiny.raw]] 0]
    expr {double([lindex [raw::vec $p V(A)] 4])}
} -result 8.0

test raw-1.5 {several plots: all read, raw::plot takes the last matching one} -body {
    set plots [raw::read [case multiplot.raw]]
    set names {}
    foreach p $plots { lappend names [dict get $p name] }
    set tr [raw::plot $plots Transient*]
    set op [raw::plot $plots operating*]
    list $names [llength [raw::vec $tr time]] [expr {double([lindex [raw::vec $tr v(a)] end])}] \
        [expr {double([raw::vec $op v(b)])}]
} -result {{{Operating Point} {Transient Analysis} {Transient Analysis}} 5 8.0 -0.5}

test raw-1.6 {no plot of that name} -body {
    raw::plot [raw::read [case tiny.raw]] AC*
} -returnCodes error -match glob -result {no plot matches "AC\*" (plots: Transient Analysis)}

test raw-1.7 {no vector of that name} -body {
    raw::vec [lindex [raw::read [case tiny.raw]] 0] v(c)
} -returnCodes error -match glob -result {*has no vector "v(c)"*}

# ---- files it must refuse ----

test raw-2.1 {missing file} -body {
    raw::read [case no_such_file.raw]
} -returnCodes error -match glob -result {raw file *no_such_file.raw: no such file}

test raw-2.2 {a folder is not a raw file} -body {
    raw::read [file join $::meas_root tests cases]
} -returnCodes error -match glob -result {*not a readable file}

test raw-2.3 {truncated inside the values} -body {
    raw::read [case truncated.raw]
} -returnCodes error -match glob -result {*truncated: plot "Transient Analysis" ends at point 3 value 2*}

test raw-2.4 {truncated inside the last number, which still reads as one} -body {
    raw::read [case truncated_number.raw]
} -returnCodes error -match glob -result {*truncated: the last line has no line end}

test raw-2.5 {a non-number among the values} -body {
    raw::read [case garbled_value.raw]
} -returnCodes error -match glob -result {*line 21: not a number: "4.0e+0O"}

test raw-2.6 {nan among the values} -body {
    raw::read [case nan_value.raw]
} -returnCodes error -match glob -result {*not a number: "nan"}

test raw-2.7 {No. Variables larger than the variables listed} -body {
    raw::read [case wrong_nvars.raw]
} -returnCodes error -match glob -result {*expected variable 3 as "index name type", got "Values:"}

test raw-2.8 {No. Points larger than the points given} -body {
    raw::read [case wrong_npoints_more.raw]
} -returnCodes error -match glob -result {*truncated: plot "Transient Analysis" ends at point 5 value 0 of 6 points*}

test raw-2.9 {No. Points smaller than the points given} -body {
    raw::read [case wrong_npoints_fewer.raw]
} -returnCodes error -match glob -result {*more values than the 4 points*}

test raw-2.10 {a point index out of order} -body {
    raw::read [case wrong_index.raw]
} -returnCodes error -match glob -result {*expected point 2 as "index value"*}

test raw-2.11 {a required header line missing} -body {
    raw::read [case no_plotname.raw]
} -returnCodes error -match glob -result {*missing header line "Plotname:"*}

test raw-2.12 {binary data instead of Values:} -body {
    raw::read [case binary.raw]
} -returnCodes error -match glob -result {*expected "Values:", got "Binary:"}

test raw-2.13 {empty file} -body {
    raw::read [case empty.raw]
} -returnCodes error -match glob -result {*empty file: no plot found}

test raw-2.14 {errors carry the RAW error code} -body {
    catch {raw::read [case garbled_value.raw]} msg opts
    dict get $opts -errorcode
} -result {RAW PARSE}

cleanupTests
