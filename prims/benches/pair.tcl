# Pair bench: input offset of the pair from its wiring alone

namespace eval ::prims_bench {
    variable here [file dirname [file normalize [info script]]]

    # each half at this drain current per um of width, and the gate step
    # from which the differential gm comes
    variable pair_density_ua_um 5.0
    variable pair_step_v 0.001
}

proc ::prims_bench::pair_tail_ma {params} {
    variable pair_density_ua_um
    return [expr {2.0 * $pair_density_ua_um * [dict get $params finger_width] \
        * [scan [dict get $params fingers] %d] / 1000.0}]
}

proc ::prims_bench::pair_values {cell params vdd} {
    variable pair_step_v
    set common [expr {$vdd / 2.0}]
    set values [list \$CELL $cell \$CURRENT [format %.6gm [pair_tail_ma $params]] \
        \$COMMON $common \$STEP $pair_step_v \
        \$GATE_UP [expr {$common + $pair_step_v / 2.0}] \
        \$GATE_DOWN [expr {$common - $pair_step_v / 2.0}]]
    if {[dict get $params type] eq "n"} {
        lappend values \$RAIL 0 \$TAIL "s 0" \$DRAIN $vdd \$SENSE -1
    } else {
        lappend values \$RAIL $vdd \$TAIL "b s" \$DRAIN 0 \$SENSE 1
    }
    return $values
}

# The offset is the gate difference, A less B, that balances the two
# drain currents, found from the imbalance at equal gates and the slope
# over the step
proc ::prims_bench::pair_figures {printed type} {
    variable pair_step_v
    foreach name {i_a_ua i_b_ua} {
        if {[dict get $printed $name] <= 0} {
            error "pair bench: $name = [dict get $printed $name], not a current of the pair's sense"
        }
    }
    set balanced [dict get $printed balanced_na]
    set slope [expr {([dict get $printed stepped_na] - $balanced) / $pair_step_v}]
    # raising A's gate raises A's current in an n pair and lowers it in a p pair
    if {$slope * ($type eq "n" ? 1 : -1) <= 0} {
        error "pair bench: the step across the gates moves the imbalance by $slope nA/V, the wrong way for type $type"
    }
    set offset_uv [expr {-$balanced / $slope * 1e6}]
    return [dict create offset_uv [expr {abs($offset_uv)}] offset_signed_uv $offset_uv \
        gm_ms [expr {abs($slope) * 1e-6}] i_a_ua [dict get $printed i_a_ua] \
        i_b_ua [dict get $printed i_b_ua]]
}

proc ::prims_bench::pair_run {folder cell params header netlist vdd} {
    variable here
    set values [concat [list \$HEADER $header \$NETLIST $netlist] [pair_values $cell $params $vdd]]
    write_deck $folder pair.sp [string map $values [spice::read_text [file join $here pair.sp]]]
    return [pair_figures [spice::simulate $folder pair.sp {i_a_ua i_b_ua balanced_na stepped_na}] \
        [dict get $params type]]
}
