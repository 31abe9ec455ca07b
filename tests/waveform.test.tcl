# ILPA sizing: figures of hand-made transient waveforms

source [file join $root blocks ilpa sizing.tcl]

set waveform_period [expr {1.0 / 2.4e9}]
set waveform_params {frequency_hz 2.4e9 load_ohm 50.0}
set waveform_corner {vdd 0.9 params {vddh 3.3}}

# Within limit (0.1 % unless told) of a hand figure, which catches a factor
# of 2 or a flipped sign
proc waveform_compare {what value hand {limit 0.001}} {
    set error [expr {$value / $hand - 1}]
    if {!(abs($error) <= $limit)} {
        error [format "%s = %.6g is %+.2f %% from the hand figure %.6g" \
            $what $value [expr {100 * $error}] $hand]
    }
}

# Columns given as {name body}, each body an expression in theta, the phase
# at 2.4 GHz, sampled at points a period
proc waveform_build {periods columns {points 64}} {
    variable waveform_period
    set step [expr {$waveform_period / $points}]
    set lambdas [dict map {name body} $columns {list theta [list expr $body] ::t}]
    set wave [dict create time {}]
    dict for {name lambda} $lambdas {
        dict set wave $name {}
    }
    for {set index 0} {$index < $periods * $points} {incr index} {
        set theta [expr {2.0 * acos(-1) * $index / $points}]
        dict lappend wave time [expr {$index * $step}]
        dict for {name lambda} $lambdas {
            dict lappend wave $name [apply $lambda $theta]
        }
    }
    return $wave
}

# A driven stage with the given load voltage. The first 8 of 40 periods
# swing twice as far, which the last 32 must leave out.
proc waveform_driven {out} {
    set start {($theta < 16 * acos(-1) ? 2.0 : 1.0)}
    return [waveform_build 40 [list \
        out "$start * ($out)" \
        drain "0.9 + $start * 0.9 * sin(\$theta)" \
        gate "0.6 - $start * 0.5 * sin(\$theta)" \
        feed 0.02 pa 0.022 high 6e-4 preamp 5e-4 \
        injected "$start * (3e-3 * cos(\$theta) - 4e-3 * sin(\$theta))"]]
}

# Pure sinusoid

# Hand figures: 1.0^2 / (2 x 50) = 10 mW, DE 100 x 10 mW / (0.9 V x 20 mA) = 55.556 %,
# drain to gate peak 0.9 + 0.9 - (0.6 - 0.5) = 1.7 V, VDDH 3.3 V x 0.6 mA = 1.98 mW
# of which the preamplifier draws 3.3 V x 0.5 mA = 1.65 mW, PAE
# 100 x (10 - 0.251189) mW / (0.9 V x 22 mA + 1.98 mW) = 44.7604 %; the
# injected current 3 cos - 4 sin mA has 5 mA of amplitude, 4 mA of it in
# phase with the gate's -0.5 sin
set waveform_sine [waveform_driven {sin($theta)}]
ok waveform_pout_hand {
    set figures [sizing::driven_figures $waveform_sine $waveform_params $waveform_corner]
    foreach {what key scale hand} {
        Pout pout_w 1e3 10.0
        "Pout in dBm" pout_dbm 1 10.0
        DE de_pct 1 55.5556
        "feed current" feed_ma 1 20.0
        "PA current" pa_ma 1 22.0
        "VDDH power" vddh_mw 1 1.98
        "preamplifier power" preamp_mw 1 1.65
        "other VDDH loads" others_mw 1 0.33
        PAE pae_pct 1 44.7604
        "injected current" injected_ma 1 5.0
        "injected current in phase with the gate" injected_real_ma 1 4.0
        "drain peak" vd_peak_v 1 1.8
        "drain to gate peak" vdg_peak_v 1 1.7
        "gate swing" gate_swing_v 1 0.5
        "gate mean" gate_mean_v 1 0.6
    } {
        waveform_compare $what [expr {$scale * [dict get $figures $key]}] $hand
    }
}

ok waveform_pout_mean_square {
    set figures [sizing::driven_figures $waveform_sine $waveform_params $waveform_corner]
    set out [sizing::last_periods $waveform_sine out 32 $waveform_period]
    set total [expr {[sizing::mean [lmap v $out {expr {$v * $v}}]] / 50.0}]
    waveform_compare "mean(v^2) / R" [expr {1e3 * $total}] 10.0
    waveform_compare Pout [dict get $figures pout_w] $total
    waveform_compare "total over fundamental" [dict get $figures total_over_fundamental] 1.0 1e-6
}

