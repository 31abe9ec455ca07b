# Inductance, resistance, metal Q and end capacitance of the octagonal spiral

namespace eval arlic::inductor {
    # TopMetal2, from the SG13G2 Process Specification, sections 2.13 and
    # 2.16: sheet resistance (ohm/sq) at rmetal -1, 0 and 1, its temperature
    # coefficient (1/K) and the layer thickness (um)
    variable rstm2_ohm {-1 0.0075 0 0.011 1 0.0145}
    variable rstm2_tc 3800e-6
    variable tm2_thickness_um 3.0

    # TopMetal1 of the underpass and the shunt, from the same sections:
    # sheet resistance (ohm/sq) at rmetal -1, 0 and 1, its temperature
    # coefficient and thickness
    variable rstm1_ohm {-1 0.015 0 0.018 1 0.021}
    variable rstm1_tc 3700e-6
    variable tm1_thickness_um 2.0

    # Magic's nominal TopMetal2 figures, to the substrate (shield 0) or to
    # Metal1 (shield 1): area (aF/um2) and fringe (aF/um)
    variable tm2_area_af {0 3.233 1 3.716}
    variable tm2_fringe_af {0 31.175 1 32.318}

    # the same for TopMetal1, which lies under the turns of a shunted spiral
    variable tm1_area_af {0 5.649 1 7.304}
    variable tm1_fringe_af {0 37.383 1 39.678}

