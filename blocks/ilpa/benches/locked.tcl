# ILPA benches: the locked steady state as benches/lib/locked.ctl writes it

source [file join [file dirname [file normalize [info script]]] .. sizing.tcl]

namespace eval ::bench {
    variable columns {out drain gate feed pa_v pa_i high_v high_i en_bias_v en_bias_i
        en_inj_v en_inj_i trim0_v trim0_i trim1_v trim1_i trim2_v trim2_i plate0 plate1 plate2}
    variable supplies {pa high en_bias en_inj trim0 trim1 trim2}
    variable carrier_hz 2.4e9
    variable load_ohm 50.0
    variable measured_periods 32

    # the stage follows the input when the phase of RFOUT against the source
    # moves less than this from quarter to quarter of the window, summed,
    # and each quarter's fundamental stays within 1 dB of the whole window's
    variable drift_max_deg 3.0
    variable quarter_max_db 1.0
}

# The measured periods of every column, checked for length and spacing
proc ::bench::read_locked {path} {
    variable columns
    variable measured_periods
    variable carrier_hz
    set wave [sizing::read_wave $path $columns]
    set period [expr {1.0 / $carrier_hz}]
    set locked [dict create]
    foreach column $columns {
        dict set locked $column [sizing::last_periods $wave $column $measured_periods $period]
    }
    return $locked
}

# Phase in degrees of harmonic 1 against the source, sin(2 pi f t) from t = 0,
# for samples that start at a whole period
proc ::bench::phase_deg {samples} {
    lassign [sizing::harmonic $samples 1] real imaginary
    return [expr {atan2($imaginary, $real) * 180.0 / [sizing::pi]}]
}

# Phase movement from quarter to quarter of the window, summed (degrees),
# the largest departure of a quarter's fundamental from the whole
# window's (dB), and the whole window's fundamental. A quarter with no
# fundamental departs without bound.
proc ::bench::follow_figures {out} {
    set points $sizing::points_per_period
    set quarter [expr {[llength $out] / 4}]
    if {$quarter == 0 || $quarter % $points || [llength $out] % 4} {
        error "bench: the window does not split into quarters of whole periods"
    }
    set whole [sizing::magnitude [sizing::harmonic $out 1]]
    set departure 0.0
    set phases {}
    for {set start 0} {$start < 4 * $quarter} {incr start $quarter} {
        set part [lrange $out $start [expr {$start + $quarter - 1}]]
        set level [sizing::magnitude [sizing::harmonic $part 1]]
        if {!($level > 0) || !($whole > 0)} {
            set departure Inf
        } else {
            set departure [expr {max($departure, abs(20.0 * log10($level / $whole)))}]
        }
        lappend phases [phase_deg $part]
    }
    set drift 0.0
    foreach earlier [lrange $phases 0 end-1] later [lrange $phases 1 end] {
        set drift [expr {$drift + abs(fmod($later - $earlier + 540.0, 360.0) - 180.0)}]
    }
    return [dict create drift_deg $drift quarter_db $departure whole_v $whole]
}

# Raises an error unless RFOUT follows the input in phase and amplitude
proc ::bench::check_follows {out} {
    variable drift_max_deg
    variable quarter_max_db
    set follow [follow_figures $out]
    if {!([dict get $follow whole_v] > 0)} {
        error "bench: no fundamental at RFOUT"
    }
    if {[dict get $follow quarter_db] > $quarter_max_db} {
        error "bench: the output does not follow the input, a quarter of the window is more than $quarter_max_db dB off"
    }
    if {[dict get $follow drift_deg] > $drift_max_deg} {
        error [format "bench: the output does not follow the input in phase, it drifts %.2f degrees over the window" \
            [dict get $follow drift_deg]]
    }
    return [dict get $follow drift_deg]
}

# DC power that each source delivers over the window (W), by supply
proc ::bench::supply_w {locked} {
    variable supplies
    set powers [dict create]
    foreach supply $supplies {
        set power [expr {-[sizing::mean [lmap v [dict get $locked ${supply}_v] i [dict get $locked ${supply}_i] {
            expr {$v * $i}
        }]]}]
        dict set powers $supply $power
    }
    return $powers
}

proc ::bench::print_figures {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