# Hand figures: (10 - 0.251189) mW / 0.25 - 0.9 V x 22 mA - 3.3 V x 0.1 mA = 18.865 mW,
# and / 0.27 gives 15.977 mW: the preamplifier's own 0.5 mA is left out of
# the loads that the budget counts
ok waveform_budget_wiring {
    set figures [sizing::driven_figures $waveform_sine $waveform_params $waveform_corner]
    waveform_compare "budget at 25 %" [dict get $figures budget_25_mw] 18.8652
    waveform_compare "budget at 27 %" [dict get $figures budget_27_mw] 15.9767
}

foreach {case value pattern} {
    double 20.0 "Pout = 20 is +100.00 % from the hand figure 10"
    half 5.0 "Pout = 5 is -50.00 % from the hand figure 10"
    sign -10.0 "Pout = -10 is -200.00 % from the hand figure 10"
} {
    fails waveform_compare_catches_$case $pattern [list waveform_compare Pout $value 10.0]
}

# twice the load voltage is four times the power
fails waveform_pout_catches_double_swing "Pout = 40 is +300.00 % from*" {
    set figures [sizing::driven_figures [waveform_driven {2.0 * sin($theta)}] \
        $waveform_params $waveform_corner]
    waveform_compare Pout [expr {1e3 * [dict get $figures pout_w]}] 10.0
}

fails waveform_no_fundamental "sizing: no fundamental at the load" {
    sizing::driven_figures [waveform_driven 0.0] $waveform_params $waveform_corner
}

# With no supply current through the feed there is no DE figure
fails waveform_no_feed_current "sizing: *feed*" {
    set wave [waveform_driven {sin($theta)}]
    dict set wave feed [lrepeat [llength [dict get $wave feed]] 0.0]
    sizing::driven_figures $wave $waveform_params $waveform_corner
}

# The in-phase part of a phasor: along, against and across the reference
foreach {case phasor hand} {
    along {3.0 4.0} 5.0
    against {-3.0 -4.0} -5.0
    across {4.0 -3.0} 0.0
} {
    ok waveform_in_phase_$case [list apply {{phasor hand} {
        set value [sizing::in_phase $phasor {0.6 0.8}]
        assert {abs($value - $hand) < 1e-12} "in phase $value, not $hand"
    } ::t} $phasor $hand]
}
fails waveform_in_phase_no_reference "sizing: no reference phasor to take a phase from" {
    sizing::in_phase {3.0 4.0} {0.0 0.0}
}

# Second harmonic

# Hand figures: 1 + 0.1^2 = 1.01 and 20 log10(0.1) = -20 dBc, then just past
# and just under the 1.02 limit, 1 + 0.1415^2 = 1.02002 and 1 + 0.141^2 = 1.01988
ok waveform_second_harmonic_hand {
    set figures [sizing::driven_figures [waveform_driven {sin($theta) + 0.1 * sin(2 * $theta)}] \
        $waveform_params $waveform_corner]
    waveform_compare "total over fundamental" [dict get $figures total_over_fundamental] 1.01 1e-6
    waveform_compare H2 [dict get $figures h2_dbc] -20.0
    waveform_compare Pout [expr {1e3 * [dict get $figures pout_w]}] 10.0
}

foreach {case amplitude hand over} {
    past_limit 0.1415 1.02002225 1
    under_limit 0.141 1.019881 0
} {
    ok waveform_total_over_fundamental_$case [list apply {{amplitude hand over} {
        set figures [sizing::driven_figures \
            [waveform_driven "sin(\$theta) + $amplitude * sin(2 * \$theta)"] \
            $::t::waveform_params $::t::waveform_corner]
        set total [dict get $figures total_over_fundamental]
        waveform_compare "total over fundamental" $total $hand 1e-6
        set found [expr {$total >= $sizing::total_over_fundamental_max}]
        assert {$found == $over} "total over fundamental $total against $sizing::total_over_fundamental_max"
    } ::t} $amplitude $hand $over]
}

# Budget

# Hand figures: -6 dBm is 10^(-0.6) mW = 0.251189 mW, and
# (10 - 0.251189) / 0.25 - 20 - 0.5 = 18.4952 mW
ok waveform_budget_hand {
    waveform_compare available [expr {1e3 * [sizing::available_w]}] [expr {pow(10.0, -0.6)}] 1e-9
    waveform_compare budget [expr {1e3 * [sizing::preamp_budget_w 10e-3 25 20e-3 0.5e-3]}] 18.4952
}

# Hand figures: (1 - 0.251189) / 0.25 - 20.5 = -17.505 mW, and at the edge
# 38.9952 - 38.49 - 0.5 = +0.0052 mW against 38.9952 - 38.50 - 0.5 = -0.0048 mW
ok waveform_budget_below_zero {
    set budget [sizing::preamp_budget_w 1e-3 25 20e-3 0.5e-3]
    assert {$budget eq "none"} "budget $budget"
}
ok waveform_budget_just_positive {
    waveform_compare budget [expr {1e3 * [sizing::preamp_budget_w 10e-3 25 38.49e-3 0.5e-3]}] 0.0052454
}
ok waveform_budget_just_negative {
    set budget [sizing::preamp_budget_w 10e-3 25 38.50e-3 0.5e-3]
    assert {$budget eq "none"} "budget $budget"
}

