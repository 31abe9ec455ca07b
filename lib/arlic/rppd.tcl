# Serpentine rppd resistor in a substrate tap ring

namespace eval arlic::rppd {
    variable table {
        segments {int 1 20}
        width    {real 0.50 1.00}
        length   {real 0.50 20.0}
    }

    # Fixed geometry (nm). Magic ends the SalBlock flush with the body, so a
    # head is 200 of poly to its contact row (Rppd.c, exactly), the row and
    # 70 of poly past it. The gap between segments keeps a bend's SalBlock
    # 200 clear of the head beside it, which 0.18 um would not.
    variable gap_nm 400
    variable salblock_nm 200
    variable contact_nm 160
    variable poly_enclosure_nm 70
    variable metal_enclosure_nm 50
    variable extblock_nm 180
    variable ring_nm 600
    variable clearance_nm 1000

    # Typical figures of the kit's rppd model: sheet resistance (ohm/sq),
    # one head (ohm um), corner squares of a bend, and the widening (um)
    # that its subcircuit and its model card each add to the strip.
    variable sheet_ohm 260.0
    variable head_ohm_um 35.0
    variable kappa 1.85
    variable widening_um 0.006
}

proc arlic::rppd::defaults {} {
    return {segments 3 width 0.50 length 5.0}
}

proc arlic::rppd::check {params} {
    variable table
    arlic::check_params rppd $table $params
    return $params
}

# Resistance in ohm at the typical corner, counted as the kit's model counts it
proc arlic::rppd::resistance_ohm {params} {
    variable gap_nm
    variable sheet_ohm
    variable head_ohm_um
    variable kappa
    variable widening_um
    set bends [expr {[scan [dict get $params segments] %d] - 1}]
    set width [dict get $params width]
    set length [dict get $params length]
    set gap [expr {$gap_nm / 1000.0}]
    set path [expr {($bends + 1) * $length + $bends * (2.0 * ($width + $widening_um) / $kappa + $gap)}]
    set squares [expr {$path / ($width + 2.0 * $widening_um)}]
    return [expr {$sheet_ohm * $squares + 2.0 * $head_ohm_um / $width}]
}

proc arlic::rppd::draw {name params} {
    variable gap_nm
    variable salblock_nm
    variable contact_nm
    variable poly_enclosure_nm
    variable metal_enclosure_nm
    variable extblock_nm
    variable ring_nm
    variable clearance_nm

    set segments [scan [dict get $params segments] %d]
    set width [arlic::nm rppd width [dict get $params width]]
    set length [arlic::nm rppd length [dict get $params length]]
    set pitch [expr {$width + $gap_nm}]
    set head [expr {$salblock_nm + $contact_nm + $poly_enclosure_nm}]
    set last_x0 [expr {($segments - 1) * $pitch}]
    set right [expr {$last_x0 + $width}]

    arlic::new_cell $name

    # segments, and a bend after each but the last, on top after an even one
    for {set segment 0} {$segment < $segments} {incr segment} {
        set x0 [expr {$segment * $pitch}]
        arlic::paint_box pres $x0 0 [expr {$x0 + $width}] $length
        if {$segment == $segments - 1} {
            continue
        }
        set x1 [expr {$x0 + $pitch + $width}]
        if {$segment % 2 == 0} {
            arlic::paint_box pres $x0 $length $x1 [expr {$length + $width}]
        } else {
            arlic::paint_box pres $x0 -$width $x1 0
        }
    }

    # heads, PLUS below the first segment and MINUS at the free end of the last
    set heads [list PLUS 0 below]
    lappend heads MINUS $last_x0 [expr {$segments % 2 ? "above" : "below"}]
    set index 0
    foreach {port x0 side} $heads {
        set x1 [expr {$x0 + $width}]
        if {$side eq "below"} {
            set y0 [expr {-$head}]
            set y1 0
            set contact_y0 [expr {-$salblock_nm - $contact_nm}]
        } else {
            set y0 $length
            set y1 [expr {$length + $head}]
            set contact_y0 [expr {$length + $salblock_nm}]
        }
        set contact_y1 [expr {$contact_y0 + $contact_nm}]
        arlic::paint_box poly $x0 $y0 $x1 $y1
        arlic::paint_box pc [expr {$x0 + $poly_enclosure_nm}] $contact_y0 \
            [expr {$x1 - $poly_enclosure_nm}] $contact_y1
        set metal_y0 [expr {$contact_y0 - $metal_enclosure_nm}]
        set metal_y1 [expr {$contact_y1 + $metal_enclosure_nm}]
        arlic::paint_box metal1 $x0 $metal_y0 $x1 $metal_y1
        arlic::port_label $port metal1 [incr index] $x0 $metal_y0 $x1 $metal_y1
    }

    # Magic writes no EXTBlock for a resistor whose heads hold contacts, so
    # we hand it one box over the whole resistor as a mask hint. Magic does
    # not save the hint in the .mag, so the GDS must come from this session.
    set top [expr {$length + ($segments == 1 ? $head : $width)}]
    set bottom [expr {$segments >= 3 ? -$width : -$head}]
    arlic::mask_hint EXTBLOCK [list -$extblock_nm [expr {$bottom - $extblock_nm}] \
        [expr {$right + $extblock_nm}] [expr {$top + $extblock_nm}]]

    # substrate ring
    set inner_y0 [expr {$bottom - $clearance_nm}]
    lassign [arlic::draw_ring ptap -$clearance_nm $inner_y0 [expr {$right + $clearance_nm}] \
        [expr {$top + $clearance_nm}] $ring_nm] ox0 oy0 ox1 oy1
    arlic::port_label B metal1 3 $ox0 $oy0 $ox1 $inner_y0
    return $name
}

# One kit rppd, with l the length of one segment, b its bends and ps the gap
# between segments, as the kit's model counts them
proc arlic::rppd::netlist {name params} {
    variable gap_nm
    set segments [scan [dict get $params segments] %d]
    set lines [list ".subckt $name PLUS MINUS B"]
    lappend lines [format "XR1 PLUS MINUS B rppd w=%s l=%s b=%d ps=%s" \
        [arlic::spice_um [dict get $params width]] [arlic::spice_um [dict get $params length]] \
        [expr {$segments - 1}] [arlic::spice_um [expr {$gap_nm / 1000.0}]]]
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}
