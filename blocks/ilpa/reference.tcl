# ILPA sizing: the bias reference's start-up and settling at every corner

namespace eval ::sizing {
    # EN_BIAS rises at edge_s; the run ends at stop_s, sampled every step_s
    variable reference_edge_s 10e-9
    variable reference_stop_s 1e-6
    variable reference_step_s 0.5e-9

    # the quiescent current has settled within this share of its final value,
    # which is the mean of the last final_s of the run
    variable settle_band 0.01
    variable final_s 100e-9

    # the bias and the regulator have this long after EN_BIAS
    variable bias_budget_s 400e-9
}

proc ::sizing::reference_job {folder sizing name} {
    variable reference_edge_s
    variable reference_stop_s
    variable reference_step_s
    set params [dict get $sizing params]
    set corner [dict get $sizing values $name corner]
    set values [concat [common_values $params $corner] [list \
        @EDGE@ [format %.6g $reference_edge_s] @STEP@ [format %.6g $reference_step_s] \
        @STOP@ [format %.6g $reference_stop_s] \
        @RBIAS@ [rppd_text Rbias reference bias [dict get $params bias feed_ohm]] \
        @BIAS_SIDE@ [format %.4fu [dict get $sizing tank bias_side_um]]]]
    return [deck_job $folder reference $values [dict create devices.spice [device_netlists $params]] {}]
}

# Start-up (first past half the final value) and settling (last outside the
# band) after the edge, and the final value, from samples at times
proc ::sizing::settle_times {time samples edge} {
    variable settle_band
    variable final_s
    if {[llength $time] != [llength $samples] || [llength $time] < 2} {
        error "sizing: the start-up waveform holds no samples"
    }
    set end [lindex $time end]
    if {!($end - $final_s > $edge)} {
        error "sizing: the start-up run ends before its final window"
    }
    set tail {}
    foreach t $time v $samples {
        if {$t >= $end - $final_s} {
            lappend tail $v
        }
    }
    set final [mean $tail]
    if {!($final > 0)} {
        error "sizing: the bias reference settles at no current"
    }

    # a slow rise can sit inside the band about its own window's mean
    if {abs([lindex $tail end] - [lindex $tail 0]) > 0.5 * $settle_band * $final} {
        error "sizing: the quiescent current is still moving in the final window"
    }
    set start ""
    set last ""
    foreach t $time v $samples {
        if {$t < $edge} {
            continue
        }
        if {$start eq "" && $v >= 0.5 * $final} {
            set start [expr {$t - $edge}]
        }
        if {abs($v / $final - 1.0) > $settle_band} {
            set last $t
        }
    }
    if {$start eq ""} {
        error "sizing: the quiescent current never reaches half its final value"
    }
    if {$last ne "" && $last >= $end - $final_s} {
        error "sizing: the quiescent current is still outside the band in the final window"
    }
    set settle [expr {$last eq "" ? 0.0 : $last - $edge}]
    return [dict create start_s $start settle_s $settle final_a $final]
}

proc ::sizing::reference_start {folder sizing} {
    variable reference_edge_s
    set names [dict keys [dict get $sizing results]]
    set jobs [lmap name $names {reference_job $folder/$name/reference $sizing $name}]
    spice::simulate_many $jobs
    set start [dict create]
    foreach name $names job $jobs {
        set wave [read_wave [file join [spice::path [lindex $job 0]] wave.txt] {quiescent}]
        dict set start $name [settle_times [dict get $wave time] [dict get $wave quiescent] $reference_edge_s]
    }
    return $start
}

proc ::sizing::report_reference {sizing} {
    set lines [list "Bias reference after EN_BIAS rises, into the stage's bias network: the switch's quiescent current"]
    lappend lines [format "%-8s %10s %10s %10s" corner final_ma start_ns settle_ns]
    dict for {name entry} [dict get $sizing reference] {
        lappend lines [format "%-8s %10.2f %10.1f %10.1f" $name [expr {1e3 * [dict get $entry final_a]}] \
            [expr {1e9 * [dict get $entry start_s]}] [expr {1e9 * [dict get $entry settle_s]}]]
    }
    lappend lines [format "  start is the first time past half the final current, settle the last time outside %.0f %% of it, both from the edge" \
        [expr {100 * $::sizing::settle_band}]]
    return $lines
}

proc ::sizing::judge_reference {sizing} {
    variable bias_budget_s
    set problems {}
    dict for {name entry} [dict get $sizing reference] {
        if {!([dict get $entry settle_s] <= $bias_budget_s)} {
            lappend problems [format "bias reference at %s settles %.1f ns after EN_BIAS, past the %.0f ns that the bias and the regulator have" \
                $name [expr {1e9 * [dict get $entry settle_s]}] [expr {1e9 * $bias_budget_s}]]
        }
    }
    return $problems
}
