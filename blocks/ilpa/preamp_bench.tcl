# ILPA sizing: the preamplifier alone at every corner

namespace eval ::sizing {
    variable bench_periods 96
    variable bench_columns {injected gate supply}

    # largest over least injected current that the plan allows
    variable injection_spread_max 1.25
}

# EMF amplitude of a 50 ohm source that makes the available power
proc ::sizing::source_emf_v {} {
    return [expr {sqrt(8.0 * [available_w] * 50.0)}]
}

proc ::sizing::preamp_job {folder sizing name load_ohm} {
    variable points_per_period
    variable bench_periods
    set params [dict get $sizing params]
    set corner [dict get $sizing values $name corner]
    set period [expr {1.0 / [dict get $params frequency_hz]}]
    positive "preamp bench load at $name" $load_ohm
    set values [concat [common_values $params $corner] [list \
        @RF_V@ [format %.6g [source_emf_v]] @LOAD_OHM@ [format %.6g $load_ohm] \
        @STEP@ [format %.10g [expr {$period / $points_per_period}]] \
        @STOP@ [format %.10g [expr {$bench_periods * $period}]] @PEAK_VECTORS@ [peak_vectors]]]
    return [deck_job $folder preamp $values [dict create devices.spice [device_netlists $params] \
        preamp.spice [preamp_text $params [dict get $sizing design]]]]
}

# The injected fundamental, the load's fundamental and the VDDH power over
# the last measured periods
proc ::sizing::preamp_figures {wave params corner} {
    variable measured_periods
    set period [expr {1.0 / [dict get $params frequency_hz]}]
    foreach column {injected gate supply} {
        set $column [last_periods $wave $column $measured_periods $period]
    }
    set current [magnitude [harmonic $injected 1]]
    if {!($current > 0)} {
        error "sizing: the preamplifier injects no fundamental"
    }
    set power [expr {[dict get $corner params vddh] * [mean $supply]}]
    if {!($power > 0)} {
        error "sizing: the preamplifier draws no power from VDDH"
    }
    return [dict create injected_ma [expr {1e3 * $current}] \
        load_v [magnitude [harmonic $gate 1]] vddh_mw [expr {1e3 * $power}] \
        ma_per_mw [expr {$current / $power}]]
}

# The largest over the least injected current, and the corners that give them
proc ::sizing::injection_spread {figures} {
    if {[dict size $figures] < 2} {
        error "sizing: a spread needs two corners or more"
    }
    set high ""
    set low ""
    dict for {name entry} $figures {
        set current [dict get $entry injected_ma]
        positive "injected current at $name" $current
        if {$high eq "" || $current > $largest} {
            set high $name
            set largest $current
        }
        if {$low eq "" || $current < $least} {
            set low $name
            set least $current
        }
    }
    return [dict create ratio [expr {$largest / $least}] high $high low $low]
}

# The bench at every corner, into the gate tank's loss at the hand code
proc ::sizing::preamp_bench {folder sizing} {
    variable bench_columns
    set params [dict get $sizing params]
    set names [dict keys [dict get $sizing results]]
    set jobs {}
    set loads {}
    foreach name $names {
        set load [expr {1e3 / [dict get $sizing results $name loss_ms]}]
        lappend loads $load
        lappend jobs [preamp_job $folder/$name/preamp $sizing $name $load]
    }
    set bench [dict create]
    foreach name $names load $loads job $jobs quiescent [spice::simulate_many $jobs] {
        set wave [read_wave [file join [spice::path [lindex $job 0]] wave.txt] \
            [concat $bench_columns [peak_columns]]]
        set figures [preamp_figures $wave $params [dict get $sizing values $name corner]]
        dict set figures preamp_peaks [preamp_peaks $wave]
        dict set bench $name [dict merge $quiescent $figures [dict create load_ohm $load]]
    }
    return $bench
}

# The injected current's spread over the corners, in the bench and in the
# transient check's driven runs at the chosen code, against the plan's 25 %
proc ::sizing::injection_problems {sizing} {
    variable injection_spread_max
    set problems {}
    set sources [list bench [dict get $sizing bench]]
    lappend sources "transient check" [driven_runs $sizing]
    foreach {where figures} $sources {
        set spread [injection_spread $figures]
        if {!([dict get $spread ratio] <= $injection_spread_max)} {
            lappend problems [format "injected current in the %s spreads by %.3f over the corners (largest at %s, least at %s), past %.2f" \
                $where [dict get $spread ratio] [dict get $spread high] [dict get $spread low] $injection_spread_max]
        }
    }
    return $problems
}
