# Current mirror: a diode-connected reference interdigitated with its output

namespace eval arlic::mirror {
    variable table {
        type          {enum {n p}}
        ratio         {int 1 8}
        unit_fingers  {int 2 8}
        finger_width  {real 0.30 10.0}
        length        {real 0.40 2.0}
        density_ua_um {real 0.1 20.0}
    }
    variable dummies 2
    variable min_track_um 1.0
    variable min_track_nm 1000
}

proc arlic::mirror::defaults {} {
    return {type n ratio 4 unit_fingers 2 finger_width 5.0 length 1.0 density_ua_um 5.0}
}

proc arlic::mirror::check {params} {
    variable table
    arlic::check_params mirror $table $params
    arlic::check_length mirror $table $params

    # A row that reads the same both ways has at most one device with an
    # odd count of units, which then takes the middle
    set unit_fingers [scan [dict get $params unit_fingers] %d]
    set ratio [scan [dict get $params ratio] %d]
    if {$unit_fingers % 2 != 0} {
        error "mirror: unit_fingers = $unit_fingers is not even (range 2 to 8, in steps of 2)"
    }
    set reference [expr {$unit_fingers / 2}]
    if {$reference % 2 == 1 && ($ratio * $reference) % 2 == 1} {
        error "mirror: ratio = $ratio with unit_fingers = $unit_fingers leaves both devices an odd count of units (an odd ratio needs unit_fingers of 4 or 8)"
    }
    return $params
}

# Reference units R spread evenly through the output units O, in a row
# that reads the same both ways, so both centroids sit at its middle
proc arlic::mirror::units {ratio unit_fingers} {
    set reference [expr {$unit_fingers / 2}]
    set output [expr {$ratio * $reference}]
    set centre {}
    if {$reference % 2} {
        set centre R
    } elseif {$output % 2} {
        set centre O
    }
    set half_reference [expr {$reference / 2}]
    set half [expr {$half_reference + $output / 2}]
    set left {}
    for {set index 0} {$index < $half} {incr index} {
        set before [expr {($index * $half_reference + $half / 2) / $half}]
        set after [expr {(($index + 1) * $half_reference + $half / 2) / $half}]
        lappend left [expr {$after > $before ? "R" : "O"}]
    }
    return [concat $left $centre [lreverse $left]]
}

# Drain current of the reference and of the output (mA)
proc arlic::mirror::currents_ma {params} {
    set unit [expr {[dict get $params density_ua_um] * [dict get $params finger_width] \
        * [scan [dict get $params unit_fingers] %d] / 1000.0}]
    return [list $unit [expr {$unit * [scan [dict get $params ratio] %d]}]]
}

# Each track, and each layer of the source strap, carries its whole
# current alone, rated as the switch's straps are. Metal2 to Metal5 share
# one rating. The reference current comes in on its own drain track and
# runs down each reference unit's column to its drain, so the gate track,
# which the column continues to, carries no DC current and every gate sees
# the reference drains' voltage.
proc arlic::mirror::spec {params} {
    variable dummies
    variable min_track_um
    variable min_track_nm
    lassign [currents_ma $params] reference output
    set track [expr {round([arlic::em::strap_width metal3 $output $min_track_um] * 1000)}]
    set strap [expr {round([arlic::em::strap_width metal2 [expr {$reference + $output}] \
        $min_track_um] * 1000)}]
    set reference_track [expr {round([arlic::em::strap_width metal3 $reference $min_track_um] * 1000)}]
    return [dict create \
        type [dict get $params type] \
        units [units [scan [dict get $params ratio] %d] [scan [dict get $params unit_fingers] %d]] \
        dummies $dummies \
        width [arlic::nm mirror finger_width [dict get $params finger_width]] \
        length [arlic::nm mirror length [dict get $params length]] \
        drains {R IN O OUT} \
        gates {R G O G} \
        diode R \
        nets {G IN} \
        above [list IN $reference_track OUT $track] \
        below [list G $min_track_nm] \
        strap $strap \
        shield 0 \
        ports {IN OUT S B}]
}

proc arlic::mirror::draw {name params} {
    arlic::new_cell $name
    arlic::row::draw [spec $params]
    return $name
}

proc arlic::mirror::netlist {name params} {
    return [arlic::row::netlist $name [spec $params]]
}
