# ILPA fft bench: figures of the locked steady state

source [file join [file dirname [file normalize [info script]]] locked.tcl]

namespace eval ::bench {
    variable available_dbm -6.0
}

# vddh_off_ma is VDDH's DC current with EN_INJ low at the same code
proc ::bench::fft_figures {path vddh_off_ma} {
    variable load_ohm
    variable available_dbm
    if {![string is double -strict $vddh_off_ma] || $vddh_off_ma < 0} {
        error "bench: VDDH with EN_INJ low is '$vddh_off_ma' mA, not a current"
    }
    set locked [read_locked $path]
    set out [dict get $locked out]
    set drift [check_follows $out]

    # coherent window: bins of whole periods, no window function
    set fundamental [sizing::magnitude [sizing::harmonic $out 1]]
    set second [sizing::magnitude [sizing::harmonic $out 2]]
    set pout [expr {$fundamental ** 2 / (2.0 * $load_ohm)}]
    set load_w [expr {[sizing::mean [lmap v $out {expr {$v * $v}}]] / $load_ohm}]

    # DE from the feed's own current, which must be the PA supply's
    set feed [expr {-[sizing::mean [dict get $locked feed]]}]
    set pa [expr {-[sizing::mean [dict get $locked pa_i]]}]
    if {!($feed > 0)} {
        error "bench: no DC current through the feed"
    }
    if {abs($feed / $pa - 1.0) > 0.01} {
        error [format "bench: the feed carries %.4g mA and VDDPA %.4g mA, more than 1 %% apart" \
            [expr {1e3 * $feed}] [expr {1e3 * $pa}]]
    }
    set vdd [sizing::mean [dict get $locked pa_v]]
    set de [expr {100.0 * $pout / ($vdd * $feed)}]
    set de_load [expr {100.0 * $load_w / ($vdd * $feed)}]

    set powers [supply_w $locked]
    set total 0.0
    dict for {supply power} $powers {
        set total [expr {$total + $power}]
    }
    set available [expr {1e-3 * pow(10.0, $available_dbm / 10.0)}]
    set vddh_ma [expr {-1e3 * [sizing::mean [dict get $locked high_i]]}]

    return [dict create pout_dbm [expr {10.0 * log10($pout / 1e-3)}] de_pct $de \
        pae_pct [expr {100.0 * ($pout - $available) / $total}] \
        h2_dbc [expr {20.0 * log10($second / $fundamental)}] \
        i_preamp_ma [expr {$vddh_ma - $vddh_off_ma}] \
        de_error_pct [expr {100.0 * abs($de_load - $de) / $de}] \
        feed_ma [expr {1e3 * $feed}] vddh_ma $vddh_ma dc_mw [expr {1e3 * $total}] \
        total_over_fundamental [expr {$load_w / $pout}] drift_deg $drift]
}
