# ILPA lock bench: the edge search on the injection frequency

namespace eval ::bench {
    # a bracket starts this far out from its locked end, and doubles at most
    # widen_max times while its outer end still locks
    variable bracket_hz 160e6
    variable widen_max 2
    variable resolution_hz 10e6
}

# Steps that leave a bracket of span within the resolution
proc ::bench::bisection_steps {span} {
    variable resolution_hz
    return [expr {max(0, int(ceil(log($span / $resolution_hz) / log(2.0) - 1e-9)))}]
}

# One edge of the range, outward from inner (sign +1 for the upper edge, -1
# for the lower). locked is a command prefix that takes a frequency and
# returns 1 or 0. Returns {edge span steps}, the edge being the last
# frequency that locked, within span of the true edge.
proc ::bench::edge_search {locked inner sign} {
    variable bracket_hz
    variable widen_max
    if {$sign ni {1 -1}} {
        error "bench: an edge search goes up (1) or down (-1), not '$sign'"
    }
    if {![{*}$locked $inner]} {
        error [format "bench: the bracket's inner end at %.1f MHz does not lock" [expr {$inner / 1e6}]]
    }
    set span $bracket_hz
    set widened 0
    while {[{*}$locked [expr {$inner + $sign * $span}]]} {
        if {$widened == $widen_max} {
            error [format "bench: the stage still locks %.0f MHz from %.1f MHz, past the widest bracket" \
                [expr {$span / 1e6}] [expr {$inner / 1e6}]]
        }
        set inner [expr {$inner + $sign * $span}]
        set span [expr {2.0 * $span}]
        incr widened
    }
    set outer [expr {$inner + $sign * $span}]
    set steps [bisection_steps $span]
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($inner + $outer) / 2.0}]
        if {[{*}$locked $middle]} {
            set inner $middle
        } else {
            set outer $middle
        }
    }
    return [list $inner [expr {abs($outer - $inner)}] $steps]
}
