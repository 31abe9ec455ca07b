# ILPA lock bench: the edge search on made-up lock responses

source [file join $root blocks ilpa benches edges.tcl]

# locked between two edges, counting the calls
proc edges_band {low high frequency} {
    variable edges_calls
    incr edges_calls
    return [expr {$frequency >= $low && $frequency <= $high}]
}

proc edges_check {name low high} {
    variable edges_calls
    set edges_calls 0
    ok edges_$name [list apply {{low high} {
        lassign [bench::edge_search [list ::t::edges_band $low $high] 2.4e9 1] upper span
        assert {$upper <= $high && $high - $upper <= 10e6 && $span <= 10e6} "upper edge $upper against $high, span $span"
        lassign [bench::edge_search [list ::t::edges_band $low $high] 2.4e9 -1] lower span
        assert {$lower >= $low && $lower - $low <= 10e6 && $span <= 10e6} "lower edge $lower against $low, span $span"
    } ::t} $low $high]
}

# unequal edges, in both orders
edges_check unequal_high_wider 2.345e9 2.473e9
edges_check unequal_low_wider 2.327e9 2.455e9

# Adler's phase drift past the edges of a stage at an injection ratio of 5,
# where eq. (4) in its linear form gives 600 MHz a side and the true edges
# lie 183 MHz below and 231 MHz above 2.4 GHz. A step locks when the drift
# over 24 periods stays under 3 degrees.
proc edges_adler {frequency} {
    set low 2.217e9
    set high 2.631e9
    set centre [expr {($low + $high) / 2.0}]
    set half [expr {($high - $low) / 2.0}]
    set offset [expr {abs($frequency - $centre)}]
    set beat [expr {$offset > $half ? sqrt($offset ** 2 - $half ** 2) : 0.0}]
    return [expr {360.0 * $beat * 24.0 / $frequency < 3.0}]
}
ok edges_adler_ratio_5 {
    lassign [bench::edge_search ::t::edges_adler 2.4e9 1] upper
    lassign [bench::edge_search ::t::edges_adler 2.4e9 -1] lower
    assert {abs($upper - 2.631e9) <= 10e6} "upper edge $upper against 2.631 GHz"
    assert {abs($lower - 2.217e9) <= 10e6} "lower edge $lower against 2.217 GHz"
}

# a bracket whose outer end locks is widened, never bisected as it stands:
# 2560 MHz locks, so the bracket goes on from there at 320 MHz in 5 steps
ok edges_widened {
    lassign [bench::edge_search [list ::t::edges_band 2.2e9 2.75e9] 2.4e9 1] upper span steps
    assert {abs($upper - 2.75e9) <= 10e6 && $steps == 5} "upper $upper after $steps steps"
}
# 2560 and 2880 MHz lock, and so does 3520 MHz past the last doubling
fails edges_too_wide "bench: the stage still locks 640 MHz from 2880.0 MHz, past the widest bracket" {
    bench::edge_search [list ::t::edges_band 1e9 4e9] 2.4e9 1
}
fails edges_inner_unlocked "bench: the bracket's inner end at 2400.0 MHz does not lock" {
    bench::edge_search [list ::t::edges_band 2.5e9 2.6e9] 2.4e9 1
}
fails edges_bad_sign "bench: an edge search goes up (1) or down (-1), not '0'" {
    bench::edge_search [list ::t::edges_band 2.3e9 2.5e9] 2.4e9 0
}

# a span just past a power of two of the resolution takes one more step
ok edges_steps {
    foreach {span steps} {160e6 4 160.1e6 5 10e6 0 10.1e6 1} {
        assert {[bench::bisection_steps $span] == $steps} "[bench::bisection_steps $span] steps for $span"
    }
}
