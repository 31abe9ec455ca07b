# ILPA sizing: figures of a transient run, from its waveform

namespace eval ::sizing {
    variable points_per_period 64
    variable measured_periods 32

    # free runs: the envelope of two windows of whole periods
    variable early_periods {8 24}
    variable late_periods 32

    # a free run counts when its envelope grows by this factor from the
    # early to the late window, or ends above this amplitude, which the
    # transient check's kick never reaches unaided
    variable growth_min 1.1
    variable amplitude_min_v 0.2

    # -6 dBm available at the input; the PAE figures the budget is
    # worked for
    variable available_dbm -6.0
    variable budget_pae_pct {25 27}
}

# wrdata writes a time and a value for each column on every line
proc ::sizing::read_wave {path columns} {
    if {![file isfile $path]} {
        error "sizing: no waveform $path"
    }
    set wave [dict create time {}]
    foreach column $columns {
        dict set wave $column {}
    }
    set count [expr {2 * [llength $columns]}]
    set number 0
    foreach line [split [spice::read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "sizing: line $number of $path has [llength $fields] fields, not $count"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]
                    || abs($field) == Inf} {
                error "sizing: line $number of $path holds '$field', not a number"
            }
        }
        dict lappend wave time [lindex $fields 0]
        set index 1
        foreach column $columns {
            dict lappend wave $column [lindex $fields $index]
            incr index 2
        }
    }
    if {[llength [dict get $wave time]] < 2} {
        error "sizing: $path holds no waveform"
    }
    return $wave
}

# The last count periods of a uniformly sampled column, checked for spacing
proc ::sizing::last_periods {wave column periods period} {
    variable points_per_period
    set time [dict get $wave time]
    set samples [expr {$periods * $points_per_period}]
    if {[llength $time] < $samples} {
        error "sizing: the waveform has [llength $time] samples, under the $samples of $periods periods"
    }
    set step [expr {$period / $points_per_period}]
    set first [lindex $time end-[expr {$samples - 1}]]
    set last [lindex $time end]
    if {abs(($last - $first) / $step - ($samples - 1)) > 1e-3} {
        error "sizing: the waveform is not sampled at $points_per_period points a period"
    }
    return [lrange [dict get $wave $column] end-[expr {$samples - 1}] end]
}

