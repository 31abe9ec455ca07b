# rppd resistor: parameter checks, schematic and resistance

source [file join $root scripts spice.tcl]

set rppd_good {segments 3 width 0.50 length 5.0}

ok rppd_defaults { arlic::check rppd [arlic::rppd::defaults] }

# missing, unknown and garbled keys
key_cases rppd rppd $rppd_good spacing {
    segments three "is not an integer (range 1 to 20)"
    segments 3.0 "is not an integer (range 1 to 20)"
    segments -2 "is not an integer (range 1 to 20)"
    width 0,5 "is not a number (range 0.50 to 1.00)"
    width {} "is not a number (range 0.50 to 1.00)"
    length 5u "is not a number (range 0.50 to 20.0)"
    length 5e0 "is not a number (range 0.50 to 20.0)"
}

limit_cases rppd $rppd_good {
    segments 0 1 20 21
    width 0.495 0.50 1.00 1.005
    length 0.495 0.50 20.0 20.005
}
fails rppd_off_grid_width "rppd: width = 0.503 is not on the 5 nm grid" \
    [list arlic::check rppd [dict replace $rppd_good width 0.503]]
fails rppd_off_grid_length "rppd: length = 2.001 is not on the 5 nm grid" \
    [list arlic::check rppd [dict replace $rppd_good length 2.001]]

# one kit rppd with the model's w, l, b and ps, no multiplier
ok rppd_netlist {
    set text [arlic::netlist rppd r3 $rppd_good]
    set expected ".subckt r3 PLUS MINUS B\nXR1 PLUS MINUS B rppd w=0.5u l=5u b=2 ps=0.4u\n.ends r3\n"
    assert {$text eq $expected} "netlist: $text"
}

# DC resistance from 0.1 V across the ends, the ring grounded
proc rppd_deck {cell} {
    return [format {DC resistance of %1$s

.include cell.spice
.lib cornerRES.lib res_typ
.temp 27

Xcell drive 0 0 %1$s
Vdrive drive 0 dc 0.1

.control
op
let r_ohm = 0.1 / -i(Vdrive)
echo "r_ohm = $&r_ohm"
.endc

.end
} $cell]
}

proc rppd_measure {folder netlist cell} {
    spice::prepare $folder resistance.sp [rppd_deck $cell] [list cell.spice $netlist]
    return [dict get [spice::simulate $folder resistance.sp r_ohm] r_ohm]
}

# The kit's model counts a bend as two corner squares of 1/1.85 each plus the
# gap, and widens the strip by 6 nm in its subcircuit and by 6 nm again in
# its model card, so 0.50 um conducts as 0.512 um.
# Hand figure: (3 x 2.0 + 2 x (1.012 / 1.85 + 0.40)) / 0.512 = 15.418 squares, 260 x 15.418 + 2 x 35 / 0.50 = 4148.7 ohm
set rppd_hand_ohm 4148.7

# 1 % still catches a lost bend (11.6 %) or a lost head (1.7 %)
proc rppd_compare {value} {
    variable rppd_hand_ohm
    set error [expr {$value / $rppd_hand_ohm - 1}]
    if {abs($error) > 0.01} {
        error [format "R = %.1f ohm is %+.2f %% from the hand figure %.1f ohm (limit 1 %%)" \
            $value [expr {100 * $error}] $rppd_hand_ohm]
    }
}

ok rppd_resistance_formula {
    set value [arlic::rppd::resistance_ohm [dict create segments 3 width 0.50 length 2.0]]
    assert {abs($value - $rppd_hand_ohm) < 0.05} "formula gives $value ohm"
}

set rppd_runs build/tests/rppd

# the signed-off cells' schematics against the formula
foreach cell {rppd_min rppd_max} {
    ok rppd_schematic_formula_$cell [list apply {{root runs cell} {
        lassign [arlic::read_params_file [file join $root prims $cell.params]] primitive params
        set formula [arlic::rppd::resistance_ohm $params]
        set value [rppd_measure $runs/$cell prims/$cell.spice $cell]
        puts [format "  %s schematic %.1f ohm, formula %.1f ohm" $cell $value $formula]
        assert {abs($value / $formula - 1) < 0.01} "schematic $value ohm"
    } ::t} $root $rppd_runs $cell]
}
set rppd_cell rppd_hand
set rppd_config $rppd_runs/$rppd_cell.toml

# schematic from the dict, layout from Magic, and a configuration of our own
# for signoff extract, which writes build/extracted/rppd_hand.spice
ok rppd_hand_drawn {
    set folder [file join $root $rppd_runs]
    file delete -force $folder
    file mkdir $folder/schematic
    lassign [arlic::read_params_file [file join $root tests cases $rppd_cell.params]] \
        primitive params
    spice::write_text $folder/schematic/$rppd_cell.spice [arlic::netlist rppd $rppd_cell $params]

    lassign [magic_build $folder/layout [file join $root tests cases $rppd_cell.params]] \
        code output
    assert {$code == 0} "Magic build failed: $output"
    assert {[file isfile $folder/layout/gds/$rppd_cell.gds]} "no GDS: $output"

    spice::write_text [file join $root $rppd_config] [format {include = "signoff/prims.limits.toml"
name = "%1$s"

[library]
cells = ["%1$s"]
layout = "%2$s/layout/gds/{cell}.gds"
schematic = "%2$s/schematic/{cell}.spice"
} $rppd_cell $rppd_runs]

    set netlist [file join $root build extracted $rppd_cell.spice]
    file delete $netlist
    set status [catch {spice::in_root signoff extract $rppd_config $rppd_cell} output]
    assert {!$status} "signoff extract failed: $output"
    assert {[file isfile $netlist]} "signoff extract wrote no $netlist: $output"
}

ok rppd_schematic_resistance {
    set value [rppd_measure $rppd_runs/schematic_dc $rppd_runs/schematic/$rppd_cell.spice $rppd_cell]
    puts [format "  rppd_hand schematic %.1f ohm, hand %.1f ohm" $value $rppd_hand_ohm]
    rppd_compare $value
}

ok rppd_extracted_resistance {
    set value [rppd_measure $rppd_runs/extracted_dc build/extracted/$rppd_cell.spice $rppd_cell]
    puts [format "  rppd_hand extracted %.1f ohm, hand %.1f ohm" $value $rppd_hand_ohm]
    rppd_compare $value
}

# the comparison catches a lost bend and a factor of 2
foreach {case pattern} {
    lost_bend "R = * ohm is -11.* % from the hand figure*"
    double_width "R = * ohm is -4*.* % from the hand figure*"
} {
    fails rppd_catches_$case $pattern [list apply {{folder netlist cell} {
        rppd_compare [rppd_measure $folder $netlist $cell]
    } ::t} $rppd_runs/$case tests/cases/rppd_$case.spice $rppd_cell]
}

# ngspice logs that give no resistance
ok rppd_log_good {
    set figures [spice::parse_figures [file join $root tests cases rppd_log_good.txt] r_ohm]
    assert {[dict get $figures r_ohm] == 4148.7} "parsed $figures"
}
foreach {case pattern} {
    garbled "unparsed figure in * 'r_ohm = 4148.7.3'"
    missing "figure r_ohm missing from *"
    empty "empty log *"
    error "ngspice error in *unknown subckt*"
    absent "no log *"
} {
    fails rppd_log_$case $pattern [list spice::parse_figures \
        [file join $root tests cases rppd_log_$case.txt] r_ohm]
}
fails rppd_ngspice_exit "ngspice failed in *" \
    [list rppd_measure $rppd_runs/broken tests/cases/rppd_broken.spice $rppd_cell]