ok waveform_budget_none_in_figures {
    set figures [sizing::driven_figures [waveform_driven {0.1 * sin($theta)}] \
        $waveform_params $waveform_corner]
    foreach key {budget_25_mw budget_27_mw} {
        assert {[dict get $figures $key] eq "none"} "$key [dict get $figures $key]"
    }
}

# Free runs

# 64 periods, the early window at one level and the late window at another
proc waveform_levels {early late} {
    return [concat [lrepeat 32 $early] [lrepeat 32 $late]]
}

# The cases below sit just past a growth limit of 1.1 and an amplitude limit of 0.2 V
ok waveform_verdict_limits {
    assert {$sizing::growth_min == 1.1} "growth limit $sizing::growth_min"
    assert {$sizing::amplitude_min_v == 0.2} "amplitude limit $sizing::amplitude_min_v"
}
foreach {case early late free} {
    growing 0.01 0.05 1
    decaying 0.05 0.01 0
    growth_past_limit 0.1 0.111 1
    growth_under_limit 0.1 0.109 0
    amplitude_past_limit 0.201 0.201 1
    amplitude_under_limit 0.199 0.199 0
    large_decaying 0.5 0.3 1
} {
    ok waveform_verdict_$case [list apply {{early late free} {
        set verdict [sizing::free_verdict [waveform_levels $early $late]]
        waveform_compare early [dict get $verdict early_v] $early 1e-9
        waveform_compare late [dict get $verdict late_v] $late 1e-9
        assert {[dict get $verdict runs_free] == $free} "verdict $verdict"
    } ::t} $early $late $free]
}

fails waveform_verdict_too_few "sizing: 55 periods are too few to judge a free run" {
    sizing::free_verdict [lrange [waveform_levels 0.01 0.05] 9 end]
}
fails waveform_verdict_no_kick "sizing: the kick left no swing at the gate" {
    sizing::free_verdict [waveform_levels 0.0 0.05]
}

# Gate waveforms of 128 periods, as the free runs write them. Growth and
# decay are e^(96 / 40) = 11 from the early window to the late one.
set waveform_free [dict create \
    growing {0.6 + 0.002 * exp($theta / (80 * acos(-1))) * sin($theta)} \
    decaying {0.6 + 0.15 * exp(-$theta / (80 * acos(-1))) * sin($theta)} \
    saturated {0.6 + 0.5 * sin($theta)} \
    small {0.6 + 0.05 * sin($theta)} \
    growing_2200 {0.6 + 0.002 * exp($theta / (80 * acos(-1))) * sin($theta * 2.2 / 2.4)}]
set waveform_free_verdicts {growing 1 decaying 0 saturated 1 small 0 growing_2200 1}
set waveform_free_waves [dict map {name body} $waveform_free {
    waveform_build 128 [list gate $body]
}]

foreach {case order} {
    decaying_first {decaying growing}
    growing_first {growing decaying}
} {
    ok waveform_free_$case [list apply {order {
        foreach name $order {
            set verdict [sizing::free_figures [dict get $::t::waveform_free_waves $name] \
                $::t::waveform_params]
            set free [dict get $::t::waveform_free_verdicts $name]
            assert {[dict get $verdict runs_free] == $free} "$name: $verdict"
        }
    } ::t} $order]
}

# the growing run counts by its growth alone, the decaying one by neither
ok waveform_free_rules {
    set growing [sizing::free_figures [dict get $waveform_free_waves growing] $waveform_params]
    assert {[dict get $growing late_v] < 0.2 && [dict get $growing growth] > 5} "growing: $growing"
    set decaying [sizing::free_figures [dict get $waveform_free_waves decaying] $waveform_params]
    assert {[dict get $decaying late_v] < 0.2 && [dict get $decaying growth] < 0.2} "decaying: $decaying"
    assert {[dict get $decaying frequency_hz] eq "none"} "decaying: $decaying"
}

ok waveform_free_saturated {
    set verdict [sizing::free_figures [dict get $waveform_free_waves saturated] $waveform_params]
    waveform_compare growth [dict get $verdict growth] 1.0 1e-9
    waveform_compare late [dict get $verdict late_v] 0.5 1e-9
    assert {[dict get $verdict runs_free]} "saturated: $verdict"
    waveform_compare frequency [dict get $verdict frequency_hz] 2.4e9 0.005
}

ok waveform_free_small {
    set verdict [sizing::free_figures [dict get $waveform_free_waves small] $waveform_params]
    waveform_compare late [dict get $verdict late_v] 0.05 1e-9
    assert {![dict get $verdict runs_free]} "small: $verdict"
    assert {[dict get $verdict frequency_hz] eq "none"} "small: $verdict"
}