    # the model library, which holds the stated Q and the allowance's terms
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

# Sheet resistance (ohm/sq) of a layer, given at rmetal -1, 0 and 1 with
# its temperature coefficient, at a place in the range and a temperature
# (C). rmetal between -1 and 1 is interpolated, as the model does.
proc arlic::inductor::layer_sheet_ohm {figures coefficient rmetal temperature} {
    if {![string is double -strict $rmetal] || $rmetal < -1 || $rmetal > 1} {
        error "inductor: rmetal = '$rmetal' is not a number from -1 to 1"
    }
    set low [dict get $figures -1]
    set typical [dict get $figures 0]
    set high [dict get $figures 1]
    if {$rmetal < 0} {
        set sheet [expr {$typical + ($typical - $low) * $rmetal}]
    } else {
        set sheet [expr {$typical + ($high - $typical) * $rmetal}]
    }
    return [expr {$sheet * (1.0 + $coefficient * ($temperature - 27.0))}]
}

# TopMetal2 sheet resistance (ohm/sq)
proc arlic::inductor::sheet_ohm {{rmetal 0} {temperature 27.0}} {
    variable rstm2_ohm
    variable rstm2_tc
    return [layer_sheet_ohm $rstm2_ohm $rstm2_tc $rmetal $temperature]
}

# TopMetal1 sheet resistance (ohm/sq)
proc arlic::inductor::tm1_sheet_ohm {{rmetal 0} {temperature 27.0}} {
    variable rstm1_ohm
    variable rstm1_tc
    return [layer_sheet_ohm $rstm1_ohm $rstm1_tc $rmetal $temperature]
}

proc arlic::inductor::parallel {first second} {
    return [expr {1.0 / (1.0 / $first + 1.0 / $second)}]
}

# Length of the turns' centre line (um) that has TopMetal1 beneath it. The
# shunt breaks for the underpass's width and TM1.b either side at each of
# the turns - 1 runs that the underpass crosses.
proc arlic::inductor::covered_um {params} {
    variable tm1_space_nm
    if {![shunted $params]} {
        return 0.0
    }
    set turns [scan [dict get $params turns] %d]
    set width [expr {double([dict get $params width])}]
    set gap [expr {($turns - 1) * ($width + 2.0 * $tm1_space_nm / 1000.0)}]
    return [expr {[wire_length_um $params] - $gap}]
}

# The spiral's own DC resistance (ohm), TopMetal2 alone or, where it is
# shunted, in parallel with TopMetal1
proc arlic::inductor::dc_ohm {params {rmetal 0} {temperature 27.0}} {
    set width [expr {double([dict get $params width])}]
    if {![shunted $params]} {
        return [expr {[sheet_ohm $rmetal $temperature] * [wire_length_um $params] / $width}]
    }
    set tm2 [sheet_ohm $rmetal $temperature]
    set pair [parallel $tm2 [tm1_sheet_ohm $rmetal $temperature]]
    set covered [covered_um $params]
    return [expr {($tm2 * ([wire_length_um $params] - $covered) + $pair * $covered) / $width}]
}

# Skin depth (um) in metal of a sheet resistance (ohm/sq) and thickness (um)
proc arlic::inductor::depth_um {sheet thickness frequency} {
    set resistivity [expr {$sheet * $thickness * 1e-6}]
    return [expr {1e6 * sqrt($resistivity / (acos(-1) * $frequency * [mu0]))}]
}

# Sheet resistance of that metal at a frequency (ohm/sq), with the current
# in a skin depth under one face
proc arlic::inductor::rf_sheet_ohm {sheet thickness frequency} {
    set depth [depth_um $sheet $thickness $frequency]
    set effective [expr {$depth * (1.0 - exp(-$thickness / $depth))}]
    return [expr {$sheet * $thickness / $effective}]
}

# TopMetal2 skin depth (um)
proc arlic::inductor::skin_depth_um {frequency {rmetal 0} {temperature 27.0}} {
    variable tm2_thickness_um
    return [depth_um [sheet_ohm $rmetal $temperature] $tm2_thickness_um $frequency]
}

# TopMetal2 sheet resistance at a frequency (ohm/sq)
proc arlic::inductor::ac_sheet_ohm {frequency {rmetal 0} {temperature 27.0}} {
    variable tm2_thickness_um
    return [rf_sheet_ohm [sheet_ohm $rmetal $temperature] $tm2_thickness_um $frequency]
}

# TopMetal1 sheet resistance at a frequency (ohm/sq)
proc arlic::inductor::tm1_ac_sheet_ohm {frequency {rmetal 0} {temperature 27.0}} {
    variable tm1_thickness_um
    return [rf_sheet_ohm [tm1_sheet_ohm $rmetal $temperature] $tm1_thickness_um $frequency]
}

# Series resistance of the turns at a frequency (ohm). Where they are
# shunted, each metal carries current in its own skin depth.
proc arlic::inductor::ac_ohm {params frequency {rmetal 0} {temperature 27.0}} {
    set width [expr {double([dict get $params width])}]
    if {![shunted $params]} {
        return [expr {[ac_sheet_ohm $frequency $rmetal $temperature] * [wire_length_um $params] / $width}]
    }
    set tm2 [ac_sheet_ohm $frequency $rmetal $temperature]
    set pair [parallel $tm2 [tm1_ac_sheet_ohm $frequency $rmetal $temperature]]
    set covered [covered_um $params]
    return [expr {($tm2 * ([wire_length_um $params] - $covered) + $pair * $covered) / $width}]
}

# Q of the turns' metal alone, with L from the modified Wheeler formula
proc arlic::inductor::metal_q {params {frequency 2.4e9} {rmetal 0} {temperature 27.0}} {
    set reactance [expr {2.0 * acos(-1) * $frequency * [inductance_h $params]}]
    return [expr {$reactance / [ac_ohm $params $frequency $rmetal $temperature]}]
}

# Run from the spiral's outer edge to the ports (um) as the generator draws
# it, through the marker margin, the ring clearance and the ring, then the
# leads' overhang
proc arlic::inductor::lead_um {} {
    variable marker_margin_nm
    variable ring_clearance_nm
    variable ring_nm
    variable lead_overhang_nm
    return [expr {($marker_margin_nm + $ring_clearance_nm + $ring_nm + $lead_overhang_nm) / 1000.0}]
}

# TopMetal1 underpass (um), from the centre of the via at the inner end
# across all turns and out to the port
proc arlic::inductor::underpass_um {params} {
    set turns [scan [dict get $params turns] %d]
    set width [expr {double([dict get $params width])}]
    set spacing [expr {double([dict get $params spacing])}]
    return [expr {$turns * ($width + $spacing) + $width / 2.0 + [lead_um]}]
}

# RF resistance (ohm) at 2.4 GHz, -40 C and rmetal -1 of the TopMetal1
# underpass and of the TopMetal2 lead from the centre of the outer turn
proc arlic::inductor::leads_ohm {params} {
    variable rstm1_ohm
    variable rstm1_tc
    variable tm1_thickness_um
    set width [expr {double([dict get $params width])}]
    set sheet [expr {[dict get $rstm1_ohm -1] * (1.0 + $rstm1_tc * (-40.0 - 27.0))}]
    set underpass [expr {[rf_sheet_ohm $sheet $tm1_thickness_um 2.4e9] * [underpass_um $params] / $width}]
    set lead [expr {[ac_sheet_ohm 2.4e9 -1 -40.0] * ($width / 2.0 + [lead_um]) / $width}]
    return [expr {$underpass + $lead}]
}

# Loss above the turns' own metal at -40 C and rmetal -1, as a factor on
# it: the underpass and lead, and the library's terms for the shield and
# substrate and for crowding. The shield and substrate take the same loss
# under a shunted spiral as under TopMetal2 alone, so their term is a share
# of the unshunted turns.
proc arlic::inductor::allowance {params} {
    set metal [ac_ohm $params 2.4e9 -1 -40.0]
    set share [expr {[leads_ohm $params] / $metal}]
    set substrate [model_param arlic_inductor_substrate]
    if {[shunted $params]} {
        set substrate [expr {$substrate * [ac_ohm [dict replace $params tm1_shunt 0] 2.4e9 -1 -40.0] / $metal}]
    }
    return [expr {1.0 + $share + $substrate + [model_param arlic_inductor_crowding]}]
}

# The Q that the spiral's metal supports, its metal Q at -40 C and rmetal -1
# over the allowance
proc arlic::inductor::supported_q {params} {
    return [expr {[metal_q $params 2.4e9 -1 -40.0] / [allowance $params]}]
}

# Capacitance of each end (F): half of the turns' area term and of the
# fringe of the two edges that face no other turn. Edges between turns
# count as shielded by their neighbour. Under a shunted spiral TopMetal1
# faces the layer below, and TopMetal2 only at the breaks, so each takes
# its share of the area and of the free edges.
proc arlic::inductor::end_capacitance_f {params} {
    variable tm2_area_af
    variable tm2_fringe_af
    variable tm1_area_af
    variable tm1_fringe_af
    set shield [dict get $params shield]
    if {![dict exists $tm2_area_af $shield]} {
        error "inductor: shield = '$shield' is not 0 or 1"
    }
    set width [expr {double([dict get $params width])}]
    set wire [wire_length_um $params]
    set area [expr {$wire * $width}]
    lassign [diameters_um $params] inner outer
    set edges [expr {8.0 * tan(acos(-1) / 8.0) * ($inner + $outer)}]
    if {![shunted $params]} {
        set total [expr {$area * [dict get $tm2_area_af $shield] + $edges * [dict get $tm2_fringe_af $shield]}]
        return [expr {$total / 2.0 * 1e-18}]
    }
    set share [expr {[covered_um $params] / $wire}]
    set area_af [expr {$share * [dict get $tm1_area_af $shield] + (1.0 - $share) * [dict get $tm2_area_af $shield]}]
    set fringe_af [expr {$share * [dict get $tm1_fringe_af $shield] + (1.0 - $share) * [dict get $tm2_fringe_af $shield]}]
    return [expr {($area * $area_af + $edges * $fringe_af) / 2.0 * 1e-18}]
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
    if {![regexp {=\s*([0-9]+(?:\.[0-9]+)?(?:e-?[0-9]+)?)\s*$} [lindex $lines 0] -> value]} {
        error "inductor: unparsed $name in $model_path: '[lindex $lines 0]'"
    }
    return [expr {double($value)}]
}

proc arlic::inductor::reactance_ohm {params} {
    return [expr {2.0 * acos(-1) * 2.4e9 * [inductance_h $params]}]
}

# The stated Q, the shunted spiral's own where it has the shunt
proc arlic::inductor::stated_q {params} {
    if {[shunted $params]} {
        return [model_param arlic_inductor_q_shunt]
    }
    return [model_param arlic_inductor_q]
}

# The model's series R at 2.4 GHz (ohm). At -40 C and rmetal -1 it is the
# stated Q's, or the turns' own metal times the allowance, whichever is
# larger. Other corners scale that figure as the metal's RF resistance.
proc arlic::inductor::model_series_ohm {params {rmetal 0} {temperature 27.0}} {
    set frequency 2.4e9
    set stated [expr {[reactance_ohm $params] / [stated_q $params]}]
    set metal [ac_ohm $params $frequency -1 -40.0]
    set best [expr {max($stated, [allowance $params] * $metal)}]
    return [expr {$best * [ac_ohm $params $frequency $rmetal $temperature] / $metal}]
}

proc arlic::inductor::model_q {params {rmetal 0} {temperature 27.0}} {
    return [expr {[reactance_ohm $params] / [model_series_ohm $params $rmetal $temperature]}]
}

# The model's network as the library builds it: direct (ohm, in series at
# DC too), and parallel (H) across shunt (ohm), which together give the
# reactance and the RF R at 2.4 GHz. shunt takes what the RF R needs above
# the spiral's DC R, up to half the reactance, and the remainder goes into
# direct.
proc arlic::inductor::model_network {params {rmetal 0} {temperature 27.0}} {
    set reactance [reactance_ohm $params]
    set spiral [dc_ohm $params $rmetal $temperature]
    set excess [expr {[model_series_ohm $params $rmetal $temperature] - $spiral}]
    set shunted [expr {min($excess, $reactance / 2.0)}]
    set square [expr {$shunted * $shunted + $reactance * $reactance}]
    return [dict create direct [expr {$spiral + $excess - $shunted}] \
        parallel [expr {$square / $reactance / (2.0 * acos(-1) * 2.4e9)}] shunt [expr {$square / $shunted}]]
}

# The model's DC resistance (ohm), the spiral's own unless the RF R needs
# more series loss than the shunt can give
proc arlic::inductor::model_dc_ohm {params {rmetal 0} {temperature 27.0}} {
    return [dict get [model_network $params $rmetal $temperature] direct]
}
