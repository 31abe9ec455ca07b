# Octagonal spiral inductor on TopMetal2 with a TopMetal1 underpass

namespace eval arlic::inductor {
    variable table {
        turns          {int 2 6}
        width          {real 2.0 15.0}
        spacing        {real 2.0 10.0}
        inner_diameter {real 16.5 250.0}
        shield         {enum {0 1}}
        tm1_shunt      {enum {0 1}}
    }

    # keys that a dict may leave out, with the value they then take
    variable optional {tm1_shunt 0}

    # Fixed geometry (nm): marker margin around the spiral, ring clearance
    # and width, how far the leads run past the ring, and the shield's
    # Metal1 strips with their slots and the gap kept along the diagonals.
    variable marker_margin_nm 5000
    variable marker_max_nm 400000
    variable ring_clearance_nm 5000
    variable ring_nm 2000
    variable lead_overhang_nm 3000
    variable strip_nm 1000
    variable slot_nm 500
    variable diagonal_gap_nm 1000
}

proc arlic::inductor::defaults {} {
    return {turns 3 width 8.0 spacing 2.0 inner_diameter 150.0 shield 1}
}

# Plan of the spiral in nm, or an error naming inner_diameter when the
# innermost turn can't hold the via, the outer lead and their spacings.
proc arlic::inductor::plan {params} {
    set turns [scan [dict get $params turns] %d]
    set width [arlic::nm inductor width [dict get $params width]]
    set spacing [arlic::nm inductor spacing [dict get $params spacing]]
    set diameter [arlic::nm inductor inner_diameter [dict get $params inner_diameter]]
    if {$diameter % 10 != 0} {
        error "inductor: inner_diameter = [dict get $params inner_diameter] is not a multiple of 0.01 um"
    }
    set plan [layout_plan $turns $width $spacing [expr {$diameter / 2}]]
    if {![dict get $plan fits]} {
        set least [least_diameter $turns $width $spacing]
        error [format "inductor: inner_diameter = %s is too small for %d turns of %s um at %s um spacing (at least %.2f)" \
            [dict get $params inner_diameter] $turns [dict get $params width] \
            [dict get $params spacing] [expr {$least / 1000.0}]]
    }

    # the marker also writes GatPoly:nofill, which GFil.i caps at 400 um
    variable marker_margin_nm
    variable marker_max_nm
    set marker [expr {2 * ([dict get $plan extent] + $marker_margin_nm)}]
    if {$marker > $marker_max_nm} {
        error [format "inductor: turns, width, spacing and inner_diameter give a marker %.2f um wide, over the %.0f um of GFil.i" \
            [expr {$marker / 1000.0}] [expr {$marker_max_nm / 1000.0}]]
    }
    return $plan
}

proc arlic::inductor::least_diameter {turns width spacing} {
    for {set apothem 5000} {$apothem <= 500000} {incr apothem 5} {
        if {[dict get [layout_plan $turns $width $spacing $apothem] fits]} {
            return [expr {2 * $apothem}]
        }
    }
    error "inductor: no inner_diameter up to 1000 um fits"
}

proc arlic::inductor::ceil5 {value} {
    return [expr {int(ceil($value / 5.0 - 1e-9)) * 5}]
}

# Orthogonal sides of turn k have their inner edge at apothem E_k, diagonal
# sides at x +- y = C_k. The diagonal figures are rounded up to the grid
# separately for width and spacing, so neither falls under its drawn value.
proc arlic::inductor::layout_plan {turns width spacing apothem} {
    set root2 [expr {sqrt(2.0)}]
    set diagonal_width [ceil5 [expr {$width * $root2}]]
    set diagonal_space [ceil5 [expr {$spacing * $root2}]]
    set diagonal_pitch [expr {$diagonal_width + $diagonal_space}]
    set pitch [expr {$width + $spacing}]
    set edges {}
    set diagonals {}
    for {set k 0} {$k <= $turns} {incr k} {
        lappend edges [expr {$apothem + $k * $pitch}]
        lappend diagonals [expr {[ceil5 [expr {$apothem * $root2}]] + $k * $diagonal_pitch}]
    }
    set e0 [lindex $edges 0]
    set c0 [lindex $diagonals 0]
    set outer_e [lindex $edges $turns]
    set last_c [lindex $diagonals [expr {$turns - 1}]]

    # the inner end keeps clear of the first turn's lower-left side; the
    # outer lead hangs from the last bottom run, left of the underpass
    set clear_start [expr {$e0 + $width - $c0 + $diagonal_space}]
    set outer_corner [expr {-($last_c + $diagonal_width - $outer_e - $width)}]
    set start [expr {max($clear_start, $outer_corner + $width + $spacing)}]
    set fits [expr {$start + $width <= $c0 - $e0}]
    return [dict create turns $turns width $width spacing $spacing \
        edges $edges diagonals $diagonals diagonal_width $diagonal_width \
        start $start lead_right [expr {$start - $spacing}] \
        extent [expr {$outer_e + $width}] fits $fits]
}