# Complex amplitude of harmonic k over whole periods of samples
proc ::sizing::harmonic {samples k} {
    variable points_per_period
    set real 0.0
    set imaginary 0.0
    set index 0
    set count [llength $samples]
    if {$count == 0 || $count % $points_per_period} {
        error "sizing: $count samples are not whole periods"
    }
    foreach value $samples {
        set angle [expr {2.0 * [pi] * $k * $index / $points_per_period}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        incr index
    }
    return [list [expr {2.0 * $real / $count}] [expr {2.0 * $imaginary / $count}]]
}

proc ::sizing::magnitude {phasor} {
    lassign $phasor real imaginary
    return [expr {hypot($real, $imaginary)}]
}

# The part of a phasor in phase with a reference phasor, signed
proc ::sizing::in_phase {phasor reference} {
    lassign $phasor real imaginary
    lassign $reference along across
    set size [expr {hypot($along, $across)}]
    if {!($size > 0)} {
        error "sizing: no reference phasor to take a phase from"
    }
    return [expr {($real * $along + $imaginary * $across) / $size}]
}

proc ::sizing::mean {samples} {
    if {![llength $samples]} {
        error "sizing: mean of no samples"
    }
    return [expr {[tcl::mathop::+ {*}$samples] / double([llength $samples])}]
}

# Half the peak-to-peak of each whole period
proc ::sizing::envelope {samples} {
    variable points_per_period
    set levels {}
    for {set start 0} {$start + $points_per_period <= [llength $samples]} {incr start $points_per_period} {
        set period [lrange $samples $start [expr {$start + $points_per_period - 1}]]
        lappend levels [expr {([tcl::mathfunc::max {*}$period] - [tcl::mathfunc::min {*}$period]) / 2.0}]
    }
    return $levels
}

# Frequency from the rising crossings of the mean, interpolated
proc ::sizing::crossing_hz {time samples} {
    set level [mean $samples]
    set crossings {}
    foreach t0 [lrange $time 0 end-1] t1 [lrange $time 1 end] \
            v0 [lrange $samples 0 end-1] v1 [lrange $samples 1 end] {
        if {$v0 < $level && $v1 >= $level} {
            lappend crossings [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
        }
    }
    if {[llength $crossings] < 3} {
        error "sizing: fewer than three crossings, no frequency"
    }
    return [expr {([llength $crossings] - 1) / ([lindex $crossings end] - [lindex $crossings 0])}]
}

proc ::sizing::available_w {} {
    variable available_dbm
    return [expr {1e-3 * pow(10.0, $available_dbm / 10.0)}]
}

# What the preamplifier may draw from VDDH for a PAE, with every other load
# on VDDH and VDDPA counted; none when the stage leaves nothing
proc ::sizing::preamp_budget_w {pout_w pae_pct pa_w vddh_w} {
    set budget [expr {($pout_w - [available_w]) / ($pae_pct / 100.0) - $pa_w - $vddh_w}]
    if {$budget < 0} {
        return none
    }
    return $budget
}

proc ::sizing::driven_figures {wave params corner} {
    variable measured_periods
    variable budget_pae_pct
    set period [expr {1.0 / [dict get $params frequency_hz]}]
    set load [dict get $params load_ohm]
    set vdd [dict get $corner vdd]
    set vddh [dict get $corner params vddh]
    foreach column {out drain gate feed pa high preamp injected} {
        set $column [last_periods $wave $column $measured_periods $period]
    }

    set fundamental [magnitude [harmonic $out 1]]
    if {!($fundamental > 0)} {
        error "sizing: no fundamental at the load"
    }
    set pout [expr {$fundamental ** 2 / (2.0 * $load)}]
    if {!([mean $feed] > 0)} {
        error "sizing: no supply current through the feed"
    }
    set total [expr {[mean [lmap v $out {expr {$v * $v}}]] / $load}]
    set pa_w [expr {$vdd * [mean $pa]}]
    set vddh_w [expr {$vddh * [mean $high]}]
    set preamp_w [expr {$vddh * [mean $preamp]}]
    set others_w [expr {$vddh_w - $preamp_w}]
    set current [harmonic $injected 1]
    set voltage [harmonic $gate 1]
    set figures [dict create pout_w $pout pout_dbm [expr {10.0 * log10($pout / 1e-3)}] \
        total_over_fundamental [expr {$total / $pout}] \
        h2_dbc [expr {20.0 * log10([magnitude [harmonic $out 2]] / $fundamental)}] \
        de_pct [expr {100.0 * $pout / ($vdd * [mean $feed])}] \
        feed_ma [expr {1e3 * [mean $feed]}] pa_ma [expr {1e3 * [mean $pa]}] \
        vddh_mw [expr {1e3 * $vddh_w}] preamp_mw [expr {1e3 * $preamp_w}] \
        others_mw [expr {1e3 * $others_w}] \
        pae_pct [expr {100.0 * ($pout - [available_w]) / ($pa_w + $vddh_w)}] \
        injected_ma [expr {1e3 * [magnitude $current]}] \
        injected_real_ma [expr {1e3 * [in_phase $current $voltage]}] \
        vd_peak_v [tcl::mathfunc::max {*}$drain] \
        vdg_peak_v [tcl::mathfunc::max {*}[lmap d $drain g $gate {expr {$d - $g}}]] \
        gate_swing_v [magnitude [harmonic $gate 1]] gate_mean_v [mean $gate]]
    foreach pae $budget_pae_pct {
        set budget [preamp_budget_w $pout $pae $pa_w $others_w]
        dict set figures budget_${pae}_mw [expr {$budget eq "none" ? "none" : $budget * 1e3}]
    }
    return $figures
}

proc ::sizing::free_verdict {levels} {
    variable early_periods
    variable late_periods
    variable growth_min
    variable amplitude_min_v
    lassign $early_periods first last
    if {[llength $levels] < $last + $late_periods} {
        error "sizing: [llength $levels] periods are too few to judge a free run"
    }
    set early [mean [lrange $levels $first [expr {$last - 1}]]]
    set late [mean [lrange $levels end-[expr {$late_periods - 1}] end]]
    if {!($early > 0)} {
        error "sizing: the kick left no swing at the gate"
    }
    set growth [expr {$late / $early}]
    return [dict create early_v $early late_v $late growth $growth \
        runs_free [expr {$growth >= $growth_min || $late >= $amplitude_min_v}]]
}

proc ::sizing::free_figures {wave params} {
    variable late_periods
    variable points_per_period
    set gate [dict get $wave gate]
    set whole [expr {[llength $gate] / $points_per_period * $points_per_period}]
    set verdict [free_verdict [envelope [lrange $gate end-[expr {$whole - 1}] end]]]
    set period [expr {1.0 / [dict get $params frequency_hz]}]
    set late [last_periods $wave gate $late_periods $period]
    set time [lrange [dict get $wave time] end-[expr {[llength $late] - 1}] end]
    dict set verdict frequency_hz none
    if {[dict get $verdict runs_free]} {
        dict set verdict frequency_hz [crossing_hz $time $late]
    }
    return $verdict
}

