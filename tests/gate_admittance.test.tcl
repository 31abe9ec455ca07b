# Gate admittance of the stage's switch, switch_ilpa, at 2.4 GHz

source [file join $root scripts gate_admittance.tcl]
set admittance_runs build/tests/gate_admittance

# schematic at 0.9 V, measured once for the tests that need it
proc schematic_figures {} {
    variable admittance_runs
    variable schematic_cache
    if {![info exists schematic_cache]} {
        set schematic_cache [gate_admittance::measure $admittance_runs/schematic \
            prims/switch_ilpa.spice]
    }
    return $schematic_cache
}

# schematic against extracted at the 0.9 V gate bias
ok gate_admittance_schematic_vs_extracted {
    set schematic [schematic_figures]
    set extracted [gate_admittance::measure $admittance_runs/extracted \
        [gate_admittance::extracted switch_ilpa]]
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
    lassign [arlic::read_params_file [file join $root prims switch_ilpa.params]] \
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
        prims/switch_ilpa.spice 3.0]
    set ratio [expr {[dict get $strong c_pf] / $hand_pf}]
    puts [format "  Cox %.3f fF/um2, hand C %.4f pF, schematic C at 3.0 V %.4f pF (ratio %.3f)" \
        [expr {$cox * 1e3}] $hand_pf [dict get $strong c_pf] $ratio]

    # Poly depletion, the inversion layer's depth and the fringe field each move
    # C by under 10 %, while a lost finger or a wrong oxide is off by 2 or more.
    assert {abs($ratio - 1) < 0.3} "schematic C is $ratio times the hand figure"
}

# Second method for G: 1 ohm in series with the schematic's gate must move
# the admittance exactly as 1 / (R + 1/Y) says, which fixes the sign and
# the scale of the conductance that the extracted comparison judges.
ok gate_admittance_series_resistance {
    set folder [file join $root $admittance_runs series_netlist]
    file delete -force $folder
    file mkdir $folder
    set core [string map {".subckt switch_ilpa " ".subckt switch_core " ".ends switch_ilpa" ".ends switch_core"} \
        [read_file [file join $root prims switch_ilpa.spice]]]
    set channel [open [file join $folder switch_series.spice] w]
    puts $channel $core
    puts $channel ".subckt switch_ilpa D G S B\nRseries G inner 1\nXcore D inner S B switch_core\n.ends switch_ilpa"
    close $channel

    set plain [schematic_figures]
    set series [gate_admittance::measure $admittance_runs/series \
        $admittance_runs/series_netlist/switch_series.spice]

    set omega [expr {2 * acos(-1) * 2.4e9}]
    set conductance [expr {[dict get $plain g_ms] * 1e-3}]
    set susceptance [expr {$omega * [dict get $plain c_pf] * 1e-12}]
    set magnitude [expr {$conductance ** 2 + $susceptance ** 2}]
    set real [expr {1.0 + $conductance / $magnitude}]
    set imaginary [expr {-$susceptance / $magnitude}]
    set total [expr {$real ** 2 + $imaginary ** 2}]
    set hand_ms [expr {1e3 * $real / $total}]
    set error_ms [expr {abs([dict get $series g_ms] - $hand_ms)}]
    puts [format "  1 ohm in series: G %.3f mS simulated, %.3f mS by hand" \
        [dict get $series g_ms] $hand_ms]
    assert {$error_ms < 0.2} "simulated [dict get $series g_ms] mS against $hand_ms mS"
}
