# ILPA sizing: the report and the targets that the design misses

namespace eval ::sizing {
    # R6: what is kept in hand before layout
    variable hand_db 1.0
    variable hand_points 2.0

    # D3: the start-up margin aimed for at every code where the stage runs free
    variable code_margin_min 1.5
    variable free_corners {tt ss_cold ff_cold}

    # D1 and F4
    variable total_over_fundamental_max 1.02
    variable pa_ma_max 30.0

    # the injection-locked Class-E paper, section IV: its preamplifier at 27 C
    variable paper_preamp_mw 0.54
}

proc ::sizing::fmt {format value} {
    if {$value eq "none"} {
        return none
    }
    return [format $format $value]
}

proc ::sizing::report_network {sizing} {
    set design [dict get $sizing design]
    set tank [dict get $sizing tank]
    set bias [dict get $sizing bias]
    set solution [dict get $design solution]
    set sides [dict get $design sides]
    set params [dict get $sizing params]
    set lines {}
    lappend lines "Load network at tt"
    lappend lines [format "  drain load %.1f ohm  feed %.2f ohm (return %.2f ohm)  q %.4f  omega L / R %.4f  X / R %+.4f" \
        [dict get $params drain_ohm] [dict get $design feed_ohm] [dict get $design return_ohm] \
        [dict get $solution q] [dict get $solution kl] [dict get $solution kx]]
    lappend lines [format "  shunt %.1f fF = drain %.1f fF + feed end %.1f fF + added %.1f fF (%.2f um square)" \
        [expr {[dict get $design shunt_f] * 1e15}] [expr {[dict get $design drain_f] * 1e15}] \
        [expr {[dict get $design feed_end_f] * 1e15}] [expr {[dict get $design added_f] * 1e15}] \
        [dict get $sides shunt]]
    lappend lines [format "  filter %s: C0 %.3f pF (%.2f um)  series reactance %.2f ohm  load shunt %.1f fF (%.2f um)  trap %.1f fF (%.2f um)" \
        [dict get $params filter] [expr {[dict get $design block_f] * 1e12}] [dict get $sides block] \
        [dict get $design series_reactance_ohm] [expr {[dict get $design load_shunt_f] * 1e15}] \
        [dict get $sides load_shunt] [expr {[dict get $design trap_f] * 1e15}] [dict get $sides trap]]
    lappend lines [format "  ideal Class-E at %.1f ohm: %.2f mW, %.2f mA, drain peak %.2f x VDD" \
        [dict get $params drain_ohm] [expr {[dict get $solution kp] * 0.81 / [dict get $params drain_ohm] * 1e3}] \
        [expr {[dict get $solution idc] * 0.9 / [dict get $params drain_ohm] * 1e3}] [dict get $solution peak]]
    lappend lines "Bias and gate tank at tt"
    lappend lines [format "  bias reference: replica at %.3f V for %.1f uA, %.1f uA from VDDH in all, %.2f nA with EN_BIAS low" \
        [dict get $bias bias_v] [expr {[dict get $bias replica_a] * 1e6}] [expr {[dict get $bias reference_a] * 1e6}] \
        [dict get $bias standby_na]]
    set fixed [expr {[dict get $tank fixed_side_um] > 0 \
        ? [format "fixed %.1f fF" [expr {[dict get $tank fixed_f] * 1e15}]] \
        : [format "no fixed capacitor, %.1f fF over at the middle code" [expr {[dict get $tank short_f] * 1e15}]]}]
    lappend lines [format "  tank %.1f fF  trim unit %.1f fF (%.2f um)  %s  L_t ends %.1f fF" \
        [expr {[dict get $tank needed_f] * 1e15}] [expr {[dict get $tank unit_f] * 1e15}] \
        [dict get $tank unit_side_um] $fixed [expr {[dict get $tank ends_f] * 1e15}]]
    return $lines
}

