# ILPA sizing: eq. (2) and (3) on the drain network's own series equivalent, over frequency

namespace eval ::sizing {
    # from the carrier up, 50 MHz a point
    variable sweep_start_hz 2.4e9
    variable sweep_stop_hz 20e9
    variable sweep_points 353
}

proc ::sizing::sweep_values {} {
    variable sweep_start_hz
    variable sweep_stop_hz
    variable sweep_points
    return [list @POINTS@ $sweep_points @START@ [format %.6g $sweep_start_hz] \
        @STOP@ [format %.6g $sweep_stop_hz]]
}

# The network without C1: the added shunt goes, and so does a drain-to-gate
# capacitor, whose gate has no other element here
proc ::sizing::beyond_text {params design} {
    set lines [split [network_text $params $design] \n]
    foreach pattern {{^Xshunt drain 0 } {^Xfeedback drain gate }} {
        set lines [lsearch -all -inline -not -regexp $lines $pattern]
    }
    return [join $lines \n]
}

proc ::sizing::beyond_job {folder params corner design} {
    set values [concat [common_values $params $corner] [sweep_values] [list \
        @NETWORK@ [beyond_text $params $design] \
        @FEED_END_F@ [format %.6g [dict get $design feed_end_f]]]]
    return [deck_job $folder beyond $values [dict create devices.spice [device_netlists $params]] points]
}

# A swept column as {frequencies values}, checked against the points printed
proc ::sizing::read_sweep {folder file columns points} {
    set wave [read_wave [file join [spice::path $folder] $file] $columns]
    if {[llength [dict get $wave time]] != $points} {
        error "sizing: $file in $folder holds [llength [dict get $wave time]] points, not $points"
    }
    return $wave
}

# R (ohm) and L_X (H) of an impedance at a frequency
proc ::sizing::series_equivalent {frequency real imaginary} {
    if {!($frequency > 0)} {
        error "sizing: series equivalent at $frequency Hz"
    }
    return [list $real [expr {$imaginary / (2.0 * [pi] * $frequency)}]]
}

# The first frequency where values change sign, by linear interpolation,
# or none
proc ::sizing::first_crossing {frequencies values} {
    if {[llength $frequencies] != [llength $values] || [llength $values] < 2} {
        error "sizing: a crossing needs two or more points, as many frequencies as values"
    }
    set previous_f [lindex $frequencies 0]
    set previous [lindex $values 0]
    if {$previous == 0} {
        return $previous_f
    }
    foreach frequency [lrange $frequencies 1 end] value [lrange $values 1 end] {
        if {$value == 0 || ($value > 0) != ($previous > 0)} {
            return [expr {$previous_f + ($frequency - $previous_f) * $previous / ($previous - $value)}]
        }
        set previous_f $frequency
        set previous $value
    }
    return none
}

proc ::sizing::interpolate {frequencies values frequency} {
    foreach low [lrange $frequencies 0 end-1] high [lrange $frequencies 1 end] \
            low_value [lrange $values 0 end-1] high_value [lrange $values 1 end] {
        if {$frequency >= $low && $frequency <= $high} {
            return [expr {$low_value + ($high_value - $low_value) * ($frequency - $low) / ($high - $low)}]
        }
    }
    error "sizing: [format %.4g $frequency] Hz is outside the sweep"
}

# Eq. (3)'s condition, omega^2 C1 (Cgd R / gm + L_X) - 1, zero where the
# bracket of eq. (2) is
proc ::sizing::eq3_condition {omega cgd c1 lx r gm} {
    if {!($gm > 0)} {
        error "sizing: eq. (3) needs a positive gm, not $gm"
    }
    return [expr {$omega * $omega * $c1 * ($cgd * $r / $gm + $lx) - 1.0}]
}

# Eq. (2) and (3) at a corner from the two sweeps: the network beyond C1
# and the stage's G1 with L_t removed
proc ::sizing::corner_eq3 {params design values beyond g1} {
    set devices [dict get $values devices]
    need $devices {gm_ms cgd_pf} "devices at [dict get $values corner name]"
    set c1 [drain_shunt_f $design $values]
    set gm [expr {[dict get $devices gm_ms] * 1e-3}]
    set cgd [expr {[dict get $devices cgd_pf] * 1e-12}]
    set frequencies [dict get $beyond time]
    if {$frequencies ne [dict get $g1 time]} {
        error "sizing: the network's and the stage's sweeps differ in frequency"
    }
    set conditions {}
    set derived {}
    foreach frequency $frequencies real [dict get $beyond z_real] imaginary [dict get $beyond z_imag] {
        lassign [series_equivalent $frequency $real $imaginary] r lx
        set omega [expr {2.0 * [pi] * $frequency}]
        lappend conditions [eq3_condition $omega $cgd $c1 $lx $r $gm]
        lappend derived [eq2_derived $omega $cgd $c1 $lx $r $gm]
    }

    # eq. (2) at the carrier, the sweep's first point
    set carrier [dict get $params frequency_hz]
    if {abs([lindex $frequencies 0] - $carrier) > 1.0} {
        error "sizing: the sweep does not start at the carrier"
    }
    lassign [series_equivalent $carrier [lindex [dict get $beyond z_real] 0] \
        [lindex [dict get $beyond z_imag] 0]] r lx
    set omega [expr {2.0 * [pi] * $carrier}]
    set eq3 [first_crossing $frequencies $conditions]
    return [dict create c1_f $c1 r_ohm $r lx_h $lx \
        eq2_printed [eq2_printed $omega $cgd $c1 $lx $r $gm] \
        eq2_ms [expr {[eq2_derived $omega $cgd $c1 $lx $r $gm] * 1e3}] \
        eq3_hz $eq3 derived_hz [first_crossing $frequencies $derived] \
        g1_zero_hz [first_crossing $frequencies [dict get $g1 g1_real]] \
        g1_eq3_ms [expr {$eq3 eq "none" ? "none" \
            : [interpolate $frequencies [dict get $g1 g1_real] $eq3] * 1e3}]]
}
