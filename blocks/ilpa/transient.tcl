# ILPA sizing: the whole stage in short transient runs at every corner

namespace eval ::sizing {
    # driven runs settle, then the last measured_periods are measured
    variable driven_periods 96

    # free runs: a kick into the gate, then the envelope
    variable free_periods 128
    variable kick_a 1e-3
    variable kick_delay_s 0.1e-9
    variable kick_width_s 0.2e-9

    # columns that the deck writes, then the preamplifier's nodes
    variable wave_columns {out drain gate feed pa high preamp injected}
}

# The preamplifier's swinging nodes as vectors of instance Xpreamp and as
# columns, with its supply node vddh_preamp last
proc ::sizing::peak_vectors {} {
    set vectors [lmap node [preamp_peak_nodes] {string cat "v(xpreamp." $node ")"}]
    return [join [concat $vectors {v(vddh_preamp)}]]
}

proc ::sizing::peak_columns {} {
    return [concat [lmap node [preamp_peak_nodes] {string cat preamp. $node}] vddh_preamp]
}

proc ::sizing::preamp_peaks {wave} {
    return [device_peaks $wave [preamp_peak_devices preamp vddh_preamp 0]]
}

# Decks

# The hold divider's top and bottom rppd (ohm), sized at tt's VDDH
proc ::sizing::hold_divider_ohm {params vddh} {
    set current [expr {[dict get $params hold divider_ua] * 1e-6}]
    set low [expr {[dict get $params trim off_v] / $current}]
    return [list [expr {$vddh / $current - $low}] $low]
}

proc ::sizing::trim_side_um {design tank bit} {
    return [mim_side_um [dict get $design terms] [expr {[dict get $tank unit_f] * (1 << $bit)}] "trim bit $bit"]
}

# Trim bank at a code, each off drain held through its rppd from the divider
proc ::sizing::trim_text {params tank design code vddh} {
    set hold [dict get $params hold]
    lassign [hold_divider_ohm $params $vddh] top bottom
    set lines [list "* trim bank and its hold divider" \
        [rppd_text Rhold_top vddh hold $top] \
        [rppd_text Rhold_bottom hold 0 $bottom]]
    for {set bit 0} {$bit < 3} {incr bit} {
        set side [trim_side_um $design $tank $bit]
        set level [expr {($code >> $bit) & 1 ? "\{vddh\}" : 0}]
        lappend lines [mim_text trim$bit gate trim$bit $side] \
            "Xtrim_switch$bit trim$bit trim_gate$bit 0 0 trim$bit" \
            "Vtrim$bit trim_gate$bit 0 dc $level" \
            [rppd_text Rtrim$bit hold trim$bit [dict get $hold hold_ohm]]
    }
    return [join $lines \n]
}

# mode is driven (EN_INJ high, RFIN on) or free (EN_INJ and RFIN low, a kick)
proc ::sizing::transient_job {folder sizing name code mode} {
    variable points_per_period
    variable driven_periods
    variable free_periods
    variable kick_a
    variable kick_delay_s
    variable kick_width_s
    set params [dict get $sizing params]
    set design [dict get $sizing design]
    set tank [dict get $sizing tank]
    set corner [dict get $sizing values $name corner]
    set period [expr {1.0 / [dict get $params frequency_hz]}]
    if {$mode eq "driven"} {
        set periods $driven_periods
        set enable "\{vddh\}"
        set rf [source_emf_v]
        set kick 0
    } elseif {$mode eq "free"} {
        set periods $free_periods
        set enable 0
        set rf 0
        set kick $kick_a
    } else {
        error "sizing: unknown transient mode '$mode'"
    }
    set fixed ""
    if {[dict get $tank fixed_side_um] > 0} {
        set fixed [mim_text fixed gate 0 [dict get $tank fixed_side_um]]
    }
    set values [concat [common_values $params $corner] [list \
        @NETWORK@ [network_text $params $design] \
        @TANK@ [spiral_text [dict get $params tank]] \
        @BIAS_SIDE@ [format %.4fu [dict get $tank bias_side_um]] \
        @FIXED@ $fixed \
        @TRIM@ [trim_text $params $tank $design $code [dict get $sizing values tt corner params vddh]] \
        @EN_V@ $enable @RF_V@ [format %.6g $rf] \
        @KICK_A@ [format %.6g $kick] @KICK_DELAY@ [format %.6g $kick_delay_s] \
        @KICK_WIDTH@ [format %.6g $kick_width_s] \
        @STEP@ [format %.10g [expr {$period / $points_per_period}]] \
        @STOP@ [format %.10g [expr {$periods * $period}]] @PEAK_VECTORS@ [peak_vectors]]]
    return [deck_job $folder transient $values [dict create devices.spice [device_netlists $params] \
        preamp.spice [preamp_text $params $design]]]
}

