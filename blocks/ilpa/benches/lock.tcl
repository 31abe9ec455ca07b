# ILPA lock bench: the locking range at the chosen code, or the band over
# which the stage follows the input where it does not run free

source [file join [file dirname [file normalize [info script]]] locked.tcl]
source [file join [file dirname [file normalize [info script]]] edges.tcl]

namespace eval ::bench {
    # each step settles, then its last periods are measured, at 64 points a
    # period of its own frequency; the measured periods split into quarters
    variable step_settle_periods 16
    variable step_measured_periods 16

    # a step is locked when it follows in phase as the fft bench asks and
    # its fundamental stays within this of the one at 2.4 GHz
    variable power_max_db 1.0
}

# A step's deck text at one frequency and code
proc ::bench::step_text {template frequency code substitutions} {
    variable step_settle_periods
    variable step_measured_periods
    set period [expr {1.0 / $frequency}]
    set step [expr {$period / $sizing::points_per_period}]
    set values [list \$FREQUENCY [format %.10g $frequency] \$STEP [format %.10g $step] \
        \$STOP [format %.10g [expr {($step_settle_periods + $step_measured_periods) * $period}]] \
        \$KEEP [format %.10g [expr {$step_settle_periods * $period}]]]
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend values \$TRIM$bit [expr {($code >> $bit) & 1 ? "\{vddh\}" : 0}]
    }
    return [string map [concat $substitutions $values] $template]
}

# The follow figures of a step's waveform, with the gate's swing
proc ::bench::step_figures {path frequency} {
    variable step_measured_periods
    set wave [sizing::read_wave $path {out gate}]
    set period [expr {1.0 / $frequency}]
    set out [sizing::last_periods $wave out $step_measured_periods $period]
    set gate [sizing::last_periods $wave gate $step_measured_periods $period]
    return [dict merge [follow_figures $out] [dict create gate_v [sizing::magnitude [sizing::harmonic $gate 1]]]]
}

# Locked against the fundamental at 2.4 GHz (V), from a step's figures
proc ::bench::step_locked {figures reference_v} {
    variable drift_max_deg
    variable quarter_max_db
    variable power_max_db
    set level [dict get $figures whole_v]
    if {!($level > 0) || !($reference_v > 0)} {
        return 0
    }
    return [expr {[dict get $figures drift_deg] <= $drift_max_deg && [dict get $figures quarter_db] <= $quarter_max_db
        && abs(20.0 * log10($level / $reference_v)) <= $power_max_db}]
}

# The range or the follow band. step is a command prefix that takes a
# frequency and returns that step's figures. Raises an error, so that no
# figure is printed, when the stage does not follow at 2.4 GHz or, running
# free, does not lock at its own frequency.
proc ::bench::lock_figures {step free free_hz} {
    variable lock_steps [dict create]
    variable lock_step $step
    set reference [lock_figures_at 2.4e9]
    set level [dict get $reference whole_v]
    if {![step_locked $reference $level]} {
        error "bench: the stage does not follow the input at 2.4 GHz, no lock figures"
    }
    variable lock_reference_v $level
    if {$free} {
        if {!($free_hz > 0)} {
            error "bench: the chosen code runs free at no frequency, no lock figures"
        }
        if {![lock_locked $free_hz]} {
            error [format "bench: the stage does not lock at its own free-running %.1f MHz, no lock figures" \
                [expr {$free_hz / 1e6}]]
        }
        set inner $free_hz
        set names {low_mhz high_mhz}
    } else {
        set inner 2.4e9
        set names {follow_low_mhz follow_high_mhz}
    }
    lassign [edge_search ::bench::lock_locked $inner -1] low
    lassign [edge_search ::bench::lock_locked $inner 1] high
    set figures [dict create [lindex $names 0] [expr {$low / 1e6}] [lindex $names 1] [expr {$high / 1e6}] \
        steps [dict size $lock_steps]]
    if {$free} {
        dict set figures range_mhz [expr {($high - $low) / 1e6}]
        dict set figures free_gate_v [dict get [lock_figures_at $free_hz] gate_v]
    }
    return $figures
}

# Each frequency is stepped once
proc ::bench::lock_figures_at {frequency} {
    variable lock_steps
    variable lock_step
    set key [format %.6f [expr {$frequency / 1e6}]]
    if {![dict exists $lock_steps $key]} {
        dict set lock_steps $key [{*}$lock_step $frequency]
    }
    return [dict get $lock_steps $key]
}

proc ::bench::lock_locked {frequency} {
    variable lock_reference_v
    return [step_locked [lock_figures_at $frequency] $lock_reference_v]
}

# eq. (4) of the sizing and I_inj / I_osc, with I_osc the tank current that
# the locked gate swing at the free-running frequency takes through the
# tank's loss; tank is the corner's entry of the sizing's tank file
proc ::bench::injection_figures {tank frequency gate_v} {
    foreach key {injected_ma tank_pf tank_q} {
        if {![dict exists $tank $key] || ![string is double -strict [dict get $tank $key]] || !([dict get $tank $key] > 0)} {
            error "bench: the sizing's tank figures lack a positive $key"
        }
    }
    set current [expr {[dict get $tank injected_ma] * 1e-3}]
    set capacitance [expr {[dict get $tank tank_pf] * 1e-12}]
    set quality [dict get $tank tank_q]
    set impedance [expr {$quality / (2.0 * [sizing::pi] * $frequency * $capacitance)}]
    return [dict create eq4_mhz [expr {[sizing::eq4_hz $frequency $current $capacitance $gate_v $quality] / 1e6}] \
        injection_ratio [expr {$current * $impedance / $gate_v}]]
}