proc arlic::inductor::check {params} {
    variable table
    variable optional
    if {[catch {dict size $params}]} {
        error "inductor: parameters are not a Tcl dict"
    }
    arlic::check_params inductor $table [dict merge $optional $params]
    plan $params
    return $params
}

# 1 when the dict asks for the TopMetal1 shunt, 0 when it does not or
# leaves tm1_shunt out
proc arlic::inductor::shunted {params} {
    variable optional
    set value [dict get [dict merge $optional $params] tm1_shunt]
    if {$value ni {0 1}} {
        error "inductor: tm1_shunt = '$value' is not 0 or 1"
    }
    return $value
}

# Lines n_x x + n_y y = c of each side of the spiral's path, inner edge
# first, from the inner end on the bottom side round to the last bottom run.
proc arlic::inductor::path_sides {plan} {
    set normals {{0 -1} {1 -1} {1 0} {1 1} {0 1} {-1 1} {-1 0} {-1 -1}}
    set width [dict get $plan width]
    set diagonal_width [dict get $plan diagonal_width]
    set sides {}
    for {set k 0} {$k < [dict get $plan turns]} {incr k} {
        set e [lindex [dict get $plan edges] $k]
        set c [lindex [dict get $plan diagonals] $k]
        foreach normal $normals {
            lassign $normal nx ny
            if {$nx == 0 || $ny == 0} {
                lappend sides [list $nx $ny $e [expr {$e + $width}]]
            } else {
                lappend sides [list $nx $ny $c [expr {$c + $diagonal_width}]]
            }
        }
    }
    set e [lindex [dict get $plan edges] end]
    lappend sides [list 0 -1 $e [expr {$e + $width}]]
    return $sides
}

# Corner of two side lines, one orthogonal and one diagonal
proc arlic::inductor::corner {first second} {
    lassign $first ax ay ac
    lassign $second bx by bc
    if {$ax == 0 || $ay == 0} {
        lassign [list $bx $by $bc $ax $ay $ac] ax ay ac bx by bc
    }
    # a is diagonal (ax x + ay y = ac), b orthogonal
    if {$bx == 0} {
        set y [expr {$bc * $by}]
        set x [expr {($ac - $ay * $y) * $ax}]
    } else {
        set x [expr {$bc * $bx}]
        set y [expr {($ac - $ax * $x) * $ay}]
    }
    return [list $x $y]
}

# One quadrilateral per side of the path, since Magic takes at most 200
# words in a polygon command
proc arlic::inductor::spiral_pieces {plan} {
    set sides [path_sides $plan]
    set width [dict get $plan width]
    set e0 [lindex [dict get $plan edges] 0]
    set outer_e [lindex [dict get $plan edges] end]

    set outer [list [list [dict get $plan start] [expr {-($e0 + $width)}]]]
    set inner [list [list [dict get $plan start] -$e0]]
    for {set index 0} {$index < [llength $sides] - 1} {incr index} {
        lassign [lindex $sides $index] ax ay a_in a_out
        lassign [lindex $sides [expr {$index + 1}]] bx by b_in b_out
        lappend outer [corner [list $ax $ay $a_out] [list $bx $by $b_out]]
        lappend inner [corner [list $ax $ay $a_in] [list $bx $by $b_in]]
    }
    lappend outer [list [dict get $plan lead_right] [expr {-($outer_e + $width)}]]
    lappend inner [list [dict get $plan lead_right] -$outer_e]

    set pieces {}
    for {set index 0} {$index < [llength $sides]} {incr index} {
        set next [expr {$index + 1}]
        lappend pieces [list [lindex $outer $index] [lindex $outer $next] \
            [lindex $inner $next] [lindex $inner $index]]
    }
    return $pieces
}

proc arlic::inductor::paint_polygon {layer points} {
    set values {}
    foreach point $points {
        foreach value $point {
            lappend values [arlic::um_text $value]
        }
    }
    polygon $layer {*}$values
}

# Metal1 strips under the spiral, each at right angles to the side above it,
# joined only at their outer ends where they meet the ring.
proc arlic::inductor::draw_shield {half} {
    variable strip_nm
    variable slot_nm
    variable diagonal_gap_nm
    set pitch [expr {$strip_nm + $slot_nm}]
    set count [expr {int(($half - $slot_nm) / $pitch)}]
    for {set index -$count} {$index < $count} {incr index} {
        set a [expr {$index * $pitch + $slot_nm / 2}]
        set b [expr {$a + $strip_nm}]
        if {$b > $half - $slot_nm} {
            continue
        }
        set reach [expr {max(abs($a), abs($b)) + $diagonal_gap_nm}]
        if {$half - $reach < $strip_nm} {
            continue
        }
        arlic::paint_box metal1 $a $reach $b $half
        arlic::paint_box metal1 $a -$half $b -$reach
        arlic::paint_box metal1 $reach $a $half $b
        arlic::paint_box metal1 -$half $a -$reach $b
    }
}

