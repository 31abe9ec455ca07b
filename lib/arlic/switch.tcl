# Multi-finger thick-oxide switch with strapped drain and source

namespace eval arlic::switch {
    variable table {
        type             {enum {n p}}
        fingers          {int 1 160}
        finger_width     {real 0.30 10.0}
        length           {real 0.40 1.0}
        strap_current_ma {real 0.1 14.0}
    }

    # Fixed geometry (nm). A source or drain is Cnt.f + Cnt.a + Cnt.f wide,
    # and its column carries Metal1 and Metal2, wide enough to hold a Via1.
    variable sd_nm 380
    variable column_nm 220
    variable min_strap_um 1.0
    variable gap_nm 1000
    variable drain_gap_nm 1400
    variable via_band_nm 2400
    variable riser_nm 680
    variable ring_nm 600
    variable clearance_nm 1500
    variable tie_space_nm 450
    variable tie_nm 300
}

proc arlic::switch::defaults {} {
    return {type n fingers 8 finger_width 5.0 length 0.45 strap_current_ma 1.0}
}

# Rated current of one source or drain column at 125 C: the smallest of its
# metal, its contacts and its Via1 cuts.
proc arlic::switch::column_ma {finger_width} {
    variable column_nm
    set column [expr {$column_nm / 1000.0}]
    set metal [expr {[arlic::em::line_ma metal1 $column] + [arlic::em::line_ma metal2 $column]}]
    set contacts [expr {int(($finger_width - 0.14 - 0.16) / 0.34 + 1e-9) + 1}]
    set vias [expr {int(($finger_width - 0.01 - 0.19) / 0.41 + 1e-9) + 1}]
    set limits [list $metal [expr {$contacts * [arlic::em::contact_ma]}] \
        [expr {$vias * [arlic::em::via_ma]}]]
    return [tcl::mathfunc::min {*}$limits]
}

# The largest strap current whose share stays within every column's rating.
# An inner column serves two fingers.
proc arlic::switch::strap_limit_ma {fingers finger_width} {
    set share [expr {$fingers == 1 ? 1.0 : 2.0 / $fingers}]
    return [expr {[column_ma $finger_width] / $share}]
}

proc arlic::switch::strap_widths {current_ma} {
    variable min_strap_um
    set widths {}
    foreach layer {metal1 metal2 metal3 metal4 metal5} {
        dict set widths $layer [arlic::em::strap_width $layer $current_ma $min_strap_um]
    }
    return $widths
}

proc arlic::switch::check {params} {
    variable table
    arlic::check_params switch $table $params
    arlic::check_length switch $table $params

    set fingers [scan [dict get $params fingers] %d]
    set width [dict get $params finger_width]
    set current [dict get $params strap_current_ma]
    set limit [strap_limit_ma $fingers $width]
    set table_high [lindex [dict get $table strap_current_ma] 2]
    if {$limit > $table_high} {
        set limit $table_high
    }
    if {$current > $limit + 1e-9} {
        error [format "switch: strap_current_ma = %s is out of range (range 0.1 to %.3f for %d fingers of %s um)" \
            $current $limit $fingers $width]
    }
    return $params
}

