# ILPA sizing: device voltage peaks and the stage's supply current

namespace eval ::sizing {
    # the 3.6 V supply's maximum, which every sg13_hv device must stay within
    variable device_peak_v 3.6

    # the regulator's largest load current
    variable regulator_ma 30.0
}

# Node samples of a waveform; "0" is ground, and a missing column fails
proc ::sizing::node_samples {wave node count where} {
    if {$node eq "0"} {
        return [lrepeat $count 0.0]
    }
    if {![dict exists $wave $node]} {
        error "sizing: the waveform has no column '$node' for $where"
    }
    set samples [dict get $wave $node]
    if {[llength $samples] != $count} {
        error "sizing: column '$node' holds [llength $samples] samples, not $count"
    }
    return $samples
}

# Peak |Vgs|, |Vgd| and |Vds| of each device, a list of {name drain gate
# source} with the waveform's column names
proc ::sizing::device_peaks {wave devices} {
    if {![llength $devices]} {
        error "sizing: no devices to take peaks of"
    }
    set count [llength [dict get $wave time]]
    if {$count < 2} {
        error "sizing: the waveform holds no samples"
    }
    set peaks [dict create]
    foreach device $devices {
        if {[llength $device] != 4} {
            error "sizing: device '$device' is not {name drain gate source}"
        }
        lassign $device name drain gate source
        foreach terminal {drain gate source} {
            set $terminal [node_samples $wave [set $terminal] $count $name]
        }
        set vgs 0.0
        set vgd 0.0
        set vds 0.0
        foreach d $drain g $gate s $source {
            set vgs [expr {max($vgs, abs($g - $s))}]
            set vgd [expr {max($vgd, abs($g - $d))}]
            set vds [expr {max($vds, abs($d - $s))}]
        }
        dict set peaks $name [dict create vgs_v $vgs vgd_v $vgd vds_v $vds]
    }
    return $peaks
}

# The device and kind of the largest peak: {name kind value}
proc ::sizing::largest_peak {peaks} {
    set best ""
    dict for {name entry} $peaks {
        dict for {kind value} $entry {
            if {$best eq "" || $value > [lindex $best 2]} {
                set best [list $name $kind $value]
            }
        }
    }
    if {$best eq ""} {
        error "sizing: no peaks to compare"
    }
    return $best
}

proc ::sizing::peak_problems {where peaks} {
    variable device_peak_v
    set problems {}
    dict for {name entry} $peaks {
        foreach {kind label} {vgs_v |Vgs| vgd_v |Vgd| vds_v |Vds|} {
            set value [dict get $entry $kind]
            if {!($value <= $device_peak_v)} {
                lappend problems [format "%s: %s of %s peaks at %.3f V, over %.1f V" \
                    $where $label $name $value $device_peak_v]
            }
        }
    }
    return $problems
}

# The PA's quiescent and operating current at each corner, a dict of corner
# to {quiescent_ma operating_ma}, against the regulator's limit
proc ::sizing::current_problems {currents} {
    variable regulator_ma
    if {![dict size $currents]} {
        error "sizing: no corner currents to check"
    }
    set problems {}
    dict for {corner entry} $currents {
        foreach {key label} {quiescent_ma quiescent operating_ma operating} {
            if {![dict exists $entry $key] || ![string is double -strict [dict get $entry $key]]} {
                error "sizing: no $label current at $corner"
            }
            set value [dict get $entry $key]
            if {!($value <= $regulator_ma)} {
                lappend problems [format "PA %s current %.2f mA at %s is over the regulator's %.0f mA" \
                    $label $value $corner $regulator_ma]
            }
        }
    }
    return $problems
}

# The corner of the largest value of key: {corner value}
proc ::sizing::largest_current {currents key} {
    set best ""
    dict for {corner entry} $currents {
        set value [dict get $entry $key]
        if {$best eq "" || $value > [lindex $best 1]} {
            set best [list $corner $value]
        }
    }
    if {$best eq ""} {
        error "sizing: no corner currents to compare"
    }
    return $best
}

# Report and judgement of the transient check's driven runs

proc ::sizing::transient_currents {sizing} {
    set currents [dict create]
    dict for {name driven} [driven_runs $sizing] {
        dict set currents $name [dict create quiescent_ma [dict get $driven quiescent_ma] \
            operating_ma [dict get $driven pa_ma]]
    }
    return $currents
}

proc ::sizing::report_peaks {sizing} {
    variable preamp_swinging
    set lines [list "Preamplifier device peaks in the driven run at the chosen code, |Vgs| |Vgd| |Vds| (V)"]
    set header [format "%-8s" corner]
    foreach name [dict keys $preamp_swinging] {
        append header [format " %17s" $name]
    }
    lappend lines $header
    dict for {name check} [dict get $sizing transient] {
        set line [format "%-8s" $name]
        set peaks [dict get $check driven preamp_peaks]
        foreach device [dict keys $preamp_swinging] {
            append line [format " %5.2f %5.2f %5.2f" [dict get $peaks $device vgs_v] \
                [dict get $peaks $device vgd_v] [dict get $peaks $device vds_v]]
        }
        lassign [largest_peak $peaks] device kind value
        append line [format "  most %.3f V (%s %s)" $value $device [string map {_v ""} $kind]]
        lappend lines $line
    }
    set currents [transient_currents $sizing]
    lappend lines "PA current from VDDPA, bias on: quiescent with no injection (start state) and operating"
    lappend lines [format "%-8s %12s %12s" corner quiescent_ma operating_ma]
    dict for {name entry} $currents {
        lappend lines [format "%-8s %12.2f %12.2f" $name [dict get $entry quiescent_ma] [dict get $entry operating_ma]]
    }
    lassign [largest_current $currents quiescent_ma] high_q value_q
    lassign [largest_current $currents operating_ma] high_o value_o
    lappend lines [format "  largest quiescent %.2f mA at %s, largest operating %.2f mA at %s, against the regulator's %.0f mA" \
        $value_q $high_q $value_o $high_o $::sizing::regulator_ma]
    return $lines
}

proc ::sizing::judge_peaks {sizing} {
    set problems {}
    dict for {name check} [dict get $sizing transient] {
        lappend problems {*}[peak_problems "preamplifier at $name" [dict get $check driven preamp_peaks]]
    }
    return [concat $problems [current_problems [transient_currents $sizing]]]
}
