# MIM capacitor array of unit cap_cmim

namespace eval arlic::cmim_array {
    variable table {
        rows      {int 1 8}
        columns   {int 1 8}
        unit_size {real 2.0 30.0}
        spacing   {real 0.60 5.0}
    }

    # Fixed geometry (nm). The bottom plate encloses every unit by MIM.c,
    # and the Vmim area sits inside each unit so that its cuts, which Magic
    # places 0.36 um inside that area, clear the MIM edge by more than MIM.d.
    variable plate_enclosure_nm 600
    variable via_inset_nm 200

    # area and perimeter capacitance of the kit's cmim model, typical
    variable area_ff_um2 1.5
    variable perimeter_ff_um 0.04
}

proc arlic::cmim_array::defaults {} {
    return {rows 2 columns 2 unit_size 10.0 spacing 0.60}
}

proc arlic::cmim_array::check {params} {
    variable table
    arlic::check_params cmim_array $table $params
    return $params
}

# Capacitance of the array in fF from the model's area and perimeter terms
proc arlic::cmim_array::capacitance_ff {params} {
    variable area_ff_um2
    variable perimeter_ff_um
    set units [expr {[dict get $params rows] * [dict get $params columns]}]
    set size [dict get $params unit_size]
    return [expr {$units * ($area_ff_um2 * $size * $size + $perimeter_ff_um * 4.0 * $size)}]
}

proc arlic::cmim_array::draw {name params} {
    variable plate_enclosure_nm
    variable via_inset_nm

    set rows [scan [dict get $params rows] %d]
    set columns [scan [dict get $params columns] %d]
    set size [arlic::nm cmim_array unit_size [dict get $params unit_size]]
    set spacing [arlic::nm cmim_array spacing [dict get $params spacing]]
    set width [expr {$columns * $size + ($columns - 1) * $spacing}]
    set height [expr {$rows * $size + ($rows - 1) * $spacing}]
    set pitch [expr {$size + $spacing}]
    set edge $plate_enclosure_nm

    arlic::new_cell $name

    # shared bottom plate
    arlic::paint_box metal5 [expr {-$edge}] [expr {-$edge}] \
        [expr {$width + $edge}] [expr {$height + $edge}]

    # Units. Nothing here may paint pwell block (pblock): over a MIM it
    # makes Magic extract a cap_rfcmim.
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x0 [expr {$column * $pitch}]
            set y0 [expr {$row * $pitch}]
            set x1 [expr {$x0 + $size}]
            set y1 [expr {$y0 + $size}]
            arlic::paint_box mimcap $x0 $y0 $x1 $y1
            arlic::paint_box mimcc [expr {$x0 + $via_inset_nm}] [expr {$y0 + $via_inset_nm}] \
                [expr {$x1 - $via_inset_nm}] [expr {$y1 - $via_inset_nm}]
        }
    }

    # Top plates strapped by one TopMetal1 sheet over the array. Gaps under
    # 1.64 um between separate straps would break TM1.b, and the sheet keeps
    # every edge of TopMetal1 off the MIM edges that MIM.e measures.
    arlic::paint_box metal6 0 0 $width $height

    # ports: T on TopMetal1, B on the bottom plate's lower margin
    set label [expr {min($size, 2000)}]
    arlic::port_label T metal6 1 0 0 $label $label
    arlic::port_label B metal5 2 0 [expr {-$edge}] $width 0
    return $name
}

# One kit cap_cmim a unit, top plate first
proc arlic::cmim_array::netlist {name params} {
    set units [expr {[dict get $params rows] * [dict get $params columns]}]
    set size [arlic::spice_um [dict get $params unit_size]]
    set lines [list ".subckt $name T B"]
    for {set unit 1} {$unit <= $units} {incr unit} {
        lappend lines "XC$unit T B cap_cmim w=$size l=$size"
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}