ok waveform_free_frequency {
    set verdict [sizing::free_figures [dict get $waveform_free_waves growing_2200] $waveform_params]
    assert {[dict get $verdict runs_free]} "2.2 GHz: $verdict"
    waveform_compare frequency [dict get $verdict frequency_hz] 2.2e9 0.005
}

# Code choice, with the values in both orders

foreach {case frees} {
    low_first {3 {runs_free 1 frequency_hz 2.35e9} 4 {runs_free 0 frequency_hz none} 5 {runs_free 1 frequency_hz 2.43e9}}
    high_first {5 {runs_free 1 frequency_hz 2.43e9} 4 {runs_free 0 frequency_hz none} 3 {runs_free 1 frequency_hz 2.35e9}}
} {
    ok waveform_choose_nearest_$case [list apply {frees {
        set choice [sizing::choose_code $frees {2 {pout_w 0.02}} 2.4e9]
        assert {$choice eq {5 free}} "chose $choice"
    } ::t} $frees]
}

foreach {case drivens} {
    small_first {2 {pout_w 0.011} 6 {pout_w 0.013}}
    large_first {6 {pout_w 0.013} 2 {pout_w 0.011}}
} {
    ok waveform_choose_largest_$case [list apply {drivens {
        set frees {2 {runs_free 0 frequency_hz none} 6 {runs_free 0 frequency_hz none}}
        set choice [sizing::choose_code $frees $drivens 2.4e9]
        assert {$choice eq {6 driven}} "chose $choice"
    } ::t} $drivens]
}

foreach {case frees} {
    empty {}
    none_free {2 {runs_free 0 frequency_hz none}}
} {
    fails waveform_choose_nothing_$case "sizing: no code runs free and no driven run to choose from" \
        [list sizing::choose_code $frees {} 2.4e9]
}

# Run output

ok waveform_read_good {
    set wave [sizing::read_wave [file join $root tests cases transient_wave_good.txt] \
        {out drain gate feed pa high}]
    assert {[llength [dict get $wave time]] == 4} "[llength [dict get $wave time]] samples"
    waveform_compare time [lindex [dict get $wave time] 3] [expr {3 * $waveform_period / 64}] 1e-9
    waveform_compare out [lindex [dict get $wave out] 1] 0.0980171403 1e-9
    waveform_compare drain [lindex [dict get $wave drain] 1] 0.988215426 1e-9
    waveform_compare gate [lindex [dict get $wave gate] 1] 0.55099143 1e-9
    waveform_compare high [lindex [dict get $wave high] 3] 1e-4 1e-9
}

foreach {case pattern} {
    garbled "sizing: line 3 of *transient_wave_garbled.txt holds '3.826834323650e-', not a number"
    short "sizing: line 3 of *transient_wave_short.txt has 10 fields, not 12"
    nan "sizing: line 3 of *transient_wave_nan.txt holds '-nan', not a number"
    inf "sizing: line 3 of *transient_wave_inf.txt holds 'inf', not a number"
    overflow "sizing: line 3 of *transient_wave_overflow.txt holds '3.826834323650488e+400', not a number"
    empty "sizing: *transient_wave_empty.txt holds no waveform"
    absent "sizing: no waveform *transient_wave_absent.txt"
} {
    fails waveform_read_$case $pattern [list sizing::read_wave \
        [file join $root tests cases transient_wave_$case.txt] {out drain gate feed pa high}]
}

fails waveform_too_few_samples "sizing: the waveform has 640 samples, under the 2048 of 32 periods" {
    sizing::last_periods [waveform_build 10 {out {sin($theta)}}] out 32 $waveform_period
}
fails waveform_not_64_points "sizing: the waveform is not sampled at 64 points a period" {
    sizing::last_periods [waveform_build 42 {out {sin($theta)}} 50] out 32 $waveform_period
}

# The spacing check allows 1e-3 of a step over the 2047 steps of 32 periods,
# so steps 4e-7 too long pass and steps 1e-6 too long do not
proc waveform_stretched {stretch} {
    set wave [waveform_build 32 {out {sin($theta)}}]
    dict set wave time [lmap t [dict get $wave time] {expr {$t * (1 + $stretch)}}]
    return $wave
}
ok waveform_spacing_under_limit {
    sizing::last_periods [waveform_stretched 4e-7] out 32 $waveform_period
}
fails waveform_spacing_past_limit "sizing: the waveform is not sampled at 64 points a period" {
    sizing::last_periods [waveform_stretched 1e-6] out 32 $waveform_period
}

foreach {case count} {partial 100 none 0} {
    fails waveform_harmonic_$case "sizing: $count samples are not whole periods" \
        [list sizing::harmonic [lrepeat $count 0.5] 1]
}
