# Gate admittance of switch_max at 2.4 GHz

source [file join $root scripts gate_admittance.tcl]
set admittance_runs build/tests/gate_admittance

# schematic against extracted at the 0.9 V gate bias
ok gate_admittance_schematic_vs_extracted {
    set schematic [gate_admittance::measure $admittance_runs/schematic prims/switch_max.spice]
    set extracted [gate_admittance::measure $admittance_runs/extracted \
        [gate_admittance::extracted switch_max]]
    puts [format "  schematic C %.4f pF G %.4f mS, extracted C %.4f pF G %.4f mS" \
        [dict get $schematic c_pf] [dict get $schematic g_ms] \
        [dict get $extracted c_pf] [dict get $extracted g_ms]]
    gate_admittance::compare $schematic $extracted
}

# limits, each pair in both orders
set admittance_reference {c_pf 1.0 g_ms 3.0}
foreach {name other pattern} {
    c_past {c_pf 1.101 g_ms 3.0} "C differs by 10.10 %*"
    g_past {c_pf 1.0 g_ms 5.01} "G differs by 2.010 mS*"
    g_past_below {c_pf 1.0 g_ms 0.99} "G differs by 2.010 mS*"
} {
    fails gate_admittance_${name} $pattern \
        [list gate_admittance::compare $admittance_reference $other]
    fails gate_admittance_${name}_swapped $pattern \
        [list gate_admittance::compare $other $admittance_reference]
}
foreach {name other} {
    c_inside {c_pf 1.099 g_ms 3.0}
    g_inside {c_pf 1.0 g_ms 4.99}
    both_inside {c_pf 1.099 g_ms 1.01}
} {
    ok gate_admittance_${name} [list gate_admittance::compare $admittance_reference $other]
    ok gate_admittance_${name}_swapped [list gate_admittance::compare $other $admittance_reference]
}

# hand-written logs
ok gate_admittance_parse_good {
    set figures [gate_admittance::parse_figures \
        [file join $root tests cases gate_admittance_good.txt]]
    assert {[dict get $figures g_ms] == 3.94304 && [dict get $figures c_pf] == 7.23196} \
        "parsed $figures"
}
foreach {case pattern} {
    garbled "unparsed figure in * 'c_pf = abc'"
    nan "unparsed figure in * 'c_pf = nan'"
    missing "figure c_pf missing from *"
    empty "empty log *"
    error "ngspice error in *unknown subckt*"
    absent "no log *"
} {
    fails gate_admittance_parse_$case $pattern [list gate_admittance::parse_figures \
        [file join $root tests cases gate_admittance_$case.txt]]
}

# ngspice exits non-zero
fails gate_admittance_ngspice_exit "ngspice failed in *" {
    gate_admittance::measure $admittance_runs/broken tests/cases/gate_admittance_broken.spice
}

# Second method. At 0.9 V the channel is only partly inverted, so we compare at
# 3.0 V, where the gate sees the whole oxide over the channel plus both overlaps.
ok gate_admittance_hand_capacitance {
    lassign [arlic::read_params_file [file join $root prims switch_max.params]] \
        primitive switch_params
    set fingers [dict get $switch_params fingers]
    set width [expr {[dict get $switch_params finger_width] * 1e-6}]
    set length [expr {[dict get $switch_params length] * 1e-6}]

    # sg13_hv_nmos PSP card at tt: toxo 7.4256 nm, lov 63.866 nm over the same oxide
    set oxide 7.4256e-9
    set overlap 63.866e-9
    set cox [expr {3.9 * 8.8542e-12 / $oxide}]
    set hand_pf [expr {$fingers * $cox * $width * ($length + 2 * $overlap) * 1e12}]

    set strong [gate_admittance::measure $admittance_runs/schematic_3v0 \
        prims/switch_max.spice 3.0]
    set ratio [expr {[dict get $strong c_pf] / $hand_pf}]
    puts [format "  Cox %.3f fF/um2, hand C %.4f pF, schematic C at 3.0 V %.4f pF (ratio %.3f)" \
        [expr {$cox * 1e3}] $hand_pf [dict get $strong c_pf] $ratio]

    # Poly depletion, the inversion layer's depth and the fringe field each move
    # C by under 10 %, while a lost finger or a wrong oxide is off by 2 or more.
    assert {abs($ratio - 1) < 0.3} "schematic C is $ratio times the hand figure"
}
