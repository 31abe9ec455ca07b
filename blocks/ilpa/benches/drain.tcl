# ILPA drain bench: switch and trim-switch voltages of the locked steady state

source [file join [file dirname [file normalize [info script]]] locked.tcl]

# Drain voltage at each rising crossing of the gate through its own mean,
# which is L_t's bias node, so the level at which the switch carries its
# quiescent current. Linear between samples.
proc ::bench::turn_on_v {gate drain} {
    set level [sizing::mean $gate]
    set values {}
    foreach g0 [lrange $gate 0 end-1] g1 [lrange $gate 1 end] \
            d0 [lrange $drain 0 end-1] d1 [lrange $drain 1 end] {
        if {$g0 < $level && $g1 >= $level} {
            set share [expr {($level - $g0) / ($g1 - $g0)}]
            lappend values [expr {$d0 + $share * ($d1 - $d0)}]
        }
    }
    if {[llength $values] < 2} {
        error "bench: the gate crosses its mean upwards [llength $values] times, no turn-on"
    }
    return $values
}

# Largest drain-source or drain-gate voltage of the three trim switches,
# each with its drain on plateN, its source on VSS and its gate on TRIMN
proc ::bench::trim_peak_v {locked} {
    set peak -Inf
    foreach bit {0 1 2} {
        foreach plate [dict get $locked plate$bit] gate [dict get $locked trim${bit}_v] {
            set peak [expr {max($peak, $plate, $plate - $gate)}]
        }
    }
    return $peak
}

proc ::bench::switch_figures {locked} {
    set drain [dict get $locked drain]
    set gate [dict get $locked gate]
    set peak [tcl::mathfunc::max {*}$drain]
    if {!($peak > 0)} {
        error "bench: the drain never rises above VSS"
    }
    return [dict create vd_peak_v $peak \
        vdg_peak_v [tcl::mathfunc::max {*}[lmap d $drain g $gate {expr {$d - $g}}]] \
        zvs_pct [expr {100.0 * [tcl::mathfunc::max {*}[turn_on_v $gate $drain]] / $peak}] \
        trim_v_peak_v [trim_peak_v $locked]]
}

# The chosen code must follow the input; code 000 is a stress case only,
# and the peaks are the worse of the two
proc ::bench::drain_figures {chosen_path zero_path} {
    set chosen [read_locked $chosen_path]
    check_follows [dict get $chosen out]
    set at_chosen [switch_figures $chosen]
    set at_zero [switch_figures [read_locked $zero_path]]
    set figures [dict create]
    foreach name {vd_peak_v vdg_peak_v trim_v_peak_v} {
        dict set figures $name [expr {max([dict get $at_chosen $name], [dict get $at_zero $name])}]
    }
    dict set figures zvs_pct [dict get $at_chosen zvs_pct]
    dict for {name value} $at_zero {
        dict set figures ${name}_code0 $value
    }
    return $figures
}
