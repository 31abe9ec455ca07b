# ILPA sizing: device peaks and the PA's current against the regulator

source [file join $root blocks ilpa sizing.tcl]

# One period at 64 points: the drain swings mid +- swing, the gate
# bias - gate_swing in antiphase, the source at ground
proc peak_wave {mid swing bias gate_swing} {
    set wave [dict create time {} drain {} gate {}]
    for {set index 0} {$index < 64} {incr index} {
        set phase [expr {cos(2.0 * acos(-1) * $index / 64)}]
        dict lappend wave time [expr {$index * 1e-12}]
        dict lappend wave drain [expr {$mid + $swing * $phase}]
        dict lappend wave gate [expr {$bias - $gate_swing * $phase}]
    }
    return $wave
}

# Hand figures: drain 1.5 +- 1.2 V peaks at 2.7 V, gate 0.6 -+ 0.8 V at
# 1.4 V and -0.2 V, so |Vgd| peaks at 2.7 + 0.2 = 2.9 V
ok peaks_hand {
    set peaks [sizing::device_peaks [peak_wave 1.5 1.2 0.6 0.8] {{driver_n drain gate 0}}]
    ::t::hand_compare vds [dict get $peaks driver_n vds_v] 2.7
    ::t::hand_compare vgs [dict get $peaks driver_n vgs_v] 1.4
    ::t::hand_compare vgd [dict get $peaks driver_n vgd_v] 2.9
}

# |Vgd| either side of 3.6 V with |Vds| (3.4 V) and |Vgs| inside: the drain
# at 2.2 + 1.2 V while the gate is at 0.5 - 0.69 or 0.5 - 0.71 V
ok peaks_vgd_inside {
    set peaks [sizing::device_peaks [peak_wave 2.2 1.2 0.5 0.69] {{driver_n drain gate 0}}]
    ::t::assert {[llength [sizing::peak_problems tt $peaks]] == 0} "a 3.59 V |Vgd| was refused"
}
fails peaks_vgd_past "tt: |Vgd| of driver_n peaks at 3.610 V, over 3.6 V" {
    set peaks [sizing::device_peaks [peak_wave 2.2 1.2 0.5 0.71] {{driver_n drain gate 0}}]
    error [join [sizing::peak_problems tt $peaks] \n]
}

# |Vds| just past 3.6 V: the drain reaches 3.61 V with the gate near it
fails peaks_vds_past "ff_cold: |Vds| of driver_p peaks at 3.610 V, over 3.6 V" {
    set peaks [sizing::device_peaks [peak_wave 1.81 1.8 1.8 0.0] {{driver_p drain gate 0}}]
    error [join [lsearch -all -inline [sizing::peak_problems ff_cold $peaks] "*|Vds|*"] \n]
}
ok peaks_vds_at_limit {
    set peaks [sizing::device_peaks [peak_wave 1.8 1.8 1.8 0.0] {{driver_p drain gate 0}}]
    ::t::assert {[llength [sizing::peak_problems ff_cold $peaks]] == 0} "3.6 V exactly was refused"
}

# The largest peak, with the larger device listed first and then last
ok peaks_largest_both_orders {
    set wave [peak_wave 1.5 1.2 0.6 0.8]
    dict set wave low [lrepeat 64 1.0]
    foreach devices [list {{big drain gate 0} {small low gate 0}} {{small low gate 0} {big drain gate 0}}] {
        lassign [sizing::largest_peak [sizing::device_peaks $wave $devices]] name kind value
        ::t::assert {$name eq "big" && $kind eq "vgd_v"} "largest peak is $name $kind"
        ::t::hand_compare "largest peak" $value 2.9
    }
}

fails peaks_missing_column "sizing: the waveform has no column 'out' for driver_n" {
    sizing::device_peaks [peak_wave 1.5 1.2 0.6 0.8] {{driver_n out gate 0}}
}
fails peaks_short_column "sizing: column 'gate' holds 63 samples, not 64" {
    set wave [peak_wave 1.5 1.2 0.6 0.8]
    dict set wave gate [lrange [dict get $wave gate] 1 end]
    sizing::device_peaks $wave {{driver_n drain gate 0}}
}
fails peaks_garbled_device "sizing: device 'driver_n drain' is not {name drain gate source}" {
    sizing::device_peaks [peak_wave 1.5 1.2 0.6 0.8] {{driver_n drain}}
}

# Quiescent and operating current: two corners in both orders
set currents_high {ss_hot {quiescent_ma 24.0 operating_ma 28.5} ff_cold {quiescent_ma 18.0 operating_ma 29.9}}
set currents_low {ff_cold {quiescent_ma 18.0 operating_ma 29.9} ss_hot {quiescent_ma 24.0 operating_ma 28.5}}
ok currents_within {
    foreach currents [list $::t::currents_high $::t::currents_low] {
        ::t::assert {[llength [sizing::current_problems $currents]] == 0} "currents within 30 mA refused"
        ::t::assert {[sizing::largest_current $currents quiescent_ma] eq {ss_hot 24.0}} "largest quiescent"
        ::t::assert {[sizing::largest_current $currents operating_ma] eq {ff_cold 29.9}} "largest operating"
    }
}
fails currents_quiescent_past "PA quiescent current 30.01 mA at ss_hot is over the regulator's 30 mA" {
    error [join [sizing::current_problems {ff_cold {quiescent_ma 18.0 operating_ma 29.9}
        ss_hot {quiescent_ma 30.01 operating_ma 29.0}}] \n]
}
fails currents_operating_past "PA operating current 30.01 mA at ff_cold is over the regulator's 30 mA" {
    error [join [sizing::current_problems {ss_hot {quiescent_ma 24.0 operating_ma 28.5}
        ff_cold {quiescent_ma 18.0 operating_ma 30.01}}] \n]
}
fails currents_missing "sizing: no operating current at tt" {
    sizing::current_problems {tt {quiescent_ma 20.0}}
}
fails currents_garbled "sizing: no quiescent current at tt" {
    sizing::current_problems {tt {quiescent_ma 2O.0 operating_ma 25.0}}
}
