# clock.tcl - edges of the bench clocks. Requires wave.tcl.
# (The namespace ::clock sits beside Tcl's own [clock] command; clock seconds
# and the rest are unaffected.)

namespace eval clock {
    namespace export edges
}

# clock::edges t v level dir -- all times at which the clock v crosses level
# (e.g. vdd/2) in direction dir (rise or fall), in order.
proc clock::edges {t v level dir} {
    return [wave::cross $t $v $level $dir -Inf]
}
