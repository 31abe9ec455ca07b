# MIM array: parameter checks, schematic and capacitance

source [file join $root scripts capacitance.tcl]

set cmim_good {rows 2 columns 3 unit_size 10.0 spacing 0.60}

ok cmim_defaults { arlic::check cmim_array [arlic::cmim_array::defaults] }

# missing, unknown and garbled keys
key_cases cmim cmim_array $cmim_good guard {
    rows two "is not an integer (range 1 to 8)"
    rows 2.0 "is not an integer (range 1 to 8)"
    columns -1 "is not an integer (range 1 to 8)"
    unit_size 10,0 "is not a number (range 2.0 to 30.0)"
    unit_size 10u "is not a number (range 2.0 to 30.0)"
    spacing {} "is not a number (range 0.60 to 5.0)"
}

limit_cases cmim_array $cmim_good {
    rows 0 1 8 9
    columns 0 1 8 9
    unit_size 1.995 2.0 30.0 30.005
    spacing 0.595 0.60 5.0 5.005
}
fails cmim_off_grid "cmim_array: unit_size = 10.003 is not on the 5 nm grid" \
    [list arlic::check cmim_array [dict replace $cmim_good unit_size 10.003]]

# one kit cap_cmim a unit, top plate first, never an RF MIM
ok cmim_netlist_units {
    set text [arlic::netlist cmim_array c23 $cmim_good]
    set units [regexp -all -line {^XC\d+ T B cap_cmim w=10u l=10u$} $text]
    assert {$units == 6} "$units units in: $text"
    assert {[string first rfcmim $text] < 0} "RF MIM in: $text"
    assert {[string first " m=" $text] < 0} "multiplier in: $text"
}

# Hand figure: 64 units of 30 x 30 um at 1.5 fF/um2 and 0.04 fF/um of edge,
# 64 x (1350 + 4.8) fF = 86.7072 pF.
set cmim_max_hand_pf 86.7072
ok cmim_capacitance_formula {
    lassign [arlic::read_params_file [file join $root prims cmim_max.params]] primitive params
    set value [expr {[arlic::cmim_array::capacitance_ff $params] / 1000.0}]
    assert {abs($value - $cmim_max_hand_pf) < 1e-6} "formula gives $value pF"
}

set cmim_runs build/tests/cmim
ok cmim_schematic_capacitance {
    set figures [capacitance::measure $cmim_runs/schematic prims/cmim_max.spice cmim_max]
    set value [dict get $figures c_pf]
    puts [format "  cmim_max schematic %.4f pF, hand %.4f pF" $value $cmim_max_hand_pf]
    assert {abs($value / $cmim_max_hand_pf - 1) < 0.001} "schematic $value pF"
}

# The extracted cell adds the top sheet's wiring to the bottom plate and the
# substrate, under 1 % here. 2 % still catches a lost row or column (12.5 %).
ok cmim_extracted_capacitance {
    set netlist [spice::extracted cmim_max]
    set figures [capacitance::measure $cmim_runs/extracted $netlist cmim_max]
    set value [dict get $figures c_pf]
    puts [format "  cmim_max extracted %.4f pF, hand %.4f pF" $value $cmim_max_hand_pf]
    assert {$value >= $cmim_max_hand_pf} "extracted $value pF is under the MIM alone"
    assert {$value / $cmim_max_hand_pf - 1 < 0.02} "extracted $value pF"
}

# the largest array still covers the 20 pF decoupling bank at the low capacitor corner
ok cmim_max_covers_decoupling {
    set figures [capacitance::measure $cmim_runs/extracted_bcs [spice::extracted cmim_max] \
        cmim_max bcs]
    set value [dict get $figures c_pf]
    puts [format "  cmim_max extracted at cap_bcs %.4f pF" $value]
    assert {$value >= 20.0} "only $value pF"
}

fails cmim_capacitance_corner "capacitor corner 'nokit' is not one of typ, bcs, wcs" \
    {capacitance::deck cmim_max nokit}
fails cmim_capacitance_missing_netlist "missing */build/tests/no_such.spice" \
    [list capacitance::measure $cmim_runs/missing build/tests/no_such.spice cmim_max]
fails cmim_capacitance_garbled_netlist "ngspice * in *" \
    [list capacitance::measure $cmim_runs/garbled tests/cases/cmim_garbled.spice cmim_max]
