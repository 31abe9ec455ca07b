# Inductance, resistance, metal Q and end capacitance of the octagonal spiral

namespace eval arlic::inductor {
    # TopMetal2, from the SG13G2 Process Specification, sections 2.13 and
    # 2.16: sheet resistance (ohm/sq) at rmetal -1, 0 and 1, its temperature
    # coefficient (1/K) and the layer thickness (um)
    variable rstm2_ohm {-1 0.0075 0 0.011 1 0.0145}
    variable rstm2_tc 3800e-6
    variable tm2_thickness_um 3.0

    # Magic's nominal TopMetal2 figures, to the substrate (shield 0) or to
    # Metal1 (shield 1): area (aF/um2) and fringe (aF/um)
    variable tm2_area_af {0 3.233 1 3.716}
    variable tm2_fringe_af {0 31.175 1 32.318}

    # the model library, which holds the stated Q and the allowance
    variable model_path [file normalize [file join [file dirname [info script]] .. .. models inductor.lib]]

    # Mohan's octagon coefficients, modified Wheeler and current sheet
    variable wheeler {2.25 3.55}
    variable sheet_coefficients {1.07 2.29 0.0 0.19}
}

# Inner and outer diameter across flats (um)
proc arlic::inductor::diameters_um {params} {
    set turns [scan [dict get $params turns] %d]
    set width [expr {double([dict get $params width])}]
    set spacing [expr {double([dict get $params spacing])}]
    set inner [expr {double([dict get $params inner_diameter])}]
    set outer [expr {$inner + 2.0 * $turns * $width + 2.0 * ($turns - 1) * $spacing}]
    return [list $inner $outer]
}

# n^2, mean diameter (m) and fill ratio
proc arlic::inductor::shape {params} {
    lassign [diameters_um $params] inner outer
    set turns [scan [dict get $params turns] %d]
    set mean [expr {($outer + $inner) / 2.0 * 1e-6}]
    set fill [expr {($outer - $inner) / ($outer + $inner)}]
    return [list [expr {$turns * $turns}] $mean $fill]
}

proc arlic::inductor::mu0 {} {
    return [expr {4e-7 * acos(-1)}]
}

# Modified Wheeler formula (H)
proc arlic::inductor::inductance_h {params} {
    variable wheeler
    lassign $wheeler k1 k2
    lassign [shape $params] square mean fill
    return [expr {$k1 * [mu0] * $square * $mean / (1.0 + $k2 * $fill)}]
}

# Current-sheet formula (H)
proc arlic::inductor::inductance_sheet_h {params} {
    variable sheet_coefficients
    lassign $sheet_coefficients c1 c2 c3 c4
    lassign [shape $params] square mean fill
    set bracket [expr {log($c2 / $fill) + $c3 * $fill + $c4 * $fill * $fill}]
    return [expr {[mu0] * $square * $mean * $c1 / 2.0 * $bracket}]
}

# Centreline length of the turns (um), eight sides of 2 a tan(22.5 deg) a turn
proc arlic::inductor::wire_length_um {params} {
    set turns [scan [dict get $params turns] %d]
    set width [expr {double([dict get $params width])}]
    set spacing [expr {double([dict get $params spacing])}]
    set inner [expr {double([dict get $params inner_diameter])}]
    set side [expr {2.0 * tan(acos(-1) / 8.0)}]
    set length 0.0
    for {set turn 0} {$turn < $turns} {incr turn} {
        set apothem [expr {$inner / 2.0 + $width / 2.0 + $turn * ($width + $spacing)}]
        set length [expr {$length + 8.0 * $side * $apothem}]
    }
    return $length
}

# TopMetal2 sheet resistance (ohm/sq) at a place in the range and a temperature (C)
proc arlic::inductor::sheet_ohm {{rmetal 0} {temperature 27.0}} {
    variable rstm2_ohm
    variable rstm2_tc
    if {![dict exists $rstm2_ohm $rmetal]} {
        error "inductor: rmetal = '$rmetal' is not one of -1, 0, 1"
    }
    return [expr {[dict get $rstm2_ohm $rmetal] * (1.0 + $rstm2_tc * ($temperature - 27.0))}]
}

