# Mirror bench: output current against the drawn ratio, 1 V across the output

namespace eval ::prims_bench {
    variable here [file dirname [file normalize [info script]]]
}

proc ::prims_bench::mirror_values {cell params vdd} {
    lassign [arlic::mirror::currents_ma $params] reference
    set values [list \$CELL $cell \$REFERENCE [format %.6gm $reference]]
    if {[dict get $params type] eq "n"} {
        lappend values \$RAIL 0 \$FEED "0 in" \$OUTPUT 1 \$SENSE -1
    } else {
        lappend values \$RAIL $vdd \$FEED "in 0" \$OUTPUT -1 \$SENSE 1
    }
    return $values
}

# Ratio error in % of the drawn ratio, its magnitude as the row's figure
proc ::prims_bench::mirror_figures {printed params} {
    lassign [arlic::mirror::currents_ma $params] reference
    set ratio [scan [dict get $params ratio] %d]
    set output_ua [dict get $printed i_out_ua]
    if {$output_ua <= 0} {
        error "mirror bench: the output carries $output_ua uA, not a current of the mirror's sense"
    }
    set error [expr {100.0 * ($output_ua / ($ratio * $reference * 1000.0) - 1.0)}]
    return [dict create ratio_error_pct [expr {abs($error)}] ratio_error_signed_pct $error \
        i_ref_ua [expr {$reference * 1000.0}] i_out_ua $output_ua vgs_v [dict get $printed vgs_v]]
}

proc ::prims_bench::mirror_run {folder cell params header netlist vdd} {
    variable here
    set values [concat [list \$HEADER $header \$NETLIST $netlist] [mirror_values $cell $params $vdd]]
    write_deck $folder mirror.sp [string map $values [spice::read_text [file join $here mirror.sp]]]
    return [mirror_figures [spice::simulate $folder mirror.sp {i_out_ua vgs_v}] $params]
}