proc ::sizing::report_hand {sizing} {
    set lines {}
    lappend lines [format "%-8s %6s %6s %7s %7s %6s %5s %4s %6s %6s %6s %6s" corner \
        bias_v iq_ma g1_ms loss_ms margin tankq code step high low lock]
    dict for {name result} [dict get $sizing results] {
        lappend lines [format "%-8s %6.3f %6.2f %7.2f %7.2f %6.2f %5.1f %4d %6.1f %6.1f %6.1f %6.1f" \
            $name [dict get $result bias_v] [dict get $result quiescent_ma] [dict get $result g1_ms] \
            [dict get $result loss_ms] [dict get $result margin] \
            [dict get $result tank_q] [dict get $result code] [dict get $result step_mhz] \
            [dict get $result high_mhz] [dict get $result low_mhz] [dict get $result lock_mhz]]
    }
    lappend lines "" "Start-up margin and tank frequency (MHz) at every code"
    dict for {name result} [dict get $sizing results] {
        lappend lines [format "%-8s %s" $name [join [lmap entry [dict get $result codes] {
            format "%d: %.2f %.0f" [dict get $entry code] [dict get $entry margin] [expr {[dict get $entry f_hz] / 1e6}]
        }] "  "]]
    }
    return $lines
}

proc ::sizing::free_text {figures} {
    if {![dict get $figures runs_free]} {
        return [format "no (x%.2f)" [dict get $figures growth]]
    }
    return [format "%.0f MHz (x%.2f)" [expr {[dict get $figures frequency_hz] / 1e6}] [dict get $figures growth]]
}

proc ::sizing::report_bench {sizing} {
    set bench [dict get $sizing bench]
    set lines [list "Preamplifier alone, into the gate tank's loss at the hand code"]
    lappend lines [format "%-8s %7s %7s %7s %8s %8s %10s %7s  %s" corner load_ohm inj_ma load_v vddh_mw quiet_ma standby_na ma_per_mw \
        "largest device peak"]
    dict for {name figures} $bench {
        lassign [largest_peak [dict get $figures preamp_peaks]] device kind value
        lappend lines [format "%-8s %7.1f %7.2f %7.3f %8.2f %8.3f %10.1f %7.3f  %.3f V (%s %s)" $name \
            [dict get $figures load_ohm] [dict get $figures injected_ma] [dict get $figures load_v] \
            [dict get $figures vddh_mw] [dict get $figures quiescent_ma] [dict get $figures standby_na] \
            [dict get $figures ma_per_mw] $value $device [string map {_v ""} $kind]]
    }
    set spread [injection_spread $bench]
    lappend lines [format "  injected current spread %.3f (largest at %s, least at %s)" \
        [dict get $spread ratio] [dict get $spread high] [dict get $spread low]]
    return $lines
}

proc ::sizing::report_transient {sizing} {
    variable paper_preamp_mw
    variable free_corners
    set lines {}
    lappend lines "Transient check, the preamplifier as devices"
    lappend lines [format "%-8s %4s %7s %8s %6s %6s %6s %6s %6s %6s %6s %6s %7s %7s %6s %6s %6s  %s" corner code rule \
        pout_dbm de_pct pae_pct pa_ma inj_ma inj_re pre_mw b25_mw b27_mw tot/fund h2_dbc vd_pk vdg_pk swing runs_free]
    dict for {name check} [dict get $sizing transient] {
        set driven [dict get $check driven]
        lappend lines [format "%-8s %4d %7s %8.2f %6.1f %6.1f %6.2f %6.2f %6.2f %6.2f %6s %6s %7.4f %7.1f %6.2f %6.2f %6.3f  %s" \
            $name [dict get $check code] [dict get $check rule] [dict get $driven pout_dbm] \
            [dict get $driven de_pct] [dict get $driven pae_pct] [dict get $driven pa_ma] \
            [dict get $driven injected_ma] [dict get $driven injected_real_ma] [dict get $driven preamp_mw] \
            [fmt %.2f [dict get $driven budget_25_mw]] [fmt %.2f [dict get $driven budget_27_mw]] \
            [dict get $driven total_over_fundamental] \
            [dict get $driven h2_dbc] [dict get $driven vd_peak_v] [dict get $driven vdg_peak_v] \
            [dict get $driven gate_swing_v] [free_text [dict get $check free]]]
    }
    set spread [injection_spread [driven_runs $sizing]]
    lappend lines [format "  injected current spread %.3f (largest at %s, least at %s)" \
        [dict get $spread ratio] [dict get $spread high] [dict get $spread low]]
    set free {}
    dict for {name check} [dict get $sizing transient] {
        if {$name in $free_corners} {
            lappend free [format "%s %.2f mW" $name [dict get $check driven preamp_mw]]
        }
    }
    lappend lines [format "  preamplifier DC at tt and the cold corners: %s, beside the %.2f mW of the injection-locked Class-E paper (section IV)" \
        [join $free ", "] $paper_preamp_mw]
    return $lines
}

