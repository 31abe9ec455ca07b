# ILPA sizing: parameter file and the locked specification's corners

namespace eval ::sizing {
    variable keys {
        frequency_hz load_ohm drain_ohm filter switch bias_ua_per_um gate_swing_v injection_ma
        feed tank series trap decoupling_f vddh_decoupling_f bias_capacitor_f
        coupling_capacitor_f feedback_capacitor_f trim bias hold preamp
    }
    variable group_keys {
        switch {fingers finger_width length}
        trim {step_mhz lsb_fingers finger_width length off_v}
        bias {replica_width feed_ohm}
        hold {divider_ua hold_ohm}
    }
    variable device_keys {fingers finger_width length}
    variable spirals {feed tank series trap}
}

proc ::sizing::positive {where value} {
    if {![string is double -strict $value] || !($value > 0) || $value > 1e300} {
        error "sizing: $where = '$value' is not a positive number"
    }
    return [expr {double($value)}]
}

proc ::sizing::exact_keys {where data names} {
    if {[catch {dict size $data}]} {
        error "sizing: $where is not a Tcl dict"
    }
    foreach name $names {
        if {![dict exists $data $name]} {
            error "sizing: $where has no key '$name'"
        }
    }
    foreach name [dict keys $data] {
        if {$name ni $names} {
            error "sizing: $where has an unknown key '$name'"
        }
    }
}

proc ::sizing::check_device {where data} {
    variable device_keys
    exact_keys $where $data $device_keys
    set fingers [dict get $data fingers]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "sizing: $where fingers = '$fingers' is not a positive integer"
    }
    positive "$where finger_width" [dict get $data finger_width]
    positive "$where length" [dict get $data length]
}

proc ::sizing::read_params {path} {
    variable keys
    variable group_keys
    variable spirals
    set full [file join $::sizing::root $path]
    if {![file isfile $full]} {
        error "sizing: no parameter file $path"
    }
    set params [spice::read_dict_text $full]
    exact_keys $path $params $keys
    dict for {group names} $group_keys {
        exact_keys "$path $group" [dict get $params $group] $names
    }

    foreach name {frequency_hz load_ohm drain_ohm bias_ua_per_um gate_swing_v injection_ma
            decoupling_f vddh_decoupling_f bias_capacitor_f coupling_capacitor_f} {
        positive $name [dict get $params $name]
    }
    set feedback [dict get $params feedback_capacitor_f]
    if {![string is double -strict $feedback] || $feedback < 0 || $feedback > 1e-9} {
        error "sizing: feedback_capacitor_f = '$feedback' is not zero or a capacitance"
    }
    if {[dict get $params filter] ni {trap lsection}} {
        error "sizing: filter = '[dict get $params filter]' is not trap or lsection"
    }
    check_device switch [dict get $params switch]
    foreach name {step_mhz finger_width length off_v} {
        positive "trim $name" [dict get $params trim $name]
    }
    check_device trim [dict create fingers [dict get $params trim lsb_fingers] \
        finger_width [dict get $params trim finger_width] length [dict get $params trim length]]
    foreach {group name} {bias replica_width bias feed_ohm hold divider_ua hold hold_ohm} {
        positive "$group $name" [dict get $params $group $name]
    }
    foreach name $spirals {
        if {[catch {arlic::check inductor [dict get $params $name]} message]} {
            error "sizing: $name spiral: $message"
        }
    }
    check_preamp [dict get $params preamp]
    return $params
}

# The stage's switch must be the one that prims/switch_ilpa.params draws,
# since its extraction gives the drain capacitance
proc ::sizing::check_drawn_switch {params path} {
    lassign [arlic::read_params_file [file join $::sizing::root $path]] primitive drawn
    foreach key {fingers finger_width length} {
        set wanted [dict get $params switch $key]
        if {$primitive ne "switch" || ![dict exists $drawn $key] || [dict get $drawn $key] != $wanted} {
            error "sizing: switch $key = $wanted differs from the drawn switch in $path"
        }
    }
}

# Corners and rows from the locked specification

proc ::sizing::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> value]} {
        return $value
    }
    if {[string is double -strict $text] || $text in {true false}} {
        return $text
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table [dict create]
        foreach item [split $inner ,] {
            if {![regexp {^\s*(\w+)\s*=\s*(.+?)\s*$} $item -> key value]} {
                error "sizing: unparsed table item '$item' in $where"
            }
            dict set table $key [toml_value $value $where]
        }
        return $table
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            if {[string trim $item] ne ""} {
                lappend items [toml_value $item $where]
            }
        }
        return $items
    }
    error "sizing: unparsed value '$text' in $where"
}

# The flat subset that the lock files use: [[corner]] and [[spec]] tables
# of key = value lines
proc ::sizing::read_limits {path} {
    set full [file join $::sizing::root $path]
    if {![file isfile $full]} {
        error "sizing: no limits file $path"
    }
    set corners {}
    set specs [dict create]
    set table ""
    set current {}
    set number 0
    foreach line [concat [split [spice::read_text $full] \n] {{[[end]]}}] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> next]} {
            if {$table eq "corner"} {
                lappend corners $current
            } elseif {$table eq "spec"} {
                dict set specs [dict get $current name] $current
            }
            set table $next
            set current [dict create]
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "sizing: unparsed line $number of $path: '$line'"
        }
        dict set current $key [toml_value $value "$path line $number"]
    }
    if {[llength $corners] == 0} {
        error "sizing: no corners in $path"
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "sizing: a corner in $path has no $key"
            }
        }
        foreach key {vddh rmetal} {
            if {![dict exists $corner params $key]} {
                error "sizing: corner [dict get $corner name] in $path sets no $key"
            }
        }
    }
    return [list $corners $specs]
}

proc ::sizing::row_min {specs name} {
    if {![dict exists $specs $name min]} {
        error "sizing: the specification has no minimum for $name"
    }
    return [dict get $specs $name min]
}

proc ::sizing::need {values names where} {
    foreach name $names {
        if {![dict exists $values $name]} {
            error "sizing: device value $name missing from $where"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "sizing: device value $name = '$value' in $where is not a number"
        }
    }
}