proc arlic::inductor::draw {name params} {
    variable marker_margin_nm
    variable ring_clearance_nm
    variable ring_nm
    variable lead_overhang_nm

    set plan [plan $params]
    set width [dict get $plan width]
    set e0 [lindex [dict get $plan edges] 0]
    set start [dict get $plan start]
    set lead_right [dict get $plan lead_right]
    set outer_e [lindex [dict get $plan edges] end]
    set marker [expr {[dict get $plan extent] + $marker_margin_nm}]
    set ring_inner [expr {$marker + $ring_clearance_nm}]
    set port_y [expr {-($ring_inner + $ring_nm + $lead_overhang_nm)}]

    arlic::new_cell $name

    # spiral, underpass from the inner end, outer lead
    paint_spiral $plan
    if {[shunted $params]} {
        draw_shunt $plan
    }
    arlic::paint_box metal6 $start $port_y [expr {$start + $width}] -$e0
    arlic::paint_box via6 $start [expr {-($e0 + $width)}] [expr {$start + $width}] -$e0
    arlic::paint_box metal7 [expr {$lead_right - $width}] $port_y $lead_right -$outer_e

    arlic::paint_box inductor -$marker -$marker $marker $marker
    if {[dict get $params shield]} {
        draw_shield $ring_inner
    }
    lassign [arlic::draw_ring ptap -$ring_inner -$ring_inner $ring_inner $ring_inner $ring_nm] \
        x0 y0 x1 y1

    set pin_y1 [expr {$port_y + $width}]
    arlic::port_label LA metal7 1 [expr {$lead_right - $width}] $port_y $lead_right $pin_y1
    arlic::port_label LB metal6 2 $start $port_y [expr {$start + $width}] $pin_y1
    arlic::port_label VSS metal1 3 $x0 $ring_inner $x1 $y1

    # what Magic can't write: the marker's pins and texts for the kit's LVS
    set pin_half 1000
    arlic::gds_box 27 2 [expr {$lead_right - $width}] [expr {-$marker - $pin_half}] \
        $lead_right [expr {-$marker + $pin_half}]
    arlic::gds_box 27 2 $start [expr {-$marker - $pin_half}] \
        [expr {$start + $width}] [expr {-$marker + $pin_half}]
    arlic::gds_text 27 25 [expr {$lead_right - $width / 2}] -$marker LA
    arlic::gds_text 27 25 [expr {$start + $width / 2}] -$marker LB
    arlic::gds_text 63 0 0 0 inductor2
    arlic::gds_text 63 0 -[expr {$marker / 2}] [expr {$marker / 2}] [parameter_text $params]
    return $name
}

proc arlic::inductor::paint_spiral {plan} {
    foreach piece [spiral_pieces $plan] {
        paint_polygon metal7 $piece
    }
}

proc arlic::inductor::parameter_text {params} {
    set text [format "turns=%d width=%.2f spacing=%.2f diameter=%.2f shield=%d" \
        [scan [dict get $params turns] %d] [dict get $params width] \
        [dict get $params spacing] [dict get $params inner_diameter] [dict get $params shield]]
    if {[shunted $params]} {
        append text " tm1_shunt=1"
    }
    return $text
}

# The kit's LVS deck reads a spiral drawn in one piece as one turn, and its
# d as the outer diameter less two widths, so the instance gives nr_r = 1,
# that d, and our turn count in turns, which the deck does not compare.
proc arlic::inductor::instance {params end_capacitance} {
    set width [dict get $params width]
    lassign [diameters_um $params] inner outer
    set line [format "XL1 LA LB VSS inductor2 w=%s s=%s d=%s nr_r=1 turns=%d cs=%s" \
        [arlic::spice_um $width] [arlic::spice_um [dict get $params spacing]] \
        [arlic::spice_um [expr {$outer - 2.0 * $width}]] [scan [dict get $params turns] %d] \
        $end_capacitance]
    if {[shunted $params]} {
        append line " tm1_shunt=1"
    }
    return $line
}

proc arlic::inductor::capacitance_text {params} {
    return [format %.4gf [expr {[end_capacitance_f $params] * 1e15}]]
}

proc arlic::inductor::netlist {name params} {
    set lines [list ".subckt $name LA LB VSS"]
    lappend lines [instance $params [capacitance_text $params]]
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# Magic can't extract the spiral, so signoff takes this netlist as the
# extracted one: the same model with its end capacitances drawn out as
# wiring, where signoff weighs them against Magic's.
proc arlic::inductor::extracted {name params} {
    set capacitance [capacitance_text $params]
    set lines [list ".subckt $name LA LB VSS"]
    lappend lines [instance $params 0]
    lappend lines "C1 LA VSS $capacitance"
    lappend lines "C2 LB VSS $capacitance"
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}