proc ::sizing::report {sizing} {
    set lines [concat [report_network $sizing] {{}} [report_hand $sizing] {{}} [report_eq3 $sizing]]
    if {[dict exists $sizing reference]} {
        set lines [concat $lines {{}} [report_reference $sizing]]
    }
    if {[dict exists $sizing bench]} {
        set lines [concat $lines {{}} [report_bench $sizing]]
    }
    if {[dict exists $sizing transient]} {
        set lines [concat $lines {{}} [report_transient $sizing] {{}} [report_peaks $sizing] {{}} [report_codes $sizing]]
    }
    if {[dict exists $sizing budget]} {
        set lines [concat $lines {{}} [report_study $sizing]]
    }
    return [join $lines \n]
}

# Judgement

proc ::sizing::judge_hand {sizing} {
    variable margin_corner
    variable code_margin_min
    variable free_corners
    set problems {}
    set results [dict get $sizing results]
    if {[dict exists $results $margin_corner]} {
        if {[catch {margin_check $margin_corner [dict get $results $margin_corner margin]} message]} {
            lappend problems $message
        }
    }
    foreach name $free_corners {
        if {![dict exists $results $name]} {
            continue
        }
        foreach entry [dict get $results $name codes] {
            if {[dict get $entry margin] < $code_margin_min} {
                lappend problems [format "start-up margin %.2f at code %d at %s is under the %.1f aimed for" \
                    [dict get $entry margin] [dict get $entry code] $name $code_margin_min]
            }
        }
    }
    set lock_min [row_min [dict get $sizing specs] lock_range_mhz]
    set worst_lock Inf
    dict for {name result} $results {
        set worst_lock [expr {min($worst_lock, [dict get $result lock_mhz])}]
        if {[dict get $result high_mhz] < [dict get $result step_mhz] \
                || [dict get $result low_mhz] < [dict get $result step_mhz]} {
            lappend problems [format "trim at %s leaves %.1f MHz above and %.1f MHz below 2.4 GHz, under one %.1f MHz step" \
                $name [dict get $result high_mhz] [dict get $result low_mhz] [dict get $result step_mhz]]
        }
        if {[dict get $result lock_mhz] < $lock_min} {
            lappend problems [format "eq. (4) range %.1f MHz at %s is under %s MHz" \
                [dict get $result lock_mhz] $name $lock_min]
        }
    }
    dict for {name result} $results {
        if {[dict get $result step_mhz] > $worst_lock / 2.0} {
            lappend problems [format "trim step %.1f MHz at %s is over half the worst locking range (%.1f MHz)" \
                [dict get $result step_mhz] $name $worst_lock]
        }
    }
    return $problems
}