# Runs

# Runs {name code mode} entries in parallel; returns their figures by entry
proc ::sizing::transient_runs {folder sizing entries} {
    variable wave_columns
    set params [dict get $sizing params]
    set jobs {}
    foreach entry $entries {
        lassign $entry name code mode
        lappend jobs [transient_job $folder/$name/$mode$code $sizing $name $code $mode]
    }
    set results [dict create]
    foreach entry $entries job $jobs quiescent [spice::simulate_many $jobs] {
        lassign $entry name code mode
        set wave [read_wave [file join [spice::path [lindex $job 0]] wave.txt] \
            [concat $wave_columns [peak_columns]]]
        if {$mode eq "driven"} {
            set figures [driven_figures $wave $params [dict get $sizing values $name corner]]
            dict set figures preamp_peaks [preamp_peaks $wave]
        } else {
            set figures [free_figures $wave $params]
        }
        dict set results $entry [dict merge $quiescent $figures]
    }
    return $results
}

# The figures of one corner's runs of a mode, by code
proc ::sizing::corner_runs {runs name mode} {
    set found [dict create]
    dict for {entry figures} $runs {
        lassign $entry corner code kind
        if {$corner eq $name && $kind eq $mode} {
            dict set found $code $figures
        }
    }
    return $found
}

# The host's rule: the code running free nearest f, or where none runs
# free, the code with the largest fundamental when driven
proc ::sizing::choose_code {frees drivens frequency} {
    set best ""
    dict for {code figures} $frees {
        if {![dict get $figures runs_free]} {
            continue
        }
        set distance [expr {abs([dict get $figures frequency_hz] - $frequency)}]
        if {$best eq "" || $distance < $least} {
            set best $code
            set least $distance
        }
    }
    if {$best ne ""} {
        return [list $best free]
    }
    dict for {code figures} $drivens {
        if {$best eq "" || [dict get $figures pout_w] > $largest} {
            set best $code
            set largest [dict get $figures pout_w]
        }
    }
    if {$best eq ""} {
        error "sizing: no code runs free and no driven run to choose from"
    }
    return [list $best driven]
}

# Free runs at every code where the stage should run free, and at the hand
# code elsewhere; driven runs at every code where no code runs free; then
# the chosen code driven.
proc ::sizing::transient_check {folder sizing} {
    set params [dict get $sizing params]
    set results [dict get $sizing results]
    set names [dict keys $results]
    set entries {}
    foreach name $names {
        if {$name in {ss_hot ff_hot}} {
            lappend entries [list $name [dict get $results $name code] free]
            for {set code 0} {$code < 8} {incr code} {
                lappend entries [list $name $code driven]
            }
        } else {
            for {set code 0} {$code < 8} {incr code} {
                lappend entries [list $name $code free]
            }
        }
    }
    set runs [transient_runs $folder $sizing $entries]

    # where the host's rule has nothing to choose from, every code is driven
    set frequency [dict get $params frequency_hz]
    set more {}
    foreach name $names {
        if {[catch {choose_code [corner_runs $runs $name free] [corner_runs $runs $name driven] $frequency}]} {
            for {set code 0} {$code < 8} {incr code} {
                lappend more [list $name $code driven]
            }
        }
    }
    if {[llength $more]} {
        set runs [dict merge $runs [transient_runs $folder $sizing $more]]
    }

    set chosen [dict create]
    set more {}
    foreach name $names {
        set frees [corner_runs $runs $name free]
        set drivens [corner_runs $runs $name driven]
        lassign [choose_code $frees $drivens $frequency] code rule
        dict set chosen $name [dict create code $code rule $rule frees $frees drivens $drivens]
        if {![dict exists $drivens $code]} {
            lappend more [list $name $code driven]
        }
    }
    if {[llength $more]} {
        set runs [dict merge $runs [transient_runs $folder $sizing $more]]
    }

    set check [dict create]
    foreach name $names {
        set entry [dict get $chosen $name]
        set code [dict get $entry code]
        set driven [dict get $runs [list $name $code driven]]
        set free [dict get $runs [list $name [expr {[dict exists $entry frees $code] ? $code \
            : [dict get $results $name code]}] free]]
        dict set check $name [dict merge $entry [dict create driven $driven free $free]]
    }
    return $check
}

# Each corner's driven run at the chosen code
proc ::sizing::driven_runs {sizing} {
    set driven [dict create]
    dict for {name check} [dict get $sizing transient] {
        dict set driven $name [dict get $check driven]
    }
    return $driven
}