# The spiral's own DC resistance (ohm), typical, 27 C
proc arlic::inductor::dc_ohm {params} {
    set width [expr {double([dict get $params width])}]
    return [expr {[sheet_ohm] * [wire_length_um $params] / $width}]
}

# Skin depth (um)
proc arlic::inductor::skin_depth_um {frequency {rmetal 0} {temperature 27.0}} {
    variable tm2_thickness_um
    set resistivity [expr {[sheet_ohm $rmetal $temperature] * $tm2_thickness_um * 1e-6}]
    return [expr {1e6 * sqrt($resistivity / (acos(-1) * $frequency * [mu0]))}]
}

# Sheet resistance at a frequency (ohm/sq), with the current in a skin
# depth under one face of the metal
proc arlic::inductor::ac_sheet_ohm {frequency {rmetal 0} {temperature 27.0}} {
    variable tm2_thickness_um
    set depth [skin_depth_um $frequency $rmetal $temperature]
    set effective [expr {$depth * (1.0 - exp(-$tm2_thickness_um / $depth))}]
    return [expr {[sheet_ohm $rmetal $temperature] * $tm2_thickness_um / $effective}]
}

# Series resistance of the turns at a frequency (ohm)
proc arlic::inductor::ac_ohm {params frequency {rmetal 0} {temperature 27.0}} {
    set width [expr {double([dict get $params width])}]
    return [expr {[ac_sheet_ohm $frequency $rmetal $temperature] * [wire_length_um $params] / $width}]
}

# Q of the turns' metal alone, with L from the modified Wheeler formula
proc arlic::inductor::metal_q {params {frequency 2.4e9} {rmetal 0} {temperature 27.0}} {
    set reactance [expr {2.0 * acos(-1) * $frequency * [inductance_h $params]}]
    return [expr {$reactance / [ac_ohm $params $frequency $rmetal $temperature]}]
}

# Capacitance of each end (F): half of the turns' area term and of the
# fringe of the two edges that face no other turn. Edges between turns
# count as shielded by their neighbour.
proc arlic::inductor::end_capacitance_f {params} {
    variable tm2_area_af
    variable tm2_fringe_af
    set shield [dict get $params shield]
    if {![dict exists $tm2_area_af $shield]} {
        error "inductor: shield = '$shield' is not 0 or 1"
    }
    set width [expr {double([dict get $params width])}]
    set area [expr {[wire_length_um $params] * $width}]
    lassign [diameters_um $params] inner outer
    set edges [expr {8.0 * tan(acos(-1) / 8.0) * ($inner + $outer)}]
    set total [expr {$area * [dict get $tm2_area_af $shield] + $edges * [dict get $tm2_fringe_af $shield]}]
    return [expr {$total / 2.0 * 1e-18}]
}

# A number that models/inductor.lib sets with .param, such as the stated Q
proc arlic::inductor::model_param {name} {
    variable model_path
    if {[catch {open $model_path r} channel]} {
        error "inductor: can't read $model_path"
    }
    set text [read $channel]
    close $channel
    set lines [regexp -all -inline -line "^\\.param\\s+$name\\s*=.*\$" $text]
    if {[llength $lines] != 1} {
        error "inductor: [llength $lines] lines set $name in $model_path"
    }
    if {![regexp {=\s*([0-9]+(\.[0-9]+)?)\s*$} [lindex $lines 0] -> value]} {
        error "inductor: unparsed $name in $model_path: '[lindex $lines 0]'"
    }
    return [expr {double($value)}]
}

# The model's series R at 2.4 GHz (ohm): the stated Q's, or the turns' own
# metal at the best corner with the allowance, whichever is larger
proc arlic::inductor::model_series_ohm {params} {
    set frequency 2.4e9
    set stated [expr {2.0 * acos(-1) * $frequency * [inductance_h $params] / [model_param arlic_inductor_q]}]
    set metal [expr {[model_param arlic_inductor_allowance] * [ac_ohm $params $frequency -1 -40.0]}]
    return [expr {max($stated, $metal)}]
}

proc arlic::inductor::model_q {params} {
    return [expr {2.0 * acos(-1) * 2.4e9 * [inductance_h $params] / [model_series_ohm $params]}]
}