proc ::sizing::judge_transient {sizing} {
    variable hand_db
    variable hand_points
    variable free_corners
    variable total_over_fundamental_max
    variable pa_ma_max
    set specs [dict get $sizing specs]
    set problems {}
    dict for {name check} [dict get $sizing transient] {
        set driven [dict get $check driven]
        foreach {figure row hand unit} [list pout_dbm pout_dbm $hand_db dB de_pct de_pct $hand_points points] {
            set minimum [row_min $specs $row]
            set value [dict get $driven $figure]
            if {$value < $minimum + $hand} {
                lappend problems [format "transient %s at %s is %.2f, under %s with %.0f %s in hand" \
                    $figure $name $value $minimum $hand $unit]
            }
        }
        set pae [expr {[row_min $specs pae_pct] + $hand_points}]
        if {[dict get $driven pae_pct] < $pae} {
            lappend problems [format "transient PAE at %s is %.2f %%, under %s %% with %.0f points in hand (preamplifier %.2f mW, budget %s)" \
                $name [dict get $driven pae_pct] [row_min $specs pae_pct] $hand_points \
                [dict get $driven preamp_mw] [fmt "%.2f mW" [dict get $driven budget_[format %.0f $pae]_mw]]]
        }
        if {[dict get $driven total_over_fundamental] >= $total_over_fundamental_max} {
            lappend problems [format "transient total over fundamental at %s is %.4f, not under %.2f" \
                $name [dict get $driven total_over_fundamental] $total_over_fundamental_max]
        }
        if {[dict get $driven pa_ma] > $pa_ma_max} {
            lappend problems [format "transient PA current at %s is %.2f mA, over %.0f mA" \
                $name [dict get $driven pa_ma] $pa_ma_max]
        }
        set peak_max [dict get $specs vd_peak_v max]
        if {[dict get $driven vd_peak_v] > $peak_max} {
            lappend problems [format "transient drain peak at %s is %.3f V, over %s V" \
                $name [dict get $driven vd_peak_v] $peak_max]
        }
        if {[catch {free_coverage [dict get $check frees]} coverage]} {
            lappend problems "free-running trim at $name: $coverage"
        } elseif {[llength $coverage]} {
            lassign $coverage above below step
            if {$above < $step || $below < $step} {
                lappend problems [format "free-running trim at %s leaves %.1f MHz above and %.1f MHz below 2.4 GHz, under one %.1f MHz step" \
                    $name [expr {$above / 1e6}] [expr {$below / 1e6}] [expr {$step / 1e6}]]
            }
        }
        if {$name in $free_corners && ![dict get $check free runs_free]} {
            lappend problems [format "transient at %s: the stage does not run free at code %d" \
                $name [dict get $check code]]
        }
    }
    return $problems
}

# Room above and below 2.4 GHz and the largest step of the codes' own free
# runs, where all eight ran free; nothing where fewer did
proc ::sizing::free_coverage {frees {frequency 2.4e9}} {
    set codes [lsort -integer [dict keys $frees]]
    if {[llength $codes] < 8} {
        return {}
    }
    if {$codes ne {0 1 2 3 4 5 6 7}} {
        error "free runs at codes $codes, not 0 to 7"
    }
    set hertz {}
    foreach code $codes {
        if {![dict get $frees $code runs_free]} {
            return {}
        }
        lappend hertz [dict get $frees $code frequency_hz]
    }
    set step [largest_step [lmap value $hertz {dict create f_hz $value}]]
    set top [tcl::mathfunc::max {*}$hertz]
    set bottom [tcl::mathfunc::min {*}$hertz]
    return [list [expr {$top - $frequency}] [expr {$frequency - $bottom}] $step]
}

proc ::sizing::judge {sizing} {
    set problems [judge_hand $sizing]
    if {[dict exists $sizing transient]} {
        set problems [concat $problems [judge_reference $sizing] [judge_transient $sizing] [judge_peaks $sizing] \
            [injection_problems $sizing] [judge_codes $sizing] \
            [budget_problems [dict get $sizing budget]]]
    }
    return $problems
}