proc arlic::switch::draw {name params} {
    variable sd_nm
    variable column_nm
    variable gap_nm
    variable drain_gap_nm
    variable via_band_nm
    variable riser_nm
    variable ring_nm
    variable clearance_nm
    variable tie_space_nm
    variable tie_nm

    set type [dict get $params type]
    set fingers [scan [dict get $params fingers] %d]
    set width [arlic::nm switch finger_width [dict get $params finger_width]]
    set length [arlic::nm switch length [dict get $params length]]
    set straps {}
    dict for {layer strap_um} [strap_widths [dict get $params strap_current_ma]] {
        dict set straps $layer [expr {round($strap_um * 1000.0)}]
    }
    if {$type eq "n"} {
        set diffusion hvndiff; set channel hvnfet; set contact hvndc; set ring ptap
    } else {
        set diffusion hvpdiff; set channel hvpfet; set contact hvpdc; set ring ntap
    }

    arlic::new_cell $name
    set pitch [expr {$length + $sd_nm}]
    set x_end [expr {$fingers * $pitch + $sd_nm}]
    set half_column [expr {$column_nm / 2}]
    set gate_bus_y0 -1210
    set gate_y0 [expr {$gate_bus_y0 - $via_band_nm}]

    # diffusion and gates
    arlic::paint_box $diffusion 0 0 $x_end $width
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set gx0 [expr {$finger * $pitch + $sd_nm}]
        set gx1 [expr {$gx0 + $length}]
        arlic::paint_box $channel $gx0 0 $gx1 $width
        arlic::paint_box poly $gx0 $width $gx1 [expr {$width + 180}]
        arlic::paint_box poly $gx0 -330 $gx1 0
    }

    # gate strip under the diffusion, contacted along its length
    set gate_x0 $sd_nm
    set gate_x1 [expr {$x_end - $sd_nm}]
    arlic::paint_box poly $gate_x0 -630 $gate_x1 -330
    arlic::paint_box pc [expr {$gate_x0 + 70}] -560 [expr {$gate_x1 - 70}] -400
    arlic::paint_box metal1 0 $gate_y0 $x_end -350

    set strap_max [tcl::mathfunc::max {*}[dict values $straps]]
    set drain_y0 [expr {$width + 60 + $drain_gap_nm}]
    set source_y1 [expr {$gate_y0 - $gap_nm}]

    # Source and drain columns; even regions are sources. Vias are painted
    # from the lowest level up, because Magic replaces a lower via that a
    # higher one is painted over.
    for {set region 0} {$region <= $fingers} {incr region} {
        set center [expr {$region * $pitch + $sd_nm / 2}]
        set cx0 [expr {$center - $half_column}]
        set cx1 [expr {$center + $half_column}]
        arlic::paint_box metal1 $cx0 -60 $cx1 [expr {$width + 60}]
        arlic::paint_box $contact [expr {$center - 80}] 70 [expr {$center + 80}] [expr {$width - 70}]
        if {$region % 2 == 0} {
            arlic::paint_box metal2 $cx0 $source_y1 $cx1 [expr {$width + 60}]
        } else {
            arlic::paint_box metal2 $cx0 -60 $cx1 $drain_y0

            # Riser from the gate bus to the gate strap. Its cuts, not the
            # strap, set most of the gate resistance of a wide switch.
            set riser_x0 [expr {$center - $riser_nm / 2}]
            set riser_x1 [expr {$center + $riser_nm / 2}]
            arlic::paint_box metal2 [expr {$riser_x0 - 60}] [expr {$gate_y0 + 40}] \
                [expr {$riser_x1 + 60}] -640
            arlic::paint_box via1 $riser_x0 [expr {$gate_y0 + 100}] $riser_x1 -700
            arlic::paint_box via2 $riser_x0 [expr {$gate_y0 + 100}] $riser_x1 -700
        }
        arlic::paint_box via1 [expr {$center - 100}] 0 [expr {$center + 100}] $width
    }

    # Gate strap on Metal3 to Metal5, and TopMetal1 where it fits, over the
    # gate strip and the fingers, with its vias in a band below the gate
    # bus. A thin gate bus fed from one end adds several mS of gate
    # conductance at 2.4 GHz on a wide switch.
    set gate_y1 [expr {$width + 60}]
    foreach layer {metal3 metal4 metal5} {
        arlic::paint_box $layer 0 $gate_y0 $x_end $gate_y1
    }
    foreach level {3 4} {
        arlic::paint_box via$level 300 [expr {$gate_y0 + 100}] \
            [expr {$x_end - 300}] [expr {$gate_bus_y0 - 140}]
    }
    set gate_top metal5
    set gate_height [expr {$gate_y1 - $gate_y0}]
    if {$gate_height >= 2500 && $x_end >= 2500} {
        arlic::paint_box metal6 0 $gate_y0 $x_end $gate_y1
        arlic::paint_box via5 500 [expr {$gate_y0 + 320}] \
            [expr {$x_end - 500}] [expr {$gate_bus_y0 - 160}]
        set gate_top metal6
    }

    # drain strap above, source strap below
    set layers {metal1 metal2 metal3 metal4 metal5}
    foreach layer $layers {
        set height [dict get $straps $layer]
        arlic::paint_box $layer 0 $drain_y0 $x_end [expr {$drain_y0 + $height}]
        arlic::paint_box $layer 0 [expr {$source_y1 - $height}] $x_end $source_y1
    }
    for {set level 1} {$level <= 4} {incr level} {
        set below [lindex $layers [expr {$level - 1}]]
        set above [lindex $layers $level]
        set overlap [expr {min([dict get $straps $below], [dict get $straps $above])}]
        arlic::paint_box via$level 300 [expr {$drain_y0 + 100}] \
            [expr {$x_end - 300}] [expr {$drain_y0 + $overlap - 100}]
        arlic::paint_box via$level 300 [expr {$source_y1 - $overlap + 100}] \
            [expr {$x_end - 300}] [expr {$source_y1 - 100}]
    }

    # tap ring, and the n-well of a p switch
    set inner_x0 [expr {-$clearance_nm}]
    set inner_x1 [expr {$x_end + $clearance_nm}]
    set inner_y0 [expr {$source_y1 - $strap_max - $clearance_nm}]
    set inner_y1 [expr {$drain_y0 + $strap_max + $clearance_nm}]
    lassign [arlic::draw_ring $ring $inner_x0 $inner_y0 $inner_x1 $inner_y1 $ring_nm] \
        ox0 oy0 ox1 oy1

    # Tie row between the gate ends and the drain strap, joined to the ring
    # at both ends, so that every part of the diffusion lies within the
    # finger width plus 0.45 um of a tie (LU.a and LU.b allow 20 um).
    set tie_y0 [expr {$width + $tie_space_nm}]
    set tie_y1 [expr {$tie_y0 + $tie_nm}]
    lassign [arlic::tap_layers $ring] tie_diffusion tie_contact
    arlic::paint_box $tie_diffusion $inner_x0 $tie_y0 $inner_x1 $tie_y1
    arlic::paint_box metal1 $inner_x0 $tie_y0 $inner_x1 $tie_y1
    arlic::paint_box $tie_contact [expr {$inner_x0 + 250}] [expr {$tie_y0 + 70}] \
        [expr {$inner_x1 - 250}] [expr {$tie_y1 - 70}]
    if {$type eq "p"} {
        arlic::paint_box nwell [expr {$ox0 - 620}] [expr {$oy0 - 620}] \
            [expr {$ox1 + 620}] [expr {$oy1 + 620}]
    }

    # ports: D G S B
    set top_drain [expr {$drain_y0 + [dict get $straps metal5]}]
    set bottom_source [expr {$source_y1 - [dict get $straps metal5]}]
    arlic::port_label D metal5 1 0 $drain_y0 200 $top_drain
    set middle [expr {$x_end / 10 * 5}]
    arlic::port_label G $gate_top 2 [expr {$middle - 100}] $gate_y0 [expr {$middle + 100}] $gate_y1
    arlic::port_label S metal5 3 0 $bottom_source 200 $source_y1
    arlic::port_label B metal1 4 $ox0 $oy0 $ox1 $inner_y0
    return $name
}

# One instance per finger, as Magic extracts it. A shared source or drain
# is split evenly between its two fingers.
proc arlic::switch::netlist {name params} {
    variable sd_nm
    set type [dict get $params type]
    set model [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    set fingers [scan [dict get $params fingers] %d]
    set width [dict get $params finger_width]
    set length [dict get $params length]
    set sd [expr {$sd_nm / 1000.0}]

    set lines [list ".subckt $name D G S B"]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set sides {}
        foreach region [list $finger [expr {$finger + 1}]] {
            lappend sides [arlic::finger_side $region $fingers $sd $width]
        }
        if {$finger % 2 == 0} {
            lassign $sides source drain
        } else {
            lassign $sides drain source
        }
        lappend lines [format "XM%d D G S B %s w=%s l=%s ad=%s as=%s pd=%s ps=%s" \
            [expr {$finger + 1}] $model [arlic::spice_um $width] [arlic::spice_um $length] \
            [arlic::spice_area [lindex $drain 0]] [arlic::spice_area [lindex $source 0]] \
            [arlic::spice_um [lindex $drain 1]] [arlic::spice_um [lindex $source 1]]]
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}
