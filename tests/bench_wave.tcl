# Made-up locked waveforms for the fft and drain bench tests

source [file join $root blocks ilpa benches run.tcl]

set bench_period [expr {1.0 / 2.4e9}]

# Within limit of a hand figure, which catches a factor of 2 or a flipped sign
proc bench_compare {what value hand {limit 0.001}} {
    if {!(abs($value - $hand) <= $limit * abs($hand))} {
        error [format "%s = %.6g, the hand figure is %.6g" $what $value $hand]
    }
}

# A wrdata file of 48 periods at points a period, in the column order of
# benches/lib/locked.ctl. columns overrides the quiet defaults, each an
# expression in theta (the carrier's phase) and period (the period count).
proc bench_wave {name columns {points 64}} {
    variable bench_period
    set defaults {out {sin($theta)} drain 0.9 gate 1.0 feed -0.02 pa_v 0.9 pa_i -0.02
        high_v 3.3 high_i -0.003 en_bias_v 3.3 en_bias_i 0.0 en_inj_v 3.3 en_inj_i -1e-5
        trim0_v 0.0 trim0_i 0.0 trim1_v 0.0 trim1_i 0.0 trim2_v 3.3 trim2_i 0.0
        plate0 1.2 plate1 1.2 plate2 0.0}
    set lambdas {}
    foreach column $::bench::columns {
        set body [expr {[dict exists $columns $column] ? [dict get $columns $column] : [dict get $defaults $column]}]
        lappend lambdas [list {theta period} [list expr $body] ::t]
    }
    set lines {}
    for {set index 0} {$index < 48 * $points} {incr index} {
        set theta [expr {2.0 * acos(-1) * $index / $points}]
        set period [expr {$index / $points}]
        set time [expr {$index * $bench_period / $points}]
        set fields {}
        foreach lambda $lambdas {
            lappend fields $time [apply $lambda $theta $period]
        }
        lappend lines [join $fields " "]
    }
    set folder [file join $::t::root build tests benches]
    file mkdir $folder
    set path [file join $folder $name.txt]
    spice::write_text $path "[join $lines \n]\n"
    return $path
}
